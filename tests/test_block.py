"""Tests of the routed block every_cell"""

import collections
import importlib.util
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from glideramp import frame, kitlvs, library
from glideramp.views import lef
from glideramp.rules import load_rules
from glideramp.spec import FillSpec, load_spec

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "blocks" / "every_cell"
BLOCK = ROOT / "build" / "block"
TOP = "every_cell"
STRAP = "pfal_pcstrap"
ENDCAP = "pfal_endcap"
FLIPPED = {"N": "FN", "FS": "S"}


def load_merge():
    spec = importlib.util.spec_from_file_location("merge", SOURCE / "merge.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


merge = load_merge()


def def_rows(text):
    """(x, y, orientation) of each ROW of a DEF."""
    return [(x, y, orientation) for x, y, orientation, _ in row_spans(text)]


def row_spans(text):
    """(x, y, orientation, length) of each ROW of a DEF."""
    rows = re.findall(r"^\s*ROW \S+ \S+ (-?\d+) (-?\d+) (\w+) DO (\d+) BY 1 STEP (\d+) 0 ", text, re.MULTILINE)
    assert rows, "the DEF has no ROW"
    return [(int(x), int(y), orientation, int(count) * int(step)) for x, y, orientation, count, step in rows]


def widths(masters):
    """Width in DEF units of each master, from the LEF that the block was placed with."""
    found = {}
    for master in masters:
        width, _ = lef.read_macro((ROOT / "build" / "lef" / f"{master}.lef").read_text())["size"]
        found[master] = round(width * 1000)
    return found


def fill_cells():
    return {spec.stem for spec in library.gate_specs() if isinstance(load_spec(spec, load_rules()), FillSpec)}


def placements(text):
    """Instance: (master, x, y, orientation) from the DEF's COMPONENTS."""
    found = {}
    for words in merge.section(text, "COMPONENTS"):
        place = re.search(r"\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\w+)", " ".join(words))
        assert place, f"unplaced component {' '.join(words)}"
        found[words[0]] = (words[1], int(place[1]), int(place[2]), place[3])
    return found


def vss_shapes(text):
    body = re.search(r"^SPECIALNETS \d+ ;(.*?)^END SPECIALNETS", text, re.MULTILINE | re.DOTALL)
    assert body, "the DEF has no SPECIALNETS"
    entry = re.search(r"^\s*- VSS .*?;\s*$", body[1], re.MULTILINE | re.DOTALL)
    assert entry, "no special net VSS"
    return entry[0]


@pytest.fixture(scope="session")
def block_def(block):
    return (BLOCK / f"{TOP}.def").read_text()


@pytest.fixture(scope="session")
def module():
    return kitlvs.structural((SOURCE / f"{TOP}.v").read_text())


def test_route_is_clean(block):
    summary = re.findall(r"^routing: (\d+) violations, (\d+) unrouted nets", block, re.MULTILINE)
    die = re.findall(r"^die ([\d.]+) um by ([\d.]+) um", block, re.MULTILINE)
    steps = re.findall(r"^== (.+) done in ([\d.]+) s", block, re.MULTILINE)
    print("die", die, "routing", summary, "steps", steps)
    assert len(summary) == 1 and summary[0] == ("0", "0")
    assert len(die) == 1 and len(steps) >= 8
    for name in ("odb", "def", "gds"):
        assert (BLOCK / f"{TOP}.{name}").is_file(), f"no build/block/{TOP}.{name}"


@pytest.mark.parametrize("spec", library.gate_specs(), ids=lambda spec: spec.stem)
def test_block_uses_every_row_cell(spec, block_def):
    masters = collections.Counter(master for master, *_ in placements(block_def).values())
    print(f"{spec.stem}: {masters[spec.stem]} instances in {TOP}")
    assert masters[spec.stem] > 0, f"{TOP} has no instance of {spec.stem}"


def test_strap_cells_start_every_row(block_def):
    straps = sorted((x, y, orientation) for master, x, y, orientation in placements(block_def).values() if master == STRAP)
    endcap = widths([ENDCAP])[ENDCAP]
    rows = sorted((x + endcap, y, orientation) for x, y, orientation in def_rows(block_def))
    print("strap cells", straps, "rows after their endcaps", rows)
    if STRAP in [spec.stem for spec in library.gate_specs()]:
        assert straps == rows, f"{STRAP} must sit once at the start of each row, right of its endcap"
    else:
        assert straps == [], f"{STRAP} is in the block but not in the library"


def test_netlist_is_placed_without_buffers(block_def, module):
    placed = {name: master for name, (master, *_) in placements(block_def).items()}
    wanted = {name: cell for cell, name, _ in module.instances}
    added = {name: master for name, master in placed.items() if name not in wanted}
    print(f"{len(placed)} placed, {len(wanted)} in the netlist, {len(added)} endcaps and spacers added")
    assert {name: placed.get(name) for name in wanted} == wanted
    assert set(added.values()) <= fill_cells()


def test_rows_run_from_endcap_to_endcap_with_no_gap(block_def):
    placed = placements(block_def)
    sizes = widths({master for master, *_ in placed.values()})
    for x, y, orientation, length in row_spans(block_def):
        row = sorted((place_x, master, turn) for master, place_x, place_y, turn in placed.values() if place_y == y)
        print(f"row at y = {y}: {len(row)} cells, {row[0][1]} {row[0][2]} to {row[-1][1]} {row[-1][2]}")
        assert row[0] == (x, ENDCAP, orientation), f"the row at y = {y} does not begin with {ENDCAP}"
        assert row[-1][1:] == (ENDCAP, FLIPPED[orientation]), f"the row at y = {y} does not end with a flipped {ENDCAP}"
        assert [master for _, master, _ in row].count(ENDCAP) == 2
        ends = [place_x + sizes[master] for place_x, master, _ in row]
        gaps = [(end, start) for end, (start, _, _) in zip(ends, row[1:]) if end != start]
        assert not gaps, f"the row at y = {y} has gaps or overlaps (end, next start): {gaps[:4]}"
        assert ends[-1] == x + length, f"the row at y = {y} ends at {ends[-1]}, not at {x + length}"


def test_power_clocks_are_ordinary_routed_nets(block_def):
    nets = {words[0]: " ".join(words) for words in merge.section(block_def, "NETS")}
    special = [words[0] for words in merge.section(block_def, "SPECIALNETS")]
    print("special nets", special)
    assert special == ["VSS"] and "VSS" not in nets
    for phase in ("PC1", "PC2", "PC3", "PC4"):
        print(phase, "routed" if "+ ROUTED" in nets.get(phase, "") else "not routed")
        assert "+ ROUTED" in nets[phase]


def test_tracks_sit_on_the_pins(block_def):
    tracks = re.findall(r"^TRACKS X (-?\d+) DO \d+ STEP (\d+) LAYER (\w+) ;", block_def, re.MULTILINE)
    found = {layer: (int(start), int(step)) for start, step, layer in tracks}
    print("vertical tracks", found)
    assert found["Metal2"] == (240, 480) and found["Metal4"] == (240, 480)


def test_vss_followpins_and_straps(block_def):
    shapes = vss_shapes(block_def)
    wanted = sorted({y if orientation == "N" else y + frame.HEIGHT_NM for _, y, orientation in def_rows(block_def)})
    rails = sorted({int(y) for y in re.findall(rf"Metal1 {load_rules().nm('rail_width')} \+ SHAPE FOLLOWPIN \( -?\d+ (-?\d+) \)", shapes)})
    straps = sorted({(int(x), int(width)) for width, x in re.findall(r"Metal4 (\d+) \+ SHAPE STRIPE \( (-?\d+) -?\d+ \) \( \2 -?\d+ \)", shapes)})
    print("rails at", rails, "wanted", wanted, "straps (x, width)", straps)
    assert rails == wanted and len(straps) == 2
    for x, width in straps:
        for y in rails:
            for cut in ("Via1_XX", "Via2_XX", "Via3_XX"):
                cuts = [int(spot) for spot in re.findall(rf"\( (-?\d+) {y} \) {cut}", shapes) if abs(int(spot) - x) < width / 2]
                assert len(cuts) == 2, f"{len(cuts)} {cut} where the strap at {x} crosses the rail at {y}"


def test_gds_labels_every_port(block, module):
    layout = db.Layout()
    layout.read(str(BLOCK / f"{TOP}.gds"))
    top = layout.cell(TOP)
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text.string] = (info.layer, info.datatype)
    print("labels", labels)
    assert set(labels) == set(module.ports)
    assert all(datatype == 25 for _, datatype in labels.values())


def test_block_passes_kit_lvs_with_its_taps(block, module):
    start = time.time()
    folder = BLOCK / "kit_lvs"
    folder.mkdir()
    placed = {name: master for name, (master, *_) in placements((BLOCK / f"{TOP}.def").read_text()).items()}
    schematics = {cell: (ROOT / "cells" / f"{cell}.cdl").read_text() for cell in set(placed.values())}
    module = kitlvs.placed_module(module, placed, schematics)
    schematic = folder / f"{TOP}.cdl"
    schematic.write_text(kitlvs.block_cdl(module, schematics))
    result = kitlvs.run(BLOCK / f"{TOP}.gds", schematic, TOP, folder / "deep", "deep")
    print(f"{TOP}: kit LVS deep in {time.time() - start:.1f} s")
    print(f"  verdict {'match' if result.passed else 'mismatch'}, circuits {result.circuits}, devices {dict(result.counts)}")
    assert result.passed, f"the kit's LVS found a mismatch: {result.messages}"

    # count the taps each cell brings
    counts, taps = kitlvs.devices(schematic, TOP)
    assert result.counts["MOS"] == counts["MOS"]
    for kind in ("ntap1", "ptap1"):
        cells = [name for cell, name, _ in module.instances
                 if any(each.model == kind for each in kitlvs.circuits(schematics[cell])[cell]["devices"])]
        wanted = sorted((tap.area, tap.perimeter) for tap in taps if tap.kind == kind)
        found = sorted((tap.area, tap.perimeter) for tap in result.taps if tap.kind == kind)
        print(f"  {kind}: {result.counts[kind]} extracted, {len(cells)} cells with one")
        assert cells and result.counts[kind] == counts[kind] == len(cells)
        assert found == wanted


def test_merge_refuses_a_missing_def(tmp_path):
    with pytest.raises(merge.MergeError, match="no DEF") as error:
        merge.read_def(tmp_path / "none.def")
    print("refused:", error.value)


@pytest.mark.parametrize("text", ["", "not a def\n", "DESIGN top ;\nPINS 1 ;\n- a + NET a ;\nEND PINS\n",
                                  "DESIGN top ;\nPINS 2 ;\n- a + NET a ;\nEND PINS\nCOMPONENTS 1 ;\n- u cell ;\nEND COMPONENTS\nEND DESIGN\n",
                                  "DESIGN top ;\nPINS 1 ;\n- a + NET a ;\nEND PINS\nEND DESIGN\n",
                                  "DESIGN top ;\nPINS 1 ;\n- a + NET a ;\nEND PINS\nCOMPONENTS 1 ;\n- u ;\nEND COMPONENTS\nEND DESIGN\n"],
                         ids=["empty", "garbled", "cut off", "pin count", "no components", "no cell"])
def test_merge_refuses_a_garbled_def(text, tmp_path):
    path = tmp_path / "block.def"
    path.write_text(text)
    with pytest.raises(merge.MergeError) as error:
        merge.read_def(path)
    print("refused:", error.value)


def test_merge_reads_pins_and_masters(tmp_path):
    path = tmp_path / "block.def"
    path.write_text("VERSION 5.8 ;\nDESIGN top ;\nPINS 2 ;\n- a + NET a\n + PORT ;\n- VSS + NET VSS ;\nEND PINS\n"
                    "COMPONENTS 1 ;\n- u1 pfal_buf + PLACED ( 0 0 ) N ;\nEND COMPONENTS\nEND DESIGN\n")
    top, pins, masters = merge.read_def(path)
    print("read", top, pins, masters)
    assert (top, pins, masters) == ("top", ["a", "VSS"], {"u1": "pfal_buf"})


def test_merge_refuses_a_missing_cell_gds(block, tmp_path):
    (tmp_path / "lef").mkdir()
    (tmp_path / "gds").mkdir()
    for cell in set(merge.read_def(BLOCK / f"{TOP}.def")[2].values()):
        (tmp_path / "lef" / f"{cell}.lef").write_text((ROOT / "build" / "lef" / f"{cell}.lef").read_text())
    platform = Path(os.environ["FLOW_HOME"]) / merge.PLATFORM
    lefs = [platform / "lef" / "sg13g2_tech.lef", ROOT / "lef" / "glideramp_site.lef"]
    with pytest.raises(merge.MergeError, match="no GDS") as error:
        merge.merge(BLOCK / f"{TOP}.def", lefs, tmp_path, platform / "sg13g2.map", tmp_path / "out.gds")
    print("refused:", error.value)
    assert not (tmp_path / "out.gds").exists()


def test_merge_without_flow_home_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    run = subprocess.run([sys.executable, str(SOURCE / "merge.py"), str(tmp_path / "none.def"), "--site", "x",
                          "--cells", str(tmp_path), "-o", str(tmp_path / "out.gds")],
                         cwd=ROOT, capture_output=True, text=True, env=environment)
    print(f"exit {run.returncode}: {run.stderr.strip()}")
    assert run.returncode != 0 and "FLOW_HOME is not set" in run.stderr
