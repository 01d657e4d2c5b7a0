"""Tests of the spacer and endcap cells and their bench"""

import importlib.util
import shutil
import subprocess

import klayout.db as db
import pytest

from glideramp import fill, kitlvs
from glideramp.views import verilog
from glideramp.build import write_gds
from glideramp.frame import frame
from glideramp.layout import LayoutError, draw_rail_tie
from glideramp.library import ROOT
from glideramp.views.netlist import fill_cdl_text, tap
from glideramp.rules import load_rules
from glideramp.spec import FillSpec, SpecError, load_spec

RULES = load_rules()
SHAPE = frame(RULES)
NAMES = ["pfal_spacer_1", "pfal_spacer_2", "pfal_endcap"]
SPECS = {name: load_spec(ROOT / "cells" / f"{name}.toml", RULES) for name in NAMES}
SPACERS = ["pfal_spacer_1", "pfal_spacer_2"]
ENDCAP = SPECS["pfal_endcap"]
BENCH_SPEC = importlib.util.spec_from_file_location("fill_bench", ROOT / "benches" / "fill.py")
BENCH = importlib.util.module_from_spec(BENCH_SPEC)
BENCH_SPEC.loader.exec_module(BENCH)
HALF_SPACES = {"Activ": RULES.nm("activ_space") // 2, "pSD": RULES.nm("psd_space") // 2,
               "Substrate": RULES.nm("psd_space") // 2, "Metal1": RULES.nm("metal1_space") // 2}


def rail(width):
    return db.Box(0, -SHAPE.half_rail, width, SHAPE.half_rail)


def edge_gaps(drawing, width):
    """Least distance of each layer's shapes to the left, right and top edges, with the VSS rail and stubs left out."""
    gaps = {}
    for layer, region in drawing.shapes.items():
        if layer == "prBoundary":
            continue
        if layer == "Metal1":
            region = region.merged() - db.Region(rail(width))
            region = region.not_interacting(db.Region(rail(width).enlarged(0, 1)))
        for polygon in region.merged().each():
            box = polygon.bbox()
            gaps[layer] = min(gaps.get(layer, width), box.left, width - box.right, SHAPE.height - box.top)
    return gaps


def test_specs_of_the_fill_cells():
    for name, spec in SPECS.items():
        print(name, spec)
        assert isinstance(spec, FillSpec) and spec.pins == ["VSS"]
    assert [SPECS[name].sites for name in NAMES] == [1, 2, 2]
    assert [SPECS[name].tie for name in NAMES] == [False, False, True]


@pytest.mark.parametrize("old, new, says", [
    ("sites = 2", "sites = 0", "not a count"),
    ("sites = 2", "sites = 9", "not a count"),
    ('role = "endcap"', 'role = "nokit"', "is not one of spacer, endcap"),
    ('kind = "fill"', 'kind = "fill"\nphases = 4', "takes no phases"),
    ('name = "pfal_endcap"', 'name = "pfal_spacer_1"', "differs from the file name"),
    ('  { name = "VSS", direction = "inout", use = "ground", side = "bottom" },\n', "", "the one pin VSS"),
    ('direction = "inout"', 'direction = "input"', "the one pin VSS"),
    ("ports = [", 'ports = [\n  { name = "A", direction = "input", use = "signal", side = "top" },', "the one pin VSS"),
])
def test_bad_fill_spec(tmp_path, old, new, says):
    text = (ROOT / "cells" / "pfal_endcap.toml").read_text()
    assert old in text
    path = tmp_path / "pfal_endcap.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(SpecError, match=says) as caught:
        load_spec(path, RULES)
    print("rejected:", caught.value)


@pytest.mark.parametrize("name", SPACERS)
def test_spacer_holds_the_rail_alone(name):
    spec = SPECS[name]
    width = spec.sites * SHAPE.site_width
    drawing = fill.fill_drawing(RULES, spec)
    print(name, {layer: [polygon.bbox() for polygon in region.each()] for layer, region in drawing.shapes.items()})
    assert set(drawing.shapes) == {"Metal1", "prBoundary"}
    assert [polygon.bbox() for polygon in drawing.region("Metal1").each()] == [rail(width)]
    assert drawing.region("prBoundary").bbox() == db.Box(0, 0, width, SHAPE.height)
    assert [(pin.name, pin.layer, pin.box) for pin in drawing.pins] == [("VSS", "Metal1", rail(width))]
    assert drawing.texts == []


def test_endcap_tie_sits_inside_every_edge():
    width = ENDCAP.sites * SHAPE.site_width
    drawing = fill.fill_drawing(RULES, ENDCAP)
    ties = drawing.region("Activ")
    print("tie", ties.bbox(), "implant", drawing.region("pSD").bbox(), "texts", drawing.texts)
    assert ties.count() == 1 and drawing.region("Cont").count() == 1
    assert set(drawing.shapes) == {"Metal1", "Activ", "Cont", "pSD", "Substrate", "prBoundary"}
    assert drawing.texts == [("TEXT", "sub!", ties.bbox().center().x, ties.bbox().center().y)]
    assert drawing.region("Substrate").bbox() == drawing.region("pSD").bbox()

    # keep each layer half its space inside the side and top edges, and above the rail
    gaps = edge_gaps(drawing, width)
    print("edge gaps", gaps)
    assert gaps and all(gaps[layer] >= HALF_SPACES[layer] for layer in gaps if layer in HALF_SPACES)
    assert ties.bbox().bottom >= SHAPE.tap_inset and drawing.region("pSD").bbox().bottom >= HALF_SPACES["pSD"]

    # feed the tie from the rail with one piece of Metal1
    assert drawing.region("Metal1").count() == 1
    assert drawing.region("Metal1").interacting(drawing.region("Cont")).count() == 1


def test_endcap_implant_is_centred():
    width = ENDCAP.sites * SHAPE.site_width
    implant = fill.fill_drawing(RULES, ENDCAP).region("pSD").bbox()
    print("implant", implant, "in a cell", width, "wide")
    assert abs(implant.left - (width - implant.right)) <= round(RULES.grid * 1000)


def test_endcap_beside_a_flipped_gate_keeps_each_tie(tmp_path):
    # an endcap, then pfal_buf flipped in X, in a row and in its mirror across the shared rail
    layout = db.Layout()
    for name in ("pfal_endcap", "pfal_buf"):
        layout.read(str(write_gds(name, tmp_path / f"{name}.gds")))
    endcap, gate = layout.cell("pfal_endcap"), layout.cell("pfal_buf")
    top = layout.create_cell("row")
    boundary = layout.layer(*RULES.layer("prBoundary"))
    right = endcap.bbox_per_layer(boundary).width() + gate.bbox_per_layer(boundary).width()
    for upright, flipped in ((db.Trans.R0, db.Trans.M90), (db.Trans.M0, db.Trans.R180)):
        top.insert(db.CellInstArray(endcap.cell_index(), db.Trans(upright, 0, 0)))
        top.insert(db.CellInstArray(gate.cell_index(), db.Trans(flipped, right, 0)))
    activ = db.Region(top.begin_shapes_rec(layout.layer(*RULES.layer("Activ"))))
    close = activ.space_check(RULES.nm("activ_space"))
    print("Activ pieces", activ.merged().count(), "closer than Act.b", close.count())
    assert close.is_empty()
    path = tmp_path / "row.gds"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(top.cell_index())
    layout.write(str(path), options)

    counts, taps = kitlvs.extract(path, "row", tmp_path / "kit", "flat")
    print("kit deck extracts", dict(counts), taps)
    single = kitlvs.devices(ROOT / "cells" / "pfal_endcap.cdl", "pfal_endcap")[1][0]
    assert counts["ptap1"] == 4 and counts["ntap1"] == 2 and counts["MOS"] == 12
    assert all((one.area, one.perimeter) == (single.area, single.perimeter) for one in taps)


@pytest.mark.parametrize("name", NAMES)
def test_cdl_of_the_fill_cells(name):
    text = fill_cdl_text(SPECS[name], RULES)
    print(text)
    assert f".SUBCKT {name} VSS\n" in text and text.endswith(".ENDS\n")
    devices = [line for line in text.splitlines() if line[:1] not in ("*", ".")]
    assert devices == ([tap("RPTAP", "VSS", "sub!", "ptap1", RULES)] if SPECS[name].tie else [])
    assert text == (ROOT / "cells" / f"{name}.cdl").read_text()


@pytest.mark.parametrize("name", NAMES)
def test_verilog_of_the_fill_cells(name, tmp_path):
    text = verilog.strap_module_text(SPECS[name], f"cells/{name}.toml")
    assert text == (ROOT / "verilog" / f"{name}.v").read_text()
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    source = tmp_path / f"{name}.v"
    source.write_text(text)
    for defines in ([], ["-DUSE_POWER_PINS"]):
        run = subprocess.run(["iverilog", *defines, "-o", str(tmp_path / "out"), str(source)], capture_output=True, text=True)
        print(name, defines, "iverilog exit", run.returncode, run.stderr.strip())
        assert run.returncode == 0


@pytest.mark.parametrize("text, count", [
    (".subckt pfal_endcap VSS\nCw0 VSS untied_substrate 8e-17\nRfloat0 untied_substrate 0 1e15\n.ends pfal_endcap\n", 0),
    (".subckt pfal_endcap VSS\nX0 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n.ends pfal_endcap\n", 1),
    (".subckt other A\nX0 A A A A sg13_lv_nmos\n.ends\n.subckt pfal_endcap VSS\n.ends\n", 0),
], ids=["wiring only", "one device", "other cell's device"])
def test_bench_counts_devices(text, count):
    found = BENCH.devices(text, "pfal_endcap")
    print("devices", found)
    assert len(found) == count


@pytest.mark.parametrize("text", ["", "* nothing\n", ".subckt\n.ends\n", ".subckt other VSS\n.ends\n"],
                         ids=["empty", "comment", "garbled", "other cell"])
def test_bench_refuses_a_netlist_without_the_cell(text):
    with pytest.raises(BENCH.FillError) as caught:
        BENCH.devices(text, "pfal_endcap")
    print("refused:", caught.value)


def bench_figures(capsys, *argv):
    status = BENCH.main(list(argv))
    output = capsys.readouterr()
    print(output.out, output.err)
    figures = dict(line.split(" = ") for line in output.out.splitlines() if " = " in line)
    return status, {key: int(value) for key, value in figures.items()}, output.err


def layouts(tmp_path, name, change):
    """The built cell under its own name in a folder of its own, with change applied to its drawing."""
    drawing = change(fill.fill_drawing(RULES, SPECS[name]))
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    drawing.write(layout, cell, RULES)
    folder = tmp_path / "gds"
    folder.mkdir(exist_ok=True)
    layout.write(str(folder / f"{name}.gds"))
    return folder


@pytest.mark.parametrize("name, change, wanted", [
    ("pfal_endcap", lambda drawing: drawing, {"ptap1": 1, "ntap1": 0, "taps": 1}),
    ("pfal_endcap", lambda drawing: fill.fill_drawing(RULES, SPECS["pfal_spacer_2"]), {"ptap1": 0, "taps": 0}),
    ("pfal_spacer_2", lambda drawing: fill.fill_drawing(RULES, ENDCAP), {"ptap1": 1, "taps": 1}),
    ("pfal_spacer_1", lambda drawing: drawing, {"ptap1": 0, "ntap1": 0, "taps": 0}),
], ids=["endcap", "endcap without tie", "spacer with a tie", "spacer"])
def test_bench_counts_the_taps_the_kit_sees(tmp_path, monkeypatch, capsys, name, change, wanted):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* The cells of bench fill\n.subckt {name} VSS\n.ends {name}\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    status, figures, _ = bench_figures(capsys, name, "--gds", str(layouts(tmp_path, name, change)))
    assert status == 0 and figures["devices"] == 0
    assert {key: figures[key] for key in wanted} == wanted


def test_bench_with_two_ties_is_past_the_endcap_row(tmp_path, monkeypatch, capsys):
    def second_tie(drawing):
        wide = fill.fill_drawing(RULES, FillSpec("pfal_endcap", ENDCAP.ports, 4, "endcap"))
        draw_rail_tie(wide, RULES, SHAPE, 4 * SHAPE.site_width - fill.tie_centre(RULES, SHAPE, 2 * SHAPE.site_width),
                           4 * SHAPE.site_width)
        return wide

    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pfal_endcap VSS\n.ends pfal_endcap\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    status, figures, _ = bench_figures(capsys, "pfal_endcap", "--gds", str(layouts(tmp_path, "pfal_endcap", second_tie)))
    assert status == 0 and figures["ptap1"] == 2


@pytest.mark.parametrize("case, says", [("no setting", "SIGNOFF_NETLIST is not set"), ("no netlist", "no netlist"),
                                        ("no layout", "no file"), ("garbled netlist", "no subcircuit pfal_endcap")])
def test_bench_fails_on_a_missing_input(tmp_path, monkeypatch, capsys, case, says):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("not spice\n" if case == "garbled netlist" else ".subckt pfal_endcap VSS\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    if case != "no setting":
        monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice" if case == "no netlist" else netlist))
    else:
        monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    status, figures, errors = bench_figures(capsys, "pfal_endcap", "--gds", str(tmp_path / "empty"))
    assert status == 1 and figures == {} and says in errors


def test_endcap_of_one_site_has_no_room_for_its_tie():
    with pytest.raises(LayoutError, match="closer than") as caught:
        fill.fill_drawing(RULES, FillSpec("pfal_endcap", ENDCAP.ports, 1, "endcap"))
    print("refused:", caught.value)
