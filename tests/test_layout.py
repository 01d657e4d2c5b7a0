"""Tests of the frame, the network placer and the PFAL gate layout"""

import os
import shutil
import subprocess

import klayout.db as db
import pytest

from glideramp import layout
from glideramp.frame import FrameError, frame
from glideramp.library import ROOT, static_cell
from glideramp.rules import load_rules
from glideramp.spec import load_spec

RULES = load_rules()
SPEC = load_spec(ROOT / "cells" / "pfal_buf.toml", RULES)
AND2 = load_spec(ROOT / "tests" / "cases" / "pfal_and2.toml", RULES)
XOR2 = load_spec(ROOT / "tests" / "cases" / "pfal_xor2.toml", RULES)
OR2 = load_spec(ROOT / "cells" / "pfal_or2.toml", RULES)
AND3 = load_spec(ROOT / "cells" / "pfal_and3.toml", RULES)
MAJ3 = load_spec(ROOT / "cells" / "pfal_maj3.toml", RULES)
MUX2 = load_spec(ROOT / "cells" / "pfal_mux2.toml", RULES)
GATES = [SPEC, AND2, XOR2, OR2, AND3, MAJ3, MUX2]
GATE_IDS = ["buf", "and2", "xor2", "or2", "and3", "maj3", "mux2"]


def draw(spec=SPEC, **widths):
    gate = layout.Gate(RULES, spec, spec.widths | widths)
    gate.draw()
    return gate


def strip_of(text):
    sequence = [("contact" if word in ("PC", "Y", "Y_N") else "gate", word) for word in text.split()]
    return layout.place(sequence, RULES)


def chains_between_contacts(strip):
    """Each run of gates between two neighbouring contacts, as (output, literals from PC, left contact, right contact)."""
    found, left, gates = [], None, []
    for column in strip.columns:
        if column.kind == "gate":
            gates.append(column.name)
            continue
        if left is not None:
            assert gates, f"contacts {left.name} and {column.name} at {left.x} and {column.x} have no gate between them"
            assert "PC" in (left.name, column.name), f"the run {gates} at {left.x} has no PC end"
            if left.name == "PC":
                found.append((column.name, tuple(gates), left, column))
            else:
                found.append((left.name, tuple(reversed(gates)), left, column))
        left, gates = column, []
    return found


def test_frame_sizes():
    shape = frame(RULES)
    print("frame height", shape.height, "nm, PC tracks", shape.pc_tracks)
    assert shape.height == 5880
    assert shape.height % RULES.nm("metal3_pitch") == 0
    assert all(track % RULES.nm("metal3_pitch") == 0 for track in shape.pc_tracks)
    assert shape.well_inset * 2 >= RULES.nm("nwell_space_other_net")
    assert shape.tap_inset * 2 >= RULES.nm("activ_space")


def test_frame_height_off_the_metal3_pitch():
    with pytest.raises(FrameError, match="not a multiple"):
        frame(RULES, 5880 + 5)


def test_series_chain_shares_diffusion():
    strip = strip_of("PC A B Y")
    kinds = [column.kind for column in strip.columns]
    print("series chain", [(column.kind, column.x) for column in strip.columns])
    assert kinds == ["contact", "gate", "gate", "contact"]
    _, gate_to_gate = layout.pitches(RULES)
    assert strip.columns[2].x - strip.columns[1].x == gate_to_gate


def test_parallel_pair_shares_its_contacts():
    sequence = layout.sequence_of([("Y_N", ("A_N",)), ("Y_N", ("B_N",))], "PC")
    print("parallel pair", sequence)
    assert sequence == [("contact", "PC"), ("gate", "A_N"), ("contact", "Y_N"), ("gate", "B_N"), ("contact", "PC")]
    strip = layout.place(sequence, RULES)
    assert len(strip.contacts()) == 3 and len(strip.contacts("Y_N")) == 1


def test_first_literal_sits_next_to_pc():
    for sequence in layout.arrangements(AND2.f, AND2.dual, AND2.outputs):
        names = [name for _, name in sequence]
        where = names.index("A")
        print("and2", " ".join(names))
        assert "PC" in (names[where - 1], names[where + 1])
        assert names[names.index("B") - 1] in ("A", "Y") and names[names.index("B") + 1] in ("A", "Y")


def test_every_arrangement_is_one_strip():
    found = layout.arrangements(XOR2.f, XOR2.dual, XOR2.outputs)
    print("xor2 arrangements", len(found))
    assert found
    for sequence in found:
        kinds = [kind for kind, _ in sequence]
        assert kinds[0] == kinds[-1] == "contact"
        assert sum(1 for _, name in sequence if name in XOR2.pins and name.startswith(("A", "B"))) == 8


def test_too_many_chains_to_order():
    chains = [[name] for name in ("A", "B", "C", "D")]
    with pytest.raises(layout.LayoutError, match="at most 7"):
        layout.arrangements(chains, chains, ("Y", "Y_N"))
    print("eight chains refused; seven are ordered")
    assert layout.arrangements(chains[:3], chains, ("Y", "Y_N"))


def test_chain_that_cannot_follow():
    assert layout.sequence_of([("Y", ("A",)), ("Y_N", ("A_N",))], "Y_N") is None
    assert layout.sequence_of([("Y", ("A",)), ("Y_N", ("A_N",)), ("Y", ("B",))], "PC") is None


def test_maj3_places_every_device_on_its_own_nodes():
    wanted = sorted(layout.chains(MAJ3.f, MAJ3.dual, MAJ3.outputs))
    literals = sorted(literal for product in MAJ3.f + MAJ3.dual for literal in product)
    gate = draw(MAJ3)
    strips = [layout.place(sequence, RULES) for sequence in layout.arrangements(MAJ3.f, MAJ3.dual, MAJ3.outputs)]
    print("maj3 arrangements", len(strips), "chosen", " ".join(column.name for column in gate.plan.columns))
    assert strips
    for strip in strips + [gate.plan]:
        found = chains_between_contacts(strip)
        assert sorted((output, chain) for output, chain, _, _ in found) == wanted
        assert sorted(column.name for column in strip.gates()) == literals

        # check each contact between two chains is a node of both
        for before, after in zip(found, found[1:]):
            shared = before[3]
            assert shared is after[2]
            if shared.name != "PC":
                assert before[0] == after[0] == shared.name, f"{shared.name} at {shared.x} joins a {before[0]} and a {after[0]} chain"
    nodes = gate.plan.nodes()
    print("maj3 nodes", nodes)
    assert set(nodes) == {"PC", "Y", "Y_N"}
    assert layout.output_spans(gate.plan, MAJ3.outputs) is not None


def test_mux2_select_sits_next_to_pc():
    gate = draw(MUX2)
    found = chains_between_contacts(gate.plan)
    print("mux2 strip", " ".join(column.name for column in gate.plan.columns), "rows", gate.row_lists,
          "input tracks", gate.input_tracks)
    assert sorted((output, chain) for output, chain, _, _ in found) == sorted(layout.chains(MUX2.f, MUX2.dual, MUX2.outputs))
    assert all(chain[0] in ("S", "S_N") for _, chain, _, _ in found)
    assert sorted(column.name for column in gate.plan.gates()).count("S") == 2
    assert len(gate.row_lists) == 2 and gate.width == 12 * frame(RULES).site_width


def test_interleaved_outputs_have_no_spans():
    strip = strip_of("Y A PC A_N Y_N B_N PC B Y C PC C_N Y_N")
    nodes = strip.nodes()
    print("interleaved nodes", nodes)
    assert len(nodes["Y"]) == len(nodes["Y_N"]) == 2
    assert nodes["Y"][0] < nodes["Y_N"][0] < nodes["Y"][1] < nodes["Y_N"][1]
    assert layout.output_spans(strip, ("Y", "Y_N")) is None
    with pytest.raises(layout.LayoutError, match="interleave"):
        layout.Gate(RULES, MAJ3).arrange(strip)

    # span a strip where only one output needs a row
    single = strip_of("Y A PC A_N Y_N B_N PC B Y")
    (first, last), (middle,) = single.nodes()["Y"], single.nodes()["Y_N"]
    spans = layout.output_spans(single, ("Y", "Y_N"))
    print("one output joined", spans)
    assert spans == {"Y": (first, last), "Y_N": (middle, middle)}


def test_xor2_takes_the_arrangement_with_fewest_rows():
    gate = draw(XOR2)
    print("xor2 strip", " ".join(column.name for column in gate.plan.columns), "rows", gate.row_lists)
    assert len(gate.row_lists) == 2 and gate.joined


def test_buffer_stack():
    gate = draw()
    for name, bottom, top in gate.stack:
        print(f"  {name:28s} {bottom:6d} {top:6d}")
    assert gate.width == 3840
    assert [name for name, _, _ in gate.stack][:3] == ["VSS rail", "latch nMOS", "cross-coupling"]
    assert gate.needed_height() <= frame(RULES).height


def test_well_keeps_inside_the_frame():
    gate, shape = draw(), frame(RULES)
    well = gate.drawing.region("NWell").bbox()
    print("well", well)
    assert min(well.left, well.bottom, gate.width - well.right, shape.height - well.top) >= shape.well_inset


@pytest.mark.parametrize("spec", GATES, ids=GATE_IDS)
def test_ties_and_markers_stay_inside(spec):
    gate = draw(spec)
    inset = frame(RULES).tap_inset
    ties = gate.drawing.region("Activ").interacting(gate.drawing.region("Cont")) - gate.drawing.region("Activ").interacting(gate.drawing.region("GatPoly"))
    print("ties", [polygon.bbox() for polygon in ties.each()], "substrate", gate.drawing.region("Substrate").bbox())
    assert ties.count() == 2
    for box in [polygon.bbox() for polygon in ties.each()] + [gate.drawing.region("Substrate").bbox()]:
        assert min(box.left, box.bottom, gate.width - box.right, gate.height - box.top) >= inset
    implant = gate.drawing.region("pSD").bbox()
    assert implant.bottom >= RULES.nm("psd_space") // 2


def test_tap_markers_carry_the_kit_texts():
    gate = draw()
    texts = {string: (x, y) for layer, string, x, y in gate.drawing.texts if layer == "TEXT"}
    print("texts", texts)
    assert set(texts) == {"well", "sub!"}
    def under(layer, point):
        return not gate.drawing.region(layer).interacting(db.Region(db.Box(*point, *point).enlarged(1, 1))).is_empty()

    assert under("NWell", texts["well"]) and under("Activ", texts["well"])
    assert under("Substrate", texts["sub!"]) and under("Activ", texts["sub!"])
    assert not under("NWell", texts["sub!"])


def test_pc_riser_crosses_every_track():
    gate, shape = draw(), frame(RULES)
    riser = next(pin.box for pin in gate.drawing.pins if pin.name == "PC")
    reach = RULES.nm("via2_size") // 2 + RULES.nm("via2_metal2_endcap")
    print("riser", riser, "tracks", shape.pc_tracks)
    assert all(riser.bottom <= y - reach and y + reach <= riser.top for y in shape.pc_tracks)
    assert riser.center().x in gate.tracks


@pytest.mark.parametrize("spec", GATES, ids=GATE_IDS)
def test_signal_pins_sit_on_tracks(spec):
    gate = draw(spec)
    for pin in gate.drawing.pins:
        if pin.layer == "Metal2":
            print("pin", pin.name, pin.box)
            assert pin.box.center().x in gate.tracks
    assert sorted(pin.name for pin in gate.drawing.pins) == sorted(spec.pins)


@pytest.mark.parametrize("key, widest", [("eval", 1.92), ("latch_n", 1.63), ("latch_p", 1.62)])
def test_widest_device_that_fits(key, widest):
    print(key, "fits at", widest, "um")
    draw(**{key: widest})
    with pytest.raises(layout.LayoutError, match="frame height"):
        draw(**{key: widest + 0.005})


@pytest.mark.parametrize("key", ["eval", "latch_n", "latch_p"])
def test_narrowest_device_that_fits(key):
    print(key, "fits at 0.3 um")
    draw(**{key: 0.3})
    with pytest.raises(layout.LayoutError, match="no room for a contact"):
        draw(**{key: 0.295})


def test_network_too_wide_for_a_cell(monkeypatch):
    monkeypatch.setattr(layout, "MOST_SITES", 11)
    print("xor2 with at most 11 sites")
    with pytest.raises(layout.LayoutError, match="more than the 11 a cell may have"):
        draw(XOR2)


@pytest.mark.parametrize("spec, widest", [(XOR2, 1.315), (AND2, 1.53), (OR2, 1.53), (AND3, 1.315), (MAJ3, 1.315),
                                           (MUX2, 1.315)],
                         ids=["xor2", "and2", "or2", "and3", "maj3", "mux2"])
def test_network_too_tall_for_the_frame(spec, widest):
    print(spec.name, "fits at", widest, "um")
    draw(spec, eval=widest)
    with pytest.raises(layout.LayoutError, match="frame height"):
        draw(spec, eval=widest + 0.005)


def test_unknown_tap_option():
    with pytest.raises(layout.LayoutError, match="unknown tap option"):
        layout.Gate(RULES, SPEC, tap="nokit")


def test_cell_is_written_under_its_own_name():
    built = static_cell("pfal_buf")
    names = [cell.name for cell in built.each_cell()]
    print("cells", names)
    assert names == ["pfal_buf"]
    cell = built.cell("pfal_buf")
    boundary = db.Region(cell.begin_shapes_rec(built.layer(*RULES.layer("prBoundary"))))
    assert boundary.bbox() == db.Box(0, 0, 3840, 5880)


def test_klayout_loads_the_library():
    program = shutil.which("klayout")
    assert program, "klayout is not on PATH"
    result = subprocess.run([program, "-zz", "-r", str(ROOT / "tests" / "cases" / "load_library.py")],
                            env=os.environ | {"GLIDERAMP_ROOT": str(ROOT)}, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    listed = next(line for line in result.stdout.splitlines() if line.startswith("library GlideRamp cells"))
    assert set(listed.split()[3:]) == {"pfal_buf", "pfal_and2", "pfal_xor2", "pfal_or2", "pfal_and3", "pfal_maj3",
                                       "pfal_mux2", "pfal_pcstrap", "pfal_endcap", "pfal_spacer_1", "pfal_spacer_2"}
    assert "placed pfal_buf" in result.stdout


@pytest.mark.parametrize("spec, key, top", [(SPEC, "eval", 1.92), (SPEC, "latch_n", 0.8), (XOR2, "eval", 1.315)],
                         ids=["buf-eval", "buf-latch_n", "xor2-eval"])
def test_every_width_stays_on_the_grid(spec, key, top):
    unit = round(RULES.grid * 1000)
    for step in range(300, round(top * 1000) + 1, 5 * unit):
        gate = draw(spec, **{key: step / 1000})
        for name, region in gate.drawing.shapes.items():
            for polygon in region.each():
                off = [point for point in polygon.each_point_hull() if point.x % unit or point.y % unit]
                assert not off, f"{name} off the grid at {off[0]} with {key} {step} nm"
    print(spec.name, key, "on the grid from 0.3 to", top, "um")
