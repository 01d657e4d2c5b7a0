"""Datasheet input-state tests"""

import itertools
import re
from pathlib import Path

import pytest

from glideramp.views import datasheet
from glideramp.views.datasheet import DatasheetError, constraint_lines, read_liberty, slowest_state, state_lines
from glideramp.views.libread import parse_liberty, table_values
from glideramp.views.liberty import library_text
from glideramp.rules import load_rules
from glideramp.sim import constraint, spice
from glideramp.sim.characterise import Tables
from glideramp.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
CORNERS = spice.read_corners(ROOT / "signoff" / "glideramp.limits.toml")
MUX2 = load_spec(ROOT / "cells" / "pfal_mux2.toml", load_rules())


def made_up_liberty(folder, corner, offset):
    # give each side state of each rail its own setup and hold, largest on the fall edge at the first step
    grid = [[0.1, 0.2], [0.3, 0.4]]
    rails = {rail: pair for pair, rails in enumerate(MUX2.inputs) for rail in rails}
    constraints = {}
    for rail, pair in rails.items():
        constraints[rail] = {}
        for index, side in enumerate(constraint.side_states(MUX2, pair)):
            value = offset + 0.01 * index + 0.1 * pair
            constraints[rail][side] = {"setup_rising": {"rise": [value, 1.0], "fall": [value + 0.005, 1.0]},
                                       "hold_rising": {"rise": [-value, 1.0], "fall": [-value - 0.005, 1.0]}}
    tables = Tables((0.5, 2.0), (0.001, 0.004),
                    capacitance={pin: (0.002, 0.002, 0.0, 0.0) for pin in [*rails, "PC"]},
                    arcs={pin: {key: grid for key in ("delay_rise", "slew_rise", "delay_fall", "slew_fall",
                                                      "energy_rise", "energy_fall")} for pin in MUX2.outputs},
                    constraints=constraints,
                    leakage={(bits, clock): 1.0 for bits in itertools.product((False, True), repeat=3)
                             for clock in (False, True)})
    path = folder / f"made_up_{corner}.lib"
    path.write_text(library_text(f"made_up_{corner}", CORNERS[corner], [(MUX2, tables, 33.8688)], ["made up"]))
    return path


@pytest.mark.parametrize("delays, expected", [
    ({(False,): 0.2, (True,): 0.3}, (True, 0.3, 0.2)),
    ({(False,): 0.3, (True,): 0.2}, (False, 0.3, 0.2)),
], ids=["high_slower", "low_slower"])
def test_slowest_state_in_either_order(delays, expected):
    found = slowest_state(MUX2, delays, 0)
    print(delays, "->", found)
    assert found == expected


def test_slowest_state_wants_delays():
    with pytest.raises(DatasheetError, match="no delay per input vector"):
        slowest_state(MUX2, {}, 0)


def test_constraints_are_read_per_side_state(tmp_path):
    figures = read_liberty(made_up_liberty(tmp_path, "tt", 0.05), MUX2)
    print(figures.constraints)
    assert sorted(pin for pin, _ in figures.constraints) == ["A", "A", "B", "B", "S", "S"]
    assert figures.constraints[("S", "!A & A_N & B & !B_N")] == {"setup": pytest.approx(0.255),
                                                                "hold": pytest.approx(-0.25)}
    assert figures.constraints[("A", "B & !B_N & !S & S_N")] == {"setup": pytest.approx(0.065),
                                                                "hold": pytest.approx(-0.06)}


def test_cell_without_setup_is_refused(tmp_path):
    path = made_up_liberty(tmp_path, "tt", 0.05)
    library = parse_liberty(path.read_text())
    assert table_values(library.find("cell", "pfal_mux2")[0].find("pin")[0].find("timing")[0]
                        .find("rise_constraint")[0])
    text = re.sub(r"timing_type : (setup|hold)_rising;", "timing_type : removed;", path.read_text())
    path.write_text(text)
    with pytest.raises(DatasheetError, match="no setup or hold of A, B, S"):
        read_liberty(path, MUX2)


def made_up_measured(tt_slow_high):
    # the slowest state is S high at tt and S low at ss when asked, so the sentences must follow each corner
    measured = {}
    for corner, base in (("tt", 0.30), ("ss", 0.60)):
        delays = {}
        for bits in itertools.product((False, True), repeat=3):
            slow = bits[2] if (corner == "tt") == tt_slow_high else not bits[2]
            delays[bits] = round(base + 0.01 * bits[0] + 0.02 * bits[1] + (0.05 if slow else 0), 4)
        measured[corner] = datasheet.Measured(0.6, 16.0, 0.2, 0.25, 10.0, 4.0, vector_delays=delays)
    return measured


def test_state_section(tmp_path):
    liberty = {corner: read_liberty(made_up_liberty(tmp_path, corner, offset), MUX2)
               for corner, offset in (("tt", 0.05), ("ss", 0.07))}
    text = "\n".join(state_lines(MUX2, liberty, made_up_measured(True), "stand-in.spice"))
    print(text)
    flat = " ".join(text.split())
    assert ("The slowest state of S is S high at tt and S low at ss (0.38 ns at tt against 0.33 ns and "
            "0.68 ns at ss against 0.63 ns)") in flat
    assert "The slowest state of B is B high (0.38 ns at tt against 0.36 ns and 0.68 ns at ss against 0.66 ns)" in flat
    rows = [line.split() for line in text.splitlines() if re.match(r"[01] +[01] +[01] ", line)]
    assert rows[0] == ["0", "0", "0", "Y_N", "0.3", "ns", "0.65", "ns"]
    assert rows[-1] == ["1", "1", "1", "Y", "0.38", "ns", "0.63", "ns"]
    setups = [line.split() for line in constraint_lines(MUX2, liberty) if line.startswith("S ")]
    print(setups)
    assert setups[0] == ["S", "!A", "&", "A_N", "&", "B", "&", "!B_N", "0.255", "ns", "-0.25", "ns", "0.275", "ns",
                         "-0.27", "ns"]


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_largest_setup_and_hold_are_named(tmp_path, order):
    # the largest setup and hold sit at the end of the table in one order and at its start in the other
    liberty = {corner: read_liberty(made_up_liberty(tmp_path, corner, 0.05), MUX2) for corner in ("tt", "ss")}
    for figures in liberty.values():
        keys = list(figures.constraints)
        values = [{"setup": 0.1 * index, "hold": 0.2 - 0.01 * index} for index in range(len(keys))]
        if order == "falling":
            values.reverse()
        figures.constraints = dict(zip(keys, values))
    flat = " ".join("\n".join(constraint_lines(MUX2, liberty)).split())
    print(flat[flat.index("At tt the largest"):])
    setup, hold = (keys[-1], keys[0]) if order == "rising" else (keys[0], keys[-1])
    assert (f"At tt the largest setup is that of {setup[0]} with {setup[1]} (0.5 ns), and the largest hold that of "
            f"{hold[0]} with {hold[1]} (0.2 ns).") in flat


def test_state_section_wants_every_vector(tmp_path):
    liberty = {corner: read_liberty(made_up_liberty(tmp_path, corner, 0.05), MUX2) for corner in ("tt", "ss")}
    measured = made_up_measured(True)
    del measured["ss"].vector_delays[(True, False, True)]
    with pytest.raises(DatasheetError, match="no delay of the input state"):
        state_lines(MUX2, liberty, measured, "stand-in.spice")


def test_committed_mux2_page_agrees_with_liberty():
    # the slowest state of each output at the first transition and 4 fF is the Liberty's rise delay there
    page = (ROOT / "doc" / "cells" / "pfal_mux2.rst").read_text()
    rows = [line.split() for line in page.splitlines() if re.match(r"[01] +[01] +[01] +Y", line)]
    assert len(rows) == 8
    for column, corner in ((4, "tt"), (6, "ss")):
        figures = read_liberty(ROOT / "lib" / f"glideramp_{corner}.lib", MUX2)
        for output in MUX2.outputs:
            slowest = max(float(row[column]) for row in rows if row[3] == output)
            print(f"{corner} {output}: slowest state {slowest} ns, Liberty {figures.delays[(output, 'rise')]} ns")
            assert slowest == pytest.approx(figures.delays[(output, "rise")], rel=0.02)


@pytest.mark.parametrize("ss_gap, words", [
    (0.002, "Neither level of S is slower by 1 % or more (0.3 ns at tt against 0.2985 ns and 0.6 ns at ss against "
            "0.5988 ns)"),
    (0.05, "The slowest state of S is neither at tt and S high at ss (0.3 ns at tt against 0.2985 ns and 0.6 ns at ss "
           "against 0.57 ns)"),
], ids=["both_tied", "tied_at_tt"])
def test_close_states_are_not_ranked(tmp_path, ss_gap, words):
    # S high is slower by 0.5 % at tt, just under the 1 % that ranks a state, and by ss_gap of 0.6 ns at ss
    liberty = {corner: read_liberty(made_up_liberty(tmp_path, corner, 0.05), MUX2) for corner in ("tt", "ss")}
    measured = {}
    for corner, base, gap in (("tt", 0.3, 0.0015), ("ss", 0.6, ss_gap * 0.6)):
        delays = {bits: round(base - (0 if bits[2] else gap), 6) for bits in itertools.product((False, True), repeat=3)}
        measured[corner] = datasheet.Measured(0.6, 16.0, 0.2, 0.25, 10.0, 4.0, vector_delays=delays)
    flat = " ".join("\n".join(state_lines(MUX2, liberty, measured, "stand-in.spice")).split())
    print(flat)
    assert words in flat
