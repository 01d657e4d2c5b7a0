"""Four-phase pipeline tests"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from glideramp.sim import fourphase, spice
from glideramp.sim.fourphase import FourPhaseError, judge, parse_levels, shortest_working_ramp
from glideramp.rules import load_rules
from glideramp.spec import evaluate, load_spec

from cases.stand_in import stand_in

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BUFFER = load_spec(ROOT / "cells" / "pfal_buf.toml", load_rules())
VDD = 1.2
EXPECTED = tuple(cycle % 2 == 0 for cycle in range(fourphase.CYCLES))


def clean_levels():
    return [(1.19, 0.001) if want else (0.001, 1.19) for want in EXPECTED]


def with_cycle(cycle, winner, loser):
    levels = clean_levels()
    levels[cycle] = (winner, loser) if EXPECTED[cycle] else (loser, winner)
    return tuple(levels)


def ngspice_text(levels):
    lines = ["Circuit: pfal_buf four-phase pipeline", ""]
    for cycle, (y, y_n) in enumerate(levels):
        lines += [f"y_{cycle}                 =  {y:.6e}", f"yn_{cycle}                =  {y_n:.6e}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("winner, loser, wrong", [
    (0.9 * VDD + 1e-4, 0.001, []),
    (0.9 * VDD - 1e-4, 0.001, [3]),
    (1.19, 0.1 * VDD - 1e-4, []),
    (1.19, 0.1 * VDD + 1e-4, [3]),
])
def test_strict_bounds(winner, loser, wrong):
    found = judge(with_cycle(3, winner, loser), EXPECTED, VDD)
    print(f"winner {winner:.4f} V, loser {loser:.4f} V: wrong cycles {found}")
    assert found == wrong


def test_losing_side_rises():
    levels = with_cycle(4, 1.19, 0.45)
    found = judge(levels, EXPECTED, VDD)
    print(f"loser at 0.45 V in cycle 4: wrong cycles {found}")
    assert found == [4]


def test_wrong_way_and_first_cycle():
    levels = clean_levels()
    levels[0] = (0.0, 0.0)
    levels[5] = levels[4]
    found = judge(tuple(levels), EXPECTED, VDD)
    print(f"fresh cycle 0 and a repeated winner in cycle 5: wrong cycles {found}")
    assert found == [5]


def test_cycle_one_is_judged():
    levels = clean_levels()
    levels[1] = tuple(reversed(levels[1]))
    found = judge(tuple(levels), EXPECTED, VDD)
    print(f"a wrong cycle 1: wrong cycles {found}")
    assert found == [1]


def test_judge_counts_cycles():
    with pytest.raises(FourPhaseError):
        judge(tuple(clean_levels())[:5], EXPECTED, VDD)
    print("levels of fewer cycles than expected are refused")


@pytest.mark.parametrize("outcome, shortest", [
    ({0.2: True, 0.3: False, 0.5: True, 1.0: True}, 0.5),
    ({0.2: False, 0.3: True, 0.5: False, 1.0: True}, 1.0),
    ({0.2: True, 0.3: True, 0.5: True, 1.0: False}, None),
    ({0.2: True, 0.3: True, 0.5: True, 1.0: True}, 0.2),
    ({0.2: False, 0.3: False, 0.5: True, 1.0: True}, 0.5),
])
@pytest.mark.parametrize("order", ["rising", "falling"])
def test_shortest_working_ramp(outcome, shortest, order):
    ramps = sorted(outcome, reverse=order == "falling")
    asked = []

    def works(ramp):
        asked.append(ramp)
        return outcome[ramp]

    found = shortest_working_ramp(ramps, works)
    print(f"{order} list {ramps}: shortest working {found}, asked {asked}")
    assert found == shortest
    assert shortest_working_ramp(ramps, outcome) == shortest
    assert asked == sorted(asked, reverse=True) and asked[0] == max(outcome)
    assert all(outcome[ramp] for ramp in asked[:-1])
    assert not outcome[asked[-1]] or asked[-1] == min(outcome)


def test_parse_levels():
    levels = tuple(clean_levels())
    parsed = parse_levels(ngspice_text(levels))
    print(f"parsed {len(parsed)} cycles")
    flat = [value for pair in levels for value in pair]
    assert [value for pair in parsed for value in pair] == pytest.approx(flat)


@pytest.mark.parametrize("text, words", [
    ("", "printed no y_0"),
    ("Circuit: pfal_buf\nTimestep too small\n", "printed no"),
    ("y_0 = 1.1.9e+00\n", "not a number"),
    ("y_0 = nan\n", "not finite"),
    ("y_0 = 1.0\ny_0 = 0.5\n", "twice"),
])
def test_parse_rejects(text, words):
    with pytest.raises(FourPhaseError) as caught:
        parse_levels(text)
    print(f"rejected: {caught.value}")
    assert words in str(caught.value)


def test_parse_missing_measure():
    text = "\n".join(line for line in ngspice_text(clean_levels()).splitlines() if not line.startswith("yn_5"))
    with pytest.raises(FourPhaseError) as caught:
        parse_levels(text)
    print(f"rejected: {caught.value}")
    assert "yn_5" in str(caught.value)


def fake_ngspice(folder, text, code=0):
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}END\nexit {code}\n")
    script.chmod(0o755)
    return folder


@pytest.mark.parametrize("text, code, words", [
    ("", 0, "printed no"),
    ("y_0 = 1.#IND\n", 0, "not a number"),
    (ngspice_text(clean_levels()), 1, "exited with 1"),
    ("Error: measure  yn_7  find(AT) : out of interval\n" + ngspice_text(clean_levels()), 0, "Error"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n", 0, "Timestep too small"),
])
def test_run_rejects(tmp_path, monkeypatch, text, code, words):
    folder = fake_ngspice(tmp_path / "bin", text, code)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(FourPhaseError) as caught:
        fourphase.simulate(BUFFER, ROOT / "cells" / "pfal_buf.cdl", "* no models\n", VDD, 1.0, 2.0,
                           tmp_path / "run")
    print(f"rejected: {caught.value}")
    assert words in str(caught.value)
    assert (tmp_path / "run" / "run.out").read_text() == text


def test_run_without_ngspice(tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(FourPhaseError) as caught:
        fourphase.simulate(BUFFER, ROOT / "cells" / "pfal_buf.cdl", "* no models\n", VDD, 1.0, 2.0,
                           tmp_path / "run")
    print(f"rejected: {caught.value}")
    assert "could not start" in str(caught.value)


def test_run_reads_fake_levels(tmp_path, monkeypatch):
    levels = with_cycle(2, 0.5, 0.6)
    folder = fake_ngspice(tmp_path / "bin", ngspice_text(levels))
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    run = fourphase.simulate(BUFFER, ROOT / "cells" / "pfal_buf.cdl", "* no models\n", VDD, 1.0, 2.0,
                             tmp_path / "run")
    print(f"fake run: wrong cycles {run.wrong()}")
    assert run.wrong() == [2] and not run.works
    deck = (tmp_path / "run" / "run.sp").read_text()
    assert "xdut A A_N Y Y_N PC VSS pfal_buf" in deck
    assert ".option method=gear" in deck and "set num_threads=1" in deck


def test_netlist_ports(tmp_path):
    netlist = tmp_path / "swapped.spice"
    netlist.write_text(".subckt pfal_buf A_N A\n+ Y Y_N PC VSS\n.ends\n")
    assert fourphase.ports(netlist.read_text(), "pfal_buf") == ["A_N", "A", "Y", "Y_N", "PC", "VSS"]
    netlist.write_text(".subckt pfal_buf A A_N Y PC VSS\n.ends\n")
    with pytest.raises(FourPhaseError) as caught:
        fourphase.simulate(BUFFER, netlist, "* no models\n", VDD, 1.0, 2.0, tmp_path / "run")
    print(f"rejected: {caught.value}")
    assert "ports" in str(caught.value)


def test_alternating_vectors():
    for path in (ROOT / "cells" / "pfal_buf.toml", CASES / "pfal_and2.toml", CASES / "pfal_xor2.toml"):
        spec = load_spec(path, load_rules())
        vectors = fourphase.alternating_vectors(spec, 8)
        outputs = [evaluate(spec.function, fourphase.rail_levels(spec, bits)) for bits in vectors]
        print(f"{spec.name}: {vectors} gives {[int(value) for value in outputs]}")
        assert outputs == list(EXPECTED)
    assert fourphase.alternating_vectors(BUFFER, 4) == [(True,), (False,), (True,), (False,)]


def test_rail_source():
    line = fourphase.rail_source("A", [True, False, True], 1.2, 1e-9)
    print(line)
    assert line == ("vA A 0 pwl(0.000000e+00 0 1.000000e-09 1.2 2.000000e-09 1.2 3.000000e-09 0 "
                    "8.000000e-09 0 9.000000e-09 1.2 1.000000e-08 1.2 1.100000e-08 0)")


def test_real_deck(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    corner_header = spice.corner_header("tt", 25)
    run = fourphase.simulate(BUFFER, ROOT / "cells" / "pfal_buf.cdl", corner_header, VDD, 1.0, 2.0,
                             tmp_path / "run", spice.kit_init())
    print(f"tt, 2 fF, T = 1 ns: levels {run.levels}, wrong cycles {run.wrong()}")
    assert run.works

    # rerun the same deck and read the raw voltages at the end of hold of cycle 1
    deck = tmp_path / "run" / "run.sp"
    deck.write_text(deck.read_text().replace(".endc", "wrdata raw.txt v(Y) v(Y_N)\n.endc"))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path / "run"))
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path / "run", env=environment,
                   capture_output=True, text=True, check=True)
    at = fourphase.end_of_hold(1, 1.0) * 1e-9
    raw = (tmp_path / "run" / "raw.txt").read_text()
    rows = [[float(value) for value in line.split()] for line in raw.splitlines()]
    time, y, _, y_n = min(rows, key=lambda row: abs(row[0] - at))
    print(f"raw at {time:.4e} s: Y {y:.5f} V, Y_N {y_n:.5f} V; measured {run.levels[1]}")
    assert time == pytest.approx(at, abs=1e-15)
    assert (y, y_n) == pytest.approx(run.levels[1], abs=1e-4)
    assert y_n > 0.9 * VDD and y < 0.1 * VDD
    assert 1 not in run.wrong()


def test_taps_become_zero_volt_sources():
    text = ".SUBCKT c A PC VSS\nMN1 A PC VSS sub! sg13_lv_nmos w=1u l=0.13u\nRNTAP PC well ntap1 A=0.123p P=1.42u\n" \
           "rptap VSS sub! PTAP1 A=0.123p P=1.42u\nR1 A PC 1k\n.ENDS\n"
    lines = spice.subcircuit(text).splitlines()
    print("\n".join(lines))
    assert lines[1].startswith("XMN1 A PC VSS sub! sg13_lv_nmos")
    assert lines[2] == "VRNTAP PC well 0"
    assert lines[3] == "Vrptap VSS sub! 0"
    assert lines[4] == "R1 A PC 1k"


def test_blank_lines_stay_blank():
    lines = spice.subcircuit(".SUBCKT c A VSS\n\nMN1 A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n").splitlines()
    print(lines)
    assert lines[1] == "" and lines[2].startswith("XMN1 ")


def trapezoid_energy(vdd, ramp, resistance, points=30000):
    # integrate V^2/R over one cycle of PC: wait, rise, hold and fall, each one ramp long
    total = 0.0
    step = 4 * ramp / points
    for k in range(points):
        time = (k + 0.5) * step
        phase = time / ramp
        level = 0 if phase < 1 else vdd * (phase - 1) if phase < 2 else vdd if phase < 3 else vdd * (4 - phase)
        total += level ** 2 / resistance * step
    return total


def test_deck_without_figures_is_unchanged():
    plain = fourphase.deck_text(BUFFER, "* h\n", "cell.spice", VDD, 1.0, 4.0)
    print(plain.splitlines()[-4:])
    assert "rest_" not in plain and "energy" not in plain and "reltol" not in plain
    assert f"tran 5.000000e-12 {fourphase.end_of_hold(7, 1e-9) + 1e-9:.6e} 0" in plain
    assert "1.600000e-08 0 1.700000e-08 1.2" in plain.split("vA_N")[0]
    assert "3.200000e-08 0 3.300000e-08 1.2" not in plain.split("vA_N")[0]


def test_deck_with_figures():
    deck = fourphase.deck_text(BUFFER, "* h\n", "cell.spice", VDD, 1.0, 4.0, energy=True, rests=True)
    print("\n".join(line for line in deck.splitlines() if "rest_y_7" in line or "energy" in line or "tran " in line))

    # run on through the wait of cycle 7, with the data of a cycle 8 arriving in it
    assert "tran 5.000000e-12 3.400000e-08 0" in deck
    assert "3.200000e-08 0 3.300000e-08 1.2" in deck.split("vA_N")[0]
    assert "meas tran rest_y_7 find v(Y) at=3.300000e-08" in deck
    assert "meas tran rest_yn_1 find v(Y_N) at=9.000000e-09" in deck
    assert "meas tran energy_pc integ power_pc from=5.000000e-09 to=3.300000e-08" in deck
    assert "let power_pc = -v(PC)*i(vpc)" in deck and ".options reltol=1e-5" in deck


@pytest.mark.parametrize("rests, expected_level", [
    (((0.9, 0.0), (0.0, 0.25), (0.2, 0.0), (0.0, 0.1)), 0.25),
    (((0.9, 0.0), (0.0, 0.1), (0.25, 0.0), (0.0, 0.2)), 0.25),
    (((0.0, 0.0), (0.0, 0.2), (0.1, 0.0), (0.0, 0.15)), 0.2),
])
def test_residual_takes_the_winner_of_judged_cycles(rests, expected_level):
    expected = (True, False, True, False)
    found = fourphase.residual(rests, expected)
    print(f"rests {rests}: residual {found}")
    assert found == expected_level


def test_residual_reads_the_output_that_won():
    # the losing output carries the higher level in every cycle, which must not count
    rests = ((0.0, 0.5), (0.4, 0.1), (0.1, 0.4), (0.4, 0.1))
    found = fourphase.residual(rests, (True, False, True, False))
    print(f"rests {rests}: residual {found}")
    assert found == 0.1


@pytest.mark.parametrize("rests, expected", [
    (((0.1, 0.0), (0.0, 0.2)), (True, False, True)),
    (((0.1, 0.0),), (True,)),
    ((), ()),
])
def test_residual_refuses_wrong_counts(rests, expected):
    with pytest.raises(FourPhaseError) as caught:
        fourphase.residual(rests, expected)
    print(f"rejected: {caught.value}")


def test_figures_need_a_judged_cycle(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(stand_in())
    with pytest.raises(FourPhaseError) as caught:
        fourphase.simulate(BUFFER, netlist, "* no models\n", VDD, 1.0, 4.0, tmp_path / "run", cycles=1, energy=True)
    print(f"rejected: {caught.value}")
    assert "judged cycle" in str(caught.value)


def test_hand_integral_of_the_trapezoid():
    # rise and fall give VDD^2 T / 3R each and the hold VDD^2 T / R
    for ramp in (1e-9, 1e-8):
        found = trapezoid_energy(VDD, ramp, 1e6)
        print(f"T = {ramp:g} s: sum {found:.6e} J, closed form {VDD ** 2 / 1e6 * (2 * ramp / 3 + ramp):.6e} J")
        assert found == pytest.approx(VDD ** 2 / 1e6 * (2 * ramp / 3 + ramp), rel=1e-6)


@pytest.mark.parametrize("ramp_ns", [1.0, 10.0])
def test_energy_of_a_resistor_and_a_capacitor(tmp_path, ramp_ns):
    # the capacitor returns all its charge, so only the resistor's energy remains when the sign is kept
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    netlist = tmp_path / "cell.spice"
    netlist.write_text(stand_in())
    run = fourphase.simulate(BUFFER, netlist, "* no models\n", VDD, ramp_ns, 4.0, tmp_path / "run",
                             energy=True, rests=True)
    hand = VDD ** 2 / 1e6 * (2 * ramp_ns / 3 + ramp_ns) * 1e-9
    print(f"T = {ramp_ns} ns: {run.energy * 1e15:.4f} fJ per cycle, by the formula {hand * 1e15:.4f} fJ, "
          f"stored in the capacitor {0.5 * 10e-15 * VDD ** 2 * 1e15:.2f} fJ")
    assert run.works
    assert run.energy == pytest.approx(hand, rel=0.01)
    assert run.energy == pytest.approx(trapezoid_energy(VDD, ramp_ns * 1e-9, 1e6), rel=0.01)


@pytest.mark.parametrize("rest_y, rest_y_n", [(0.2, 0.3), (0.3, 0.2)])
def test_rest_levels_of_a_stand_in(tmp_path, rest_y, rest_y_n):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    netlist = tmp_path / "cell.spice"
    netlist.write_text(stand_in(rest_y, rest_y_n))
    run = fourphase.simulate(BUFFER, netlist, "* no models\n", VDD, 1.0, 4.0, tmp_path / "run", rests=True)
    print(f"rests {run.rests}: residual {run.residual()}")
    assert run.works and run.energy is None
    for cycle, (y, y_n) in enumerate(run.rests):
        assert (y, y_n) == (pytest.approx(rest_y, abs=1e-6), pytest.approx(0, abs=1e-6)) if cycle % 2 == 0 \
            else (pytest.approx(0, abs=1e-6), pytest.approx(rest_y_n, abs=1e-6))
    assert run.residual() == pytest.approx(max(rest_y, rest_y_n), abs=1e-6)
