"""Characteriser tests on a stand-in cell with known answers"""

import os
import shutil

import pytest

from glideramp.sim import characterise, constraint, fourphase, spice
from glideramp.sim.characterise import (Simulator, measure_capacitance, measure_delays, measure_leakage, slowest,
                                        transition_index)
from glideramp.views.libread import LibertyError
from glideramp.library import ROOT
from glideramp.rules import load_rules
from glideramp.spec import load_spec
from glideramp.sim.spice import read_corners

from cases.stand_in import stand_in

SPEC = load_spec(ROOT / "cells" / "pfal_buf.toml", load_rules())
CORNER = read_corners(ROOT / "signoff" / "glideramp.limits.toml")["tt"]

# each output follows PC through an ideal buffer; A carries 2 fF and PC 5 fF to VSS;
# 1 Gohm from PC and 10 Gohm from A to VSS draw a known static power
STAND_IN = """.SUBCKT pfal_buf A A_N Y Y_N PC VSS
EY Y VSS PC VSS 1
EYN Y_N VSS PC VSS 1
CA A VSS 2f
CAN A_N VSS 2f
CPC PC VSS 5f
RPC PC VSS 1G
RA A VSS 10G
.ENDS
"""


@pytest.fixture
def simulator(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    return Simulator(SPEC, CORNER, STAND_IN, tmp_path / "run")


@pytest.mark.parametrize("transition", [0.4, 2.0])
def test_delays_of_a_wire(simulator, transition):
    # from PC at 50 % to Y at 90 % rising or 10 % falling is 0.4 of the 0 to 100 % ramp, the slew is the transition
    [(output, figures)] = measure_delays(simulator, transition, [((True,), 0.004)])
    ramp = transition / 0.8
    print(f"transition {transition} ns: {output} {figures}")
    assert output == "Y"
    assert figures["delay_rise"] == pytest.approx(0.4 * ramp, rel=0.01)
    assert figures["delay_fall"] == pytest.approx(0.4 * ramp, rel=0.01)
    assert figures["slew_rise"] == pytest.approx(transition, rel=0.01)
    assert figures["slew_fall"] == pytest.approx(transition, rel=0.01)


def test_delays_of_the_complement(simulator):
    [(output, figures)] = measure_delays(simulator, 0.4, [((False,), 0.004)])
    print(output, figures)
    assert output == "Y_N"


# each output follows PC only while its data rail is high, through 20 kOhm into its load
RC_STAND_IN = """.SUBCKT pfal_buf A A_N Y Y_N PC VSS
BY YD VSS V = V(PC,VSS) * V(A,VSS) / 1.2
RY YD Y 20k
BYN YND VSS V = V(PC,VSS) * V(A_N,VSS) / 1.2
RYN YND Y_N 20k
.ENDS
"""


def instance_nets(deck: str) -> list[set]:
    return [set(line.split()[1:-1]) for line in deck.splitlines() if line.lower().startswith("x")]


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_each_load_copy_lands_in_its_place(tmp_path, order):
    # mixed vectors and loads in one deck must give what each point gives in a deck of its own
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    points = [((True,), 0.016), ((False,), 0.001), ((True,), 0.001), ((False,), 0.004)]
    if order == "reverse":
        points.reverse()
    together = Simulator(SPEC, CORNER, RC_STAND_IN, tmp_path / "together")
    found = measure_delays(together, 0.4, points)
    nets = instance_nets((tmp_path / "together" / "run1.sp").read_text())
    print(f"{len(nets)} copies; nets that every copy shares: {sorted(set.intersection(*nets))}")
    assert len(nets) == len(points) and set.intersection(*nets) == {"PC"}
    assert all(len(first & second) == 1 for first in nets for second in nets if first is not second)
    for index, (point, (output, figures)) in enumerate(zip(points, found)):
        alone = Simulator(SPEC, CORNER, RC_STAND_IN, tmp_path / f"alone{index}")
        [(single_output, single)] = measure_delays(alone, 0.4, [point])
        print(f"A={int(point[0][0])} {point[1] * 1e3:g} fF: {output} delay_rise {figures['delay_rise']:.4f} ns "
              f"in the deck, {single['delay_rise']:.4f} ns alone")
        assert output == single_output == ("Y" if point[0][0] else "Y_N")
        for key in ("delay_rise", "slew_rise", "delay_fall", "slew_fall"):
            assert figures[key] == pytest.approx(single[key], rel=1e-3, abs=1e-4)
    rising = {point: figures["delay_rise"] for point, (_, figures) in zip(points, found)}
    assert rising[((True,), 0.016)] > rising[((True,), 0.001)] + 0.3
    assert rising[((False,), 0.004)] > rising[((False,), 0.001)] + 0.05


def test_one_missing_copy_measurement_fails(tmp_path, monkeypatch):
    # an ngspice that prints every figure of copy 0 and none of copy 1
    folder = tmp_path / "bin"
    folder.mkdir()
    printed = "".join(f"{key}_0 = 1e-10\n" for key in ("delay_rise", "slew_rise", "delay_fall", "slew_fall"))
    printed += "energy_rise_vss_0 = 0\nenergy_fall_vss_0 = 0\n"
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{printed}END\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    sim = Simulator(SPEC, CORNER, STAND_IN, tmp_path / "run")
    with pytest.raises(LibertyError, match="delay_rise_1") as caught:
        measure_delays(sim, 0.4, [((True,), 0.001), ((True,), 0.002)])
    print(f"refused: {caught.value}")


@pytest.mark.parametrize("pin, farads", [("A", 2e-15), ("A_N", 2e-15), ("PC", 5e-15)])
def test_capacitance_is_charge_over_swing(simulator, pin, farads):
    rise, fall, energy_rise, energy_fall = measure_capacitance(simulator, pin)
    print(f"{pin}: rise {rise} pF, fall {fall} pF")
    assert rise == pytest.approx(farads * 1e12, rel=0.02)
    assert fall == pytest.approx(farads * 1e12, rel=0.02)


def test_supply_energy_integrates_each_supply_with_its_sign(tmp_path, monkeypatch):
    # the cell's only DC supply is VSS at 0 V, so the integrator is tried on a 1.2 V supply into 1 MOhm
    # and on one that takes the same power back: 1.44 uW for 10 ns is 14.4 fJ
    monkeypatch.setattr(characterise, "SUPPLIES", {"VDDX": "vddx", "VBACK": "vback"})
    lines = ["supply energy stand-in", "vddx VDDX 0 1.2", "rload VDDX 0 1meg", "vback VBACK 0 1.2",
             "iback 0 VBACK 1.2u", ".control", "set num_threads=1", "tran 0.01n 10n",
             *characterise.supply_energy(0, 10, "energy"), ".endc", ".end"]
    found = spice.run(tmp_path, "\n".join(lines) + "\n", ["energy_vddx", "energy_vback"], "set num_threads=1\n")
    print(found)
    assert found["energy_vddx"] == pytest.approx(14.4e-15, rel=1e-3)
    assert found["energy_vback"] == pytest.approx(-14.4e-15, rel=1e-3)


def test_energy_figures_read_only_the_dc_supplies():
    lines = characterise.supply_energy(0.5, 1.5, "energy_rise")
    print(lines)
    assert any("i(vss)" in line for line in lines)
    assert not any("vpc" in line or "(A)" in line for line in lines)


@pytest.mark.parametrize("bits, clock, watts", [
    ((True,), False, 1.2 ** 2 / 10e9),
    ((False,), False, 0.0),
    ((True,), True, 1.2 ** 2 / 10e9 + 1.2 ** 2 / 1e9),
    ((False,), True, 1.2 ** 2 / 1e9),
])
def test_leakage_is_static_power(simulator, bits, clock, watts):
    power = measure_leakage(simulator, bits, clock)
    print(f"A={int(bits[0])} PC={int(clock)}: {power:.2f} pW, expected {watts * 1e12:.2f} pW")
    assert power == pytest.approx(watts * 1e12, rel=0.01, abs=0.05)


def test_slowest_side_state_in_both_orders():
    fast, slow = {"delay_rise": 1.0, "slew_rise": 3.0}, {"delay_rise": 2.0, "slew_rise": 2.5}
    print("slowest of", fast, slow)
    assert slowest([fast, slow]) == {"delay_rise": 2.0, "slew_rise": 3.0}
    assert slowest([slow, fast]) == {"delay_rise": 2.0, "slew_rise": 3.0}
    with pytest.raises(LibertyError):
        slowest([])


@pytest.mark.parametrize("first, expected", [
    (0.48, (0.48, 0.88, 1.62, 2.97, 5.45, 10.0)),
    (0.96, (0.96, 1.53, 2.45, 3.92, 6.26, 10.0)),
    (2.0, (2.0, 2.76, 3.81, 5.25, 7.25, 10.0)),
])
def test_transition_index(first, expected):
    index = transition_index(first)
    print(first, "->", index)
    assert index == expected
    assert index[0] == first and index[-1] == 10.0 and list(index) == sorted(set(index))


@pytest.mark.parametrize("first", [4.99, 4.0, 0.4])
def test_transition_index_just_inside(first):
    assert len(transition_index(first)) == 6


@pytest.mark.parametrize("first", [5.0, 12.0, 0.0, -0.5])
def test_transition_index_with_no_room(first):
    with pytest.raises(LibertyError, match="no room"):
        transition_index(first)


def test_load_index_has_five_points_to_max_capacitance():
    print("loads", characterise.LOADS_PF)
    assert len(characterise.LOADS_PF) >= 5 and max(characterise.LOADS_PF) == 0.016


def test_shortest_working_ramp_against_a_finer_simulation(tmp_path):
    # the search works from the longest listed ramp down; rerun its boundary with reltol 1e-5 and a tenfold smaller step
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    netlist = ROOT / "cells" / "pfal_buf.cdl"
    ramp = characterise.shortest_working_ramp(SPEC, CORNER, netlist, max(characterise.LOADS_PF), tmp_path / "search")
    shorter = max(value for value in characterise.RAMPS_NS if value < ramp)
    print(f"search: works from {ramp} ns, fails at {shorter} ns")
    header = spice.corner_header(CORNER.process, CORNER.temp) + ".options reltol=1e-5\n"
    verdicts = {}
    for value in (ramp, shorter):
        folder = tmp_path / f"fine_{value:g}"
        plain = fourphase.simulate(SPEC, netlist, header, CORNER.vdd, value, 16, folder, spice.kit_init())
        deck = (folder / "run.sp").read_text()
        step = value * 1e-9 / fourphase.STEPS_PER_RAMP
        fine = deck.replace(f"tran {step:.6e}", f"tran {step / 10:.6e}")
        assert fine != deck
        found = spice.run(folder, fine, fourphase.level_names(fourphase.CYCLES), spice.kit_init(), stem="finer")
        levels = fourphase.levels_of(found, fourphase.CYCLES)
        verdicts[value] = (plain.works, not fourphase.judge(levels, plain.expected, CORNER.vdd))
        print(f"T = {value} ns: search setting works {verdicts[value][0]}, finer works {verdicts[value][1]}")
    assert verdicts[ramp] == (True, True)
    assert verdicts[shorter] == (False, False)


def test_tables_take_each_measurement_to_its_place(monkeypatch, tmp_path):
    # known values stand in for every run, so each one must land in its own table entry
    spec = load_spec(ROOT / "tests" / "cases" / "pfal_and2.toml", load_rules())

    def delays(sim, transition, points):
        found = []
        for bits, load in points:
            output = "Y" if fourphase.output_of(spec, bits) else "Y_N"
            base = transition * 10 + load * 1000 + (0.5 if bits == (False, False) else 0)
            found.append((output, {"delay_rise": base + 1, "slew_rise": base + 2, "delay_fall": base + 3,
                                   "slew_fall": base + 4, "energy_rise": 0.0, "energy_fall": 0.0}))
        return found

    hints = []

    def limits(sim, pair, rising, transition, side, hint=None, reach=None):
        hints.append((hint, reach))
        value = transition + 0.1 * pair + (0.01 if rising else 0.02) + 0.001 * sum(side)
        return {"setup": value, "hold": -value, "setup_index": round(1000 * transition), "hold_index": 1}

    monkeypatch.setattr(characterise, "measure_delays", delays)
    monkeypatch.setattr(characterise.constraint, "search", limits)
    monkeypatch.setattr(characterise, "measure_capacitance", lambda sim, pin: (0.001, 0.002, 0.0, 0.0))
    monkeypatch.setattr(characterise, "measure_leakage", lambda sim, bits, clock: 10.0 + clock)
    tables = characterise.characterise(spec, CORNER, "", (0.5, 2.0), tmp_path, workers=2)

    # the slowest side state sets each delay, on its own edge
    print("Y_N delay_rise", tables.arcs["Y_N"]["delay_rise"])
    assert tables.arcs["Y_N"]["delay_rise"][0][0] == pytest.approx(0.5 * 10 + 1 + 1 + 0.5)
    assert tables.arcs["Y"]["delay_fall"][1][4] == pytest.approx(2.0 * 10 + 16 + 3)

    # setup and hold keep their signs, and a complement rail rises when its pair falls
    constraints = tables.constraints
    print("A setup", constraints["A"], "B_N hold", constraints["B_N"])
    assert list(constraints["A"]) == [(True,)] and list(constraints["B_N"]) == [(True,)]
    assert constraints["A"][(True,)]["setup_rising"]["rise"] == pytest.approx([0.511, 2.011])
    assert constraints["A"][(True,)]["setup_rising"]["fall"] == pytest.approx([0.521, 2.021])
    assert constraints["A_N"][(True,)]["setup_rising"]["rise"] == pytest.approx([0.521, 2.021])
    assert constraints["B_N"][(True,)]["hold_rising"]["rise"] == pytest.approx([-0.621, -2.121])

    # each search of the second transition starts from the boundaries of the first, and of the third from their
    # trend
    steps = constraint.HINT_STEPS, constraint.TREND_STEPS
    assert sorted(hints, key=str) == sorted([(None, steps[0])] * 4 + [((500, 1), steps[0])] * 4, key=str)
    hints.clear()
    characterise.characterise(spec, CORNER, "", (0.5, 2.0, 3.0), tmp_path / "three", workers=2)
    assert sorted(hints, key=str) == sorted([(None, steps[0])] * 4 + [((500, 1), steps[0])] * 4
                                            + [((3500, 1), steps[1])] * 4, key=str)
    assert tables.leakage[((True, False), True)] == 11.0


# the pipeline residual and the ramp search on stand-ins

def test_pipeline_that_never_works(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    netlist = tmp_path / "swapped.spice"
    netlist.write_text(stand_in(resistance="1meg", swapped=True))
    with pytest.raises(LibertyError) as caught:
        characterise.measure_pipeline(SPEC, CORNER, netlist, tmp_path / "pipeline")
    print(f"rejected: {caught.value}")
    assert "is wrong in cycles 1, 2, 3, 4, 5, 6, 7" in str(caught.value)

    # the search stops at the longest ramp, in one process
    trials = {}
    with pytest.raises(LibertyError) as caught:
        characterise.shortest_working_ramp(SPEC, CORNER, netlist, 0.016, tmp_path / "search", trials=trials)
    print(f"rejected: {caught.value}; tried {trials}")
    assert "no listed ramp" in str(caught.value)
    assert list(trials) == [f"{max(characterise.RAMPS_NS):g}"] and trials["2"].startswith("wrong in cycles")
    assert len(list((tmp_path / "search").glob("run_session*.sp"))) == 1


def test_pipeline_without_ngspice(tmp_path, monkeypatch):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(stand_in(resistance="1meg"))
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(spice.SpiceError) as caught:
        characterise.measure_pipeline(SPEC, CORNER, netlist, tmp_path / "pipeline")
    print(f"rejected: {caught.value}")
    assert "could not start" in str(caught.value)


def lagging_level(ramp: float, tau: float, vdd: float, phases: int, step: float = 1e-12) -> float:
    """Level of an output that follows PC through a first-order lag, after the given phases of a cycle it won:
    3 ends its recovery and 4 its wait."""
    level, time = 0.0, 0.0
    while time < phases * ramp:
        phase, part = divmod(time, ramp)
        target = [vdd * part / ramp, vdd, vdd * (1 - part / ramp), 0.0][int(phase)]
        level += (target - level) * step / tau
        time += step
    return level


def test_pipeline_deck_carries_the_stated_load(tmp_path):
    # each output follows its latch through 1.25 MOhm, so the 4 fF on it set how far it lags PC at the end of
    # the recovery and of the wait after it; 1 fF would leave almost nothing
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    netlist = tmp_path / "pfal_buf.spice"
    netlist.write_text(stand_in(rest_y=0, rest_y_n=0, output="1.25meg"))
    found = characterise.measure_pipeline(SPEC, CORNER, netlist, tmp_path / "pipeline")
    deck = (tmp_path / "pipeline" / "run.sp").read_text()
    print("\n".join(line for line in deck.splitlines() if line.startswith("cload")))
    load = characterise.PIPELINE_LOAD_FF
    assert f"cload_y Y 0 {load:g}f" in deck and f"cload_yn Y_N 0 {load:g}f" in deck
    ramp = characterise.PIPELINE_RAMP_NS * 1e-9
    for key, phases in (("residual_end_of_recovery_v", 3), ("residual_end_of_wait_v", 4)):
        want = lagging_level(ramp, 1.25e6 * load * 1e-15, CORNER.vdd, phases)
        wrong = lagging_level(ramp, 1.25e6 * 1e-15, CORNER.vdd, phases)
        print(f"{key}: {found[key]:.4f} V; a lag at 4 fF gives {want:.4f} V and at 1 fF {wrong:.6f} V")
        assert found[key] == pytest.approx(want, rel=0.03)
    assert found["residual_end_of_recovery_v"] > 2 * found["residual_end_of_wait_v"]
    assert found["judged_cycles"] == fourphase.CYCLES - 1


@pytest.mark.parametrize("failures, works", [(1, True), (2, False)])
def test_a_run_that_stops_on_its_timestep_runs_once_more_with_a_tighter_tolerance(tmp_path, monkeypatch, failures,
                                                                                  works):
    decks = []

    def stopping(folder, deck, names, init=None, stem="run"):
        decks.append((stem, deck))
        if len(decks) <= failures:
            raise spice.SpiceError("ngspice reported 'doAnalyses: TRAN:  Timestep too small' (see run.out)")
        return {name: 1.0 for name in names}

    monkeypatch.setattr(spice, "run", stopping)
    sim = Simulator(SPEC, CORNER, STAND_IN, tmp_path)
    measures = ["meas tran level find v(Y) at=1n"]
    if works:
        assert sim.run(["vpc PC 0 1.2"], {}, 2.0, 0.01, measures) == {"level": 1.0}
    else:
        with pytest.raises(LibertyError, match="Timestep too small"):
            sim.run(["vpc PC 0 1.2"], {}, 2.0, 0.01, measures)
    print([stem for stem, _ in decks])
    assert [stem for stem, _ in decks] == ["run1", "run1_retry"]
    assert ".option reltol" not in decks[0][1] and f".option reltol={characterise.RETRY_RELTOL:g}" in decks[1][1]


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    decks = []

    def failing(folder, deck, names, init=None, stem="run"):
        decks.append(stem)
        raise spice.SpiceError("ngspice printed no level")

    monkeypatch.setattr(spice, "run", failing)
    with pytest.raises(LibertyError, match="printed no level"):
        Simulator(SPEC, CORNER, STAND_IN, tmp_path).run(["vpc PC 0 1.2"], {}, 2.0, 0.01,
                                                        ["meas tran level find v(Y) at=1n"])
    assert decks == ["run1"]
