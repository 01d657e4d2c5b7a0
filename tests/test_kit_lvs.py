"""Tests of the taps under the kit's own LVS"""

import collections
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from glideramp import kitlvs
from glideramp.rules import load_rules
from glideramp.spec import FillSpec, StrapSpec, load_spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "kit_lvs"
SPECS = sorted((ROOT / "cells").glob("pfal_*.toml"))

EXTRACTED = """* Extracted by KLayout with SG13G2 LVS runset on : 19/12/2026 21:33

.SUBCKT pfal_buf VSS Y Y_N PC A A_N
M$1 Y Y_N VSS \\$1 sg13_lv_nmos L=0.13u W=0.5u AS=0.17p AD=0.095p PS=1.68u
+ PD=0.88u rfmode=0
M$5 Y Y_N PC \\$2 sg13_lv_pmos L=0.13u W=0.5u AS=0.17p AD=0.095p PS=1.68u
+ PD=0.88u rfmode=0
R$7 PC \\$2 ntap1 A=0.123p P=1.42u
R$8 VSS \\$1 ptap1 A=0.126p P=1.44u
.ENDS pfal_buf
"""


GATE_TAPS = {"ntap1": 1, "ptap1": 1}


def taps_of(path):
    """The taps that a cell must carry: a gate both, the strap cell and an endcap a ptap1 only, a spacer none."""
    spec = load_spec(path, load_rules())
    if isinstance(spec, StrapSpec):
        return {"ntap1": 0, "ptap1": 1}
    if isinstance(spec, FillSpec):
        return {"ntap1": 0, "ptap1": int(spec.tie)}
    return GATE_TAPS


# a cell with no tap has no device at all
EMPTY = [spec for spec in SPECS if not any(taps_of(spec).values())]
DRAWN = [spec for spec in SPECS if spec not in EMPTY]


def require_taps(result, schematic, copies, each=GATE_TAPS):
    """Fails unless the kit passed and extracted each tap of the CDL copies times, each with its own A and P.
    each gives how many taps of each kind the cell's CDL must hold."""
    counts, taps = schematic
    print(f"  verdict {'match' if result.passed else 'mismatch'}, circuits {result.circuits}, devices {dict(result.counts)}")
    assert result.passed, f"the kit's LVS found a mismatch: {result.messages}"
    assert result.counts["MOS"] == copies * counts["MOS"]
    for kind in ("ntap1", "ptap1"):
        wanted = [(tap.area, tap.perimeter) for tap in taps if tap.kind == kind]
        found = [(tap.area, tap.perimeter) for tap in result.taps if tap.kind == kind]
        print(f"  {kind}: CDL {wanted}, extracted {found}")
        assert len(wanted) == each[kind], f"the CDL has {len(wanted)} {kind}, not {each[kind]}"
        assert result.counts[kind] == copies * len(wanted), f"{result.counts[kind]} {kind} extracted, {copies * len(wanted)} wanted"
        assert found == wanted * copies


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every cell's GDS and CDL, written once by the project's own commands."""
    folder = tmp_path_factory.mktemp("built")
    names = [spec.stem for spec in SPECS]
    commands = [["glideramp.build", *names, "--to", str(folder)]]
    commands += [["glideramp.views.netlist", f"cells/{name}.toml", "-o", str(folder / f"{name}.cdl")] for name in names]
    for command in commands:
        print("run", " ".join(command))
        subprocess.run([sys.executable, "-m", *command], cwd=ROOT, check=True)
    return {name: (folder / f"{name}.gds", folder / f"{name}.cdl") for name in names}


def fixture(folder):
    subprocess.run([sys.executable, str(CASES / "taps.py"), str(folder / "taps.gds")], cwd=ROOT, check=True)
    return folder / "taps.gds"


def test_specs_exist():
    print("cell specs", [spec.stem for spec in SPECS])
    assert SPECS


def cell_run(spec, built, folder):
    start = time.time()
    gds, cdl = built[spec.stem]
    result = kitlvs.run(gds, cdl, spec.stem, folder / "flat", "flat")
    return result, cdl, f"{spec.stem}: kit LVS flat in {time.time() - start:.1f} s"


def array_run(spec, built, folder):
    start = time.time()
    gds, cdl = built[spec.stem]
    array, schematic, top = kitlvs.write_array(gds, cdl, folder / "array")
    result = kitlvs.run(array, schematic, top, folder / "deep", "deep")
    return result, cdl, f"{top}: kit LVS deep in {time.time() - start:.1f} s"


# each run of the deck is a test of its own, so that pytest-xdist spreads them over the cores
@pytest.mark.parametrize("spec", DRAWN, ids=lambda spec: spec.stem)
def test_cell_taps_pass_kit_lvs(spec, built, tmp_path):
    result, cdl, timing = cell_run(spec, built, tmp_path)
    print(timing)
    require_taps(result, kitlvs.devices(cdl, spec.stem), 1, taps_of(spec))


@pytest.mark.parametrize("spec", DRAWN, ids=lambda spec: spec.stem)
def test_array_keeps_six_taps_of_each_kind(spec, built, tmp_path):
    result, cdl, timing = array_run(spec, built, tmp_path)
    print(timing)
    require_taps(result, kitlvs.devices(cdl, spec.stem), 6, taps_of(spec))


@pytest.mark.parametrize("spec", EMPTY, ids=lambda spec: spec.stem)
def test_empty_cell_gives_the_kit_nothing(spec, built, tmp_path):
    # the deck writes no circuit for a layout with no device, so it cannot compare one; extract only
    gds, cdl = built[spec.stem]
    assert kitlvs.devices(cdl, spec.stem) == (collections.Counter(), [])
    array, _, top = kitlvs.write_array(gds, cdl, tmp_path / "array")
    for layout, name, mode in ((gds, spec.stem, "flat"), (array, top, "deep")):
        counts, taps = kitlvs.extract(layout, name, tmp_path / mode, mode)
        print(f"{name}: kit deck {mode} extracts {dict(counts)}")
        assert counts == collections.Counter() and taps == []


def test_extraction_of_a_tap_is_seen(tmp_path):
    counts, taps = kitlvs.extract(fixture(tmp_path), "taps", tmp_path / "run")
    print("taps extracted", dict(counts), taps)
    assert counts["ptap1"] == 1 and counts["ntap1"] == 1


def test_extraction_refuses_a_foreign_netlist(tmp_path, monkeypatch):
    def forged(gds, topcell, folder, mode, kit, switches):
        Path(folder).mkdir(parents=True)
        (Path(folder) / "cell_extracted.cir").write_text("* written by this test\n")
        return Path(gds)
    monkeypatch.setattr(kitlvs, "launch", forged)
    with pytest.raises(kitlvs.KitLvsError, match="not written by the kit deck") as error:
        kitlvs.extract(tmp_path / "cell.gds", "cell", tmp_path / "run")
    print("refused:", error.value)


def test_fixture_taps_pass(tmp_path):
    start = time.time()
    cdl = CASES / "taps.cdl"
    result = kitlvs.run(fixture(tmp_path), cdl, "taps", tmp_path / "run")
    print(f"taps: kit LVS flat in {time.time() - start:.1f} s")
    require_taps(result, kitlvs.devices(cdl, "taps"), 1)


def test_wrong_tap_area_is_a_mismatch(tmp_path):
    result = kitlvs.run(fixture(tmp_path), CASES / "taps_wrong_area.cdl", "taps", tmp_path / "run")
    print("wrong area:", result.passed, result.circuits)
    assert not result.passed
    assert ("taps", "TAPS", "X") in result.circuits


def test_unreadable_layout_is_an_error(tmp_path):
    layout = tmp_path / "broken.gds"
    layout.write_text("not a layout\n")
    with pytest.raises(kitlvs.KitLvsError, match="exited") as error:
        kitlvs.run(layout, CASES / "taps.cdl", "taps", tmp_path / "run")
    print("broken layout:", error.value)


def test_used_folder_is_refused(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "old.log").write_text("INFO : Congratulations! Netlists match.\n")
    with pytest.raises(kitlvs.KitLvsError, match="not empty") as error:
        kitlvs.run(CASES / "taps.cdl", CASES / "taps.cdl", "taps", tmp_path / "run")
    print("used folder:", error.value)


def test_missing_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kitlvs.KitLvsError, match="PDK_ROOT") as error:
        kitlvs.run(CASES / "taps.cdl", CASES / "taps.cdl", "taps", tmp_path / "run")
    print("no PDK_ROOT:", error.value)


def test_missing_deck_fails(monkeypatch, tmp_path):
    with pytest.raises(kitlvs.KitLvsError, match="no kit LVS deck") as error:
        kitlvs.deck("nokit")
    print("wrong kit:", error.value)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kitlvs.KitLvsError, match="no kit LVS deck") as error:
        kitlvs.run(CASES / "taps.cdl", CASES / "taps.cdl", "taps", tmp_path / "run")
    print("empty PDK_ROOT:", error.value)


def test_missing_klayout_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PYTHON_EXE", "/bin/false")
    with pytest.raises(kitlvs.KitLvsError, match="cannot import") as error:
        kitlvs.python()
    print("python without klayout:", error.value)
    monkeypatch.setenv("PYTHON_EXE", sys.executable)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kitlvs.KitLvsError, match="not on the path") as error:
        kitlvs.python()
    print("no klayout:", error.value)


def test_reader_counts_and_taps(tmp_path):
    netlist = tmp_path / "cell_extracted.cir"
    netlist.write_text(EXTRACTED)
    counts, taps = kitlvs.devices(netlist, "pfal_buf")
    print("read", dict(counts), taps)
    assert counts == {"MOS": 2, "ntap1": 1, "ptap1": 1}
    assert taps == [kitlvs.Tap("ntap1", 0.123, 1.42), kitlvs.Tap("ptap1", 0.126, 1.44)]


def test_reader_expands_calls(tmp_path):
    netlist = tmp_path / "array_extracted.cir"
    netlist.write_text(".SUBCKT top VSS\nX$1 VSS \\$1 cell\nX$2 VSS \\$1 cell\n.ENDS top\n"
                       ".SUBCKT cell VSS S\nR$1 VSS S ptap1 A=0.126p P=1.44u\n.ENDS cell\n")
    counts, taps = kitlvs.devices(netlist, "top")
    print("expanded", dict(counts), taps)
    assert counts == {"ptap1": 2} and len(taps) == 2


@pytest.mark.parametrize("text", ["", "\n* only a comment\n", "this is not spice\n",
                                  ".SUBCKT pfal_buf A\nM$1 A A A sg13_lv_nmos W=1u\n.ENDS\n",
                                  ".SUBCKT pfal_buf A\nD$1 A VSS dantenna A=1p P=4u\n.ENDS\n",
                                  ".SUBCKT pfal_buf A\nR$1 A B ntap1 P=4u\n.ENDS\n",
                                  ".SUBCKT pfal_buf A\nR$1 A B ntap1 A=x P=4u\n.ENDS\n",
                                  ".SUBCKT pfal_buf A\nR$1 A B ntap1 A=1p P=4u\n",
                                  ".SUBCKT other A\n.ENDS\n"],
                         ids=["empty", "comment", "garbled", "three nets", "diode", "no area", "bad area",
                              "no ends", "other cell"])
def test_reader_refuses_bad_netlists(text, tmp_path):
    netlist = tmp_path / "cell_extracted.cir"
    netlist.write_text(text)
    with pytest.raises(kitlvs.KitLvsError) as error:
        kitlvs.devices(netlist, "pfal_buf")
    print("refused:", error.value)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(kitlvs.KitLvsError, match="no netlist") as error:
        kitlvs.devices(tmp_path / "none.cir", "pfal_buf")
    print("refused:", error.value)


def test_no_ntap1_fails_the_requirement(tmp_path):
    netlist = tmp_path / "cell_extracted.cir"
    netlist.write_text(EXTRACTED.replace("R$7 PC \\$2 ntap1 A=0.123p P=1.42u\n", ""))
    counts, taps = kitlvs.devices(netlist, "pfal_buf")
    print("without ntap1:", dict(counts))
    assert counts["ntap1"] == 0
    result = kitlvs.Result(True, counts, taps, [("pfal_buf", "PFAL_BUF", "1")], [], tmp_path)
    schematic = tmp_path / "pfal_buf.cir"
    schematic.write_text(EXTRACTED)
    with pytest.raises(AssertionError):
        require_taps(result, kitlvs.devices(schematic, "pfal_buf"), 1)


@pytest.mark.parametrize("text, passed", [("INFO : Congratulations! Netlists match.\n", True),
                                          ("ERROR : Netlists don't match\n", False)])
def test_verdict_lines(text, passed, tmp_path):
    log = tmp_path / "cell.log"
    log.write_text("Starting SG13G2 LVS Comparison\n" + text)
    print("verdict", kitlvs.verdict(log))
    assert kitlvs.verdict(log) is passed


@pytest.mark.parametrize("text", [None, "", "LVS Total Run time 3.7 seconds\n",
                                  "INFO : Congratulations! Netlists match.\nERROR : Netlists don't match\n"],
                         ids=["no log", "empty", "no verdict", "both verdicts"])
def test_verdict_refuses_a_missing_or_unclear_log(text, tmp_path):
    log = tmp_path / "cell.log"
    if text is not None:
        log.write_text(text)
    with pytest.raises(kitlvs.KitLvsError) as error:
        kitlvs.verdict(log)
    print("refused:", error.value)


@pytest.mark.parametrize("text", [None, "#%lvsdb-klayout\nJ(\n W(cell)\n)\n", "#%lvsdb-klayout\nZ(\n)\n"],
                         ids=["no report", "no cross reference", "no circuit"])
def test_cross_reference_refuses_a_missing_report(text, tmp_path):
    report = tmp_path / "cell.lvsdb"
    if text is not None:
        report.write_text(text)
    with pytest.raises(kitlvs.KitLvsError) as error:
        kitlvs.cross_reference(report)
    print("refused:", error.value)


def test_array_schematic_forms():
    text = (CASES / "taps.cdl").read_text()
    flat = kitlvs.array_cdl(text, "taps", 6, "flat")
    calls = kitlvs.array_cdl(text, "taps", 6, "substrate_pin")
    print(flat, calls, sep="\n")
    assert flat.count(" sub! ptap1") == 6 and "well_5 ntap1" in flat and "X" not in flat
    assert ".SUBCKT taps PC VSS sub!" in calls and calls.count(" sub! taps") == 6
    with pytest.raises(kitlvs.KitLvsError, match="no sub! net"):
        kitlvs.array_cdl(text.replace("sub!", "VSS"), "taps", 6, "flat")


def test_array_places_two_rows_on_the_rail(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("taps")
    cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 3840, 5040))
    cell.shapes(layout.layer(8, 25)).insert(db.Text("VSS", 1920, 0))
    cell.shapes(layout.layer(10, 25)).insert(db.Text("PC", 2160, 2730))
    layout.write(str(tmp_path / "taps.gds"))
    gds, _, top = kitlvs.write_array(tmp_path / "taps.gds", CASES / "taps.cdl", tmp_path / "array")
    array = db.Layout()
    array.read(str(gds))
    places = sorted(str(instance.cell_inst.trans) for instance in array.cell(top).each_inst())
    labels = sorted(shape.text.string for shape in array.cell(top).shapes(array.layer(10, 25)).each())
    print("places", places, "labels", labels)
    assert places == ["m0 0,0", "m0 3840,0", "m0 7680,0", "r0 0,0", "r0 3840,0", "r0 7680,0"]
    assert labels == [f"PC_{k}" for k in range(6)]
    assert array.cell(top).bbox() == db.Box(0, -5040, 11520, 5040)


PAIR = """// two buffers
module pair (a, a_n, y, y_n, PC1, PC2, VSS);
  input a, a_n;
  output y, y_n;
  input PC1, PC2;
  inout VSS;
  wire middle, middle_n;

  /* one stage on each phase */
  pfal_buf first (.A(a), .A_N(a_n), .Y(middle), .Y_N(middle_n), .PC(PC1), .VSS(VSS));
  pfal_buf second ( .A( middle ), .A_N(middle_n), .Y(y), .Y_N(y_n), .PC(PC2), .VSS(VSS) );
endmodule
"""

BUFFER = """* pfal_buf
.SUBCKT pfal_buf A A_N Y Y_N PC VSS
MP1 Y Y_N PC well sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN1 Y Y_N VSS sub! sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MF1 PC A Y sub! sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
RNTAP PC well ntap1 A=0.123p P=1.42u
RPTAP VSS sub! ptap1 A=0.123p P=1.42u
.ENDS
"""


def test_structural_netlist_is_read():
    module = kitlvs.structural(PAIR)
    print(module)
    assert module.name == "pair" and module.ports == ["a", "a_n", "y", "y_n", "PC1", "PC2", "VSS"]
    assert [(cell, name) for cell, name, _ in module.instances] == [("pfal_buf", "first"), ("pfal_buf", "second")]
    assert module.instances[1][2] == {"A": "middle", "A_N": "middle_n", "Y": "y", "Y_N": "y_n", "PC": "PC2", "VSS": "VSS"}


@pytest.mark.parametrize("old, new", [(PAIR, ""), ("endmodule", ""), ("endmodule\n", "endmodule\nmodule other (a);\nendmodule\n"),
                                      (".A(a), .A_N(a_n)", "a, a_n"), (".A(a)", ".A(nowhere)"),
                                      ("wire middle, middle_n", "wire [1:0] middle, middle_n"),
                                      ("  /*", "  assign y = a;\n  /*"), ("second (", "first ("),
                                      ("inout VSS", "wire VSS"), (".A_N(a_n)", ".A(a_n)"), ("wire middle, middle_n", "wire middle, a"),
                                      ("(a, a_n,", "(a, a_n, a,")],
                         ids=["empty", "no endmodule", "two modules", "positional", "undeclared net", "vector", "assign",
                              "instance twice", "port without direction", "pin twice", "declared twice", "port twice"])
def test_structural_refuses_what_it_cannot_read(old, new):
    with pytest.raises(kitlvs.KitLvsError) as error:
        kitlvs.structural(PAIR.replace(old, new))
    print("refused:", error.value)


def test_block_schematic_gives_each_cell_its_substrate(tmp_path):
    text = kitlvs.block_cdl(kitlvs.structural(PAIR), {"pfal_buf": BUFFER})
    print(text)
    assert ".SUBCKT pfal_buf A A_N Y Y_N PC VSS sub!" in text
    assert "Xfirst a a_n middle middle_n PC1 VSS sub! pfal_buf" in text
    assert ".SUBCKT pair a a_n y y_n PC1 PC2 VSS" in text
    netlist = tmp_path / "pair.cdl"
    netlist.write_text(text)
    counts, taps = kitlvs.devices(netlist, "pair")
    assert counts == {"MOS": 6, "ntap1": 2, "ptap1": 2} and len(taps) == 4


@pytest.mark.parametrize("netlist, schematics", [(PAIR, {}), (PAIR, {"pfal_buf": BUFFER.replace("sub!", "VSS")}),
                                                 (PAIR, {"pfal_buf": BUFFER.replace(" VSS\n", " VSS sub!\n", 1)}),
                                                 (PAIR, {"pfal_buf": "garbled\n"}),
                                                 (PAIR.replace(", .VSS(VSS));\n  pfal_buf second", ");\n  pfal_buf second"), {"pfal_buf": BUFFER}),
                                                 (PAIR.replace(".VSS(VSS));\n  pfal_buf second", ".VSS(VSS), .B(a));\n  pfal_buf second"),
                                                  {"pfal_buf": BUFFER})],
                         ids=["no CDL", "no sub!", "sub! a pin", "garbled CDL", "pin missing", "pin extra"])
def test_block_schematic_refuses_a_mismatch(netlist, schematics):
    with pytest.raises(kitlvs.KitLvsError) as error:
        kitlvs.block_cdl(kitlvs.structural(netlist), schematics)
    print("refused:", error.value)


ENDCAP = """* pfal_endcap
.SUBCKT pfal_endcap VSS
RPTAP VSS sub! ptap1 A=0.123p P=1.42u
.ENDS
"""
SPACER = "* pfal_spacer_1\n.SUBCKT pfal_spacer_1 VSS\n.ENDS\n"
FILLS = {"pfal_buf": BUFFER, "pfal_endcap": ENDCAP, "pfal_spacer_1": SPACER}


def test_placed_cells_join_the_block_schematic(tmp_path):
    placed = {"first": "pfal_buf", "second": "pfal_buf", "ENDCAP_1": "pfal_endcap", "FILLER_1": "pfal_spacer_1"}
    module = kitlvs.placed_module(kitlvs.structural(PAIR), placed, FILLS)
    print(module.instances[2:])
    assert module.instances[2:] == [("pfal_endcap", "ENDCAP_1", {"VSS": "VSS"}), ("pfal_spacer_1", "FILLER_1", {"VSS": "VSS"})]
    text = kitlvs.block_cdl(module, FILLS)
    print(text)
    assert "XENDCAP_1 VSS sub! pfal_endcap" in text and "pfal_spacer_1" not in text
    netlist = tmp_path / "pair.cdl"
    netlist.write_text(text)
    counts, _ = kitlvs.devices(netlist, "pair")
    assert counts == {"MOS": 6, "ntap1": 2, "ptap1": 3}


@pytest.mark.parametrize("placed, schematics, says", [
    ({"first": "pfal_buf"}, FILLS, "second of pair is not placed"),
    ({"first": "pfal_buf", "second": "pfal_endcap"}, FILLS, "placed as another cell"),
    ({"first": "pfal_buf", "second": "pfal_buf", "ENDCAP_1": "pfal_endcap"}, {"pfal_buf": BUFFER}, "no CDL of pfal_endcap"),
    ({"first": "pfal_buf", "second": "pfal_buf", "ENDCAP_1": "pfal_endcap"}, {"pfal_buf": BUFFER, "pfal_endcap": SPACER},
     "no circuit pfal_endcap"),
    ({"first": "pfal_buf", "second": "pfal_buf", "ENDCAP_1": "pfal_endcap"},
     {"pfal_buf": BUFFER, "pfal_endcap": ENDCAP.replace("pfal_endcap VSS", "pfal_endcap VSS PC")}, "no ports of pair"),
], ids=["unplaced", "other cell", "no CDL", "other circuit", "strange pin"])
def test_placed_cells_that_do_not_fit_are_refused(placed, schematics, says):
    with pytest.raises(kitlvs.KitLvsError, match=says) as error:
        kitlvs.placed_module(kitlvs.structural(PAIR), placed, schematics)
    print("refused:", error.value)
