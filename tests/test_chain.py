"""Tests of the four-phase energy bench"""

import importlib.util
import itertools
import math
import os
import re
from pathlib import Path

import pytest

from glideramp.library import ROOT
from glideramp.rules import load_rules
from glideramp.sim import chain, fourphase, report, spice
from glideramp.sim.chain import ChainError, Fit, adiabatic_range, fit
from glideramp.sim.spice import SpiceError, run
from glideramp.spec import load_spec

from cases.stand_in import stand_in

RULES = load_rules()
BUFFER = load_spec(ROOT / "cells" / "pfal_buf.toml", RULES)
AND2 = load_spec(ROOT / "cells" / "pfal_and2.toml", RULES)
XOR2 = load_spec(ROOT / "cells" / "pfal_xor2.toml", RULES)
VDD = 1.2
RAMP = 1e-9
INIT = "set num_threads=1\n"

# the stand-in's PC sees 1 MOhm and 10 fF to VSS, so each phase of a trapezoid is known exactly:
# evaluate V^2 T/3R + CV^2/2, hold V^2 T/R, recover V^2 T/3R - CV^2/2, wait 0
R_STAND_IN = 1e6
C_STAND_IN = 10e-15
PC_PHASES = (VDD ** 2 * RAMP / (3 * R_STAND_IN) + 0.5 * C_STAND_IN * VDD ** 2, VDD ** 2 * RAMP / R_STAND_IN,
             VDD ** 2 * RAMP / (3 * R_STAND_IN) - 0.5 * C_STAND_IN * VDD ** 2, 0.0)

BENCH_SPEC = importlib.util.spec_from_file_location("energy_bench", ROOT / "benches" / "energy.py")
BENCH = importlib.util.module_from_spec(BENCH_SPEC)
BENCH_SPEC.loader.exec_module(BENCH)


def written(tmp_path, text, name="stand_in.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# the sweep and the data

def test_sweep_runs_three_points_a_decade_then_100_ns_and_1_us():
    for first, want in ((0.5, [0.5, 1.0, 2.15, 4.64, 10.0, 100.0, 1000.0]),
                        (1.2, [1.2, 2.15, 4.64, 10.0, 100.0, 1000.0]),
                        (1.0, [1.0, 2.15, 4.64, 10.0, 100.0, 1000.0])):
        found = chain.sweep(first)
        print(first, found)
        assert found == want
    with pytest.raises(ChainError):
        chain.sweep(0)


def test_random_data_is_fixed_and_shared_by_both_chains():
    short = chain.make_data(AND2, "random", chain.SHORT_CHAIN, 12)
    again = chain.make_data(AND2, "random", chain.SHORT_CHAIN, 12)
    long = chain.make_data(AND2, "random", chain.LONG_CHAIN, 12)
    assert short == again
    assert short.chained == long.chained and short.sides == long.sides[:chain.SHORT_CHAIN]
    assert 0 < sum(short.chained) < 12


@pytest.mark.parametrize("spec", [load_spec(path, load_rules()) for path in sorted((ROOT / "cells").glob("pfal_*.toml"))
                                  if path.stem in chain.KIT_PEERS], ids=lambda spec: spec.name)
def test_alternating_data_makes_every_stage_alternate(spec):
    data = chain.make_data(spec, "alternating", chain.LONG_CHAIN, 8)
    for stage, bits in enumerate(chain.expected(spec, data, chain.LONG_CHAIN)):
        print(spec.name, stage, bits)
        assert all(bits[cycle] != bits[cycle + 1] for cycle in range(7))


def test_side_inputs_reach_the_expected_outputs():
    data = chain.Data("random", (True, False, True, True), ((( True, False, False, True),), ((False, False, True, True),)))
    # an and2 chain is crossed, so its second stage takes the complement of the first stage's output
    rows = chain.expected(AND2, data, 2)
    assert rows[0] == (True, False, False, True)
    assert rows[1] == (False, False, True, False)
    rows = chain.expected(XOR2, data, 2)
    assert rows[0] == (False, False, True, False)
    assert rows[1] == (False, False, False, True)


@pytest.mark.parametrize("cell, crossed", [("pfal_buf", False), ("pfal_and2", True), ("pfal_or2", True),
                                           ("pfal_and3", True), ("pfal_xor2", False), ("pfal_maj3", False),
                                           ("pfal_mux2", False)])
def test_chains_that_would_settle_are_crossed(cell, crossed):
    # with random side inputs an and chain settles to 0 and an or chain to 1 unless each gate takes the
    # complement pair; the others keep the chained input at one half
    spec = load_spec(ROOT / "cells" / f"{cell}.toml", RULES)
    assert chain.crossed(spec) == crossed
    plan = chain.timing(RAMP, chain.LONG_CHAIN)
    deck = chain.chain_deck(spec, spec.pins, "", "cell.spice", VDD, plan, chain.plan_data(spec, "random", plan))
    line = next(line for line in deck.text.splitlines() if line.startswith("x1 "))
    nets = dict(zip(spec.pins, line.split()[1:]))
    true, complement = spec.inputs[0]
    print(cell, line)
    assert (nets[true], nets[complement]) == (("yn0", "y0") if crossed else ("y0", "yn0"))


def test_change_rates_and_pairs_of_a_crossed_and2_count_by_hand(monkeypatch):
    # a window of 4 cycles (2 to 5): stage 0 and 1 are held, stage 2 toggles B, stage 3 sees B fall once
    monkeypatch.setattr(chain, "WINDOW_CYCLES", 4)
    held = (True,) * 7
    sides = ((held,), (held,), ((False, True, False, True, False, True, False),),
             ((True, True, True, False, False, False, False),))
    data = chain.Data("random", held, sides)

    # stage 1 takes the complement of 1, so stage 2 sees A = 1 and gives B; stage 3 sees A = !B of stage 2
    rates = chain.change_rates(AND2, data=data)
    print(rates)
    assert rates == {2: {"A": 0.0, "B": 1.0, "Y": 1.0}, 3: {"A": 1.0, "B": 0.25, "Y": 0.5}}
    pairs = chain.seen_words(AND2, data=data)
    one, zero = True, False
    assert pairs == {((one, one), (one, zero)): 2, ((one, zero), (one, one)): 2,
                     ((zero, one), (one, one)): 1, ((one, one), (zero, zero)): 1,
                     ((zero, zero), (one, zero)): 1, ((one, zero), (zero, zero)): 1}


@pytest.mark.parametrize("window", [8, 32])
def test_random_words_repeat_with_the_window_and_are_balanced(window):
    plan = chain.timing(RAMP, chain.LONG_CHAIN, window)
    data = chain.plan_data(AND2, "random", plan)
    for bits in (data.chained, *[side for stage in data.sides for side in stage]):
        assert all(bits[cycle] == bits[cycle + plan.window] for cycle in range(plan.cycles - plan.window))

        # half of the window's bits are ones, and the bit changes in half of its cycles, counted round the period
        period = bits[plan.warm:plan.warm + window]
        changes = sum(period[index] != period[index - 1] for index in range(window))
        assert sum(period) == window // 2 and changes == window // 2
    for odd in (6, 7):
        with pytest.raises(ChainError, match="whole number of four cycles"):
            chain.timing(RAMP, 2, odd)


def test_a_measured_gate_that_never_switches_is_refused(monkeypatch):
    # an or2 whose third gate sees B = 1 in every cycle gives 1 all the time
    monkeypatch.setattr(chain, "WINDOW_CYCLES", 4)
    held, toggled = (True,) * 7, (False, True, False, True, False, True, False)
    or2 = load_spec(ROOT / "cells" / "pfal_or2.toml", RULES)
    data = chain.Data("random", toggled, ((toggled,), (toggled,), (held,), (toggled,)))
    rates = chain.change_rates(or2, data=data)
    print(rates)
    assert rates[2]["Y"] == 0
    with pytest.raises(ChainError, match="measured stage 2 never changes"):
        chain.check_rates(or2, rates)
    chain.check_rates(or2, chain.change_rates(or2))


# runs on a stand-in with known energy

@pytest.fixture(scope="module")
def stand_in_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain")
    netlist = written(folder, stand_in(resistance=f"{R_STAND_IN:g}", capacitance=f"{C_STAND_IN:g}"))
    runs = {}
    for stages in (chain.SHORT_CHAIN, chain.LONG_CHAIN):
        runs[stages] = chain.simulate_chain(BUFFER, netlist, "", VDD, RAMP, stages, "random",
                                            folder / f"chain{stages}", INIT, split=True)
        print(f"chain of {stages}: {runs[stages].energy * 1e15:.4f} fJ per cycle, sources "
              + ", ".join(f"{name} {value * 1e15:.4f}" for name, value in runs[stages].sources.items()))
    return runs


def test_each_phase_of_pc_matches_the_hand_calculation(stand_in_runs):
    shares = stand_in_runs[chain.SHORT_CHAIN].phases["vpc0"]
    for phase, value, want in zip(chain.PHASES, shares, PC_PHASES):
        print(f"{phase}: {value * 1e15:.4f} fJ against {want * 1e15:.4f} fJ")
        assert value == pytest.approx(want, rel=1e-2, abs=1e-18)


def test_recovered_energy_keeps_its_sign(stand_in_runs):
    recover = stand_in_runs[chain.SHORT_CHAIN].phases["vpc0"][2]
    print(f"recover: {recover * 1e15:.4f} fJ")
    assert recover < 0


def test_chain_difference_is_one_stage(stand_in_runs):
    # every stage's PC draws 5/3 V^2 T/R a cycle, and only the first stage's rails are sources
    stage = 5 / 3 * VDD ** 2 * RAMP / R_STAND_IN
    short, long = stand_in_runs[chain.SHORT_CHAIN], stand_in_runs[chain.LONG_CHAIN]
    rails = short.sources["vin_t"] + short.sources["vin_c"]
    print(f"per stage {stage * 1e15:.4f} fJ, rails {rails * 1e15:.4f} fJ")
    assert chain.per_gate(short, long) == pytest.approx(stage, rel=1e-2)
    assert short.energy == pytest.approx(2 * stage + rails, rel=1e-2)
    assert long.energy == pytest.approx(4 * stage + rails, rel=1e-2)
    assert long.sources["vin_t"] == pytest.approx(short.sources["vin_t"], rel=1e-3)


def test_uncertainty_is_the_gap_of_the_halves_in_either_order():
    def pair(first, second):
        short = chain.ChainRun(RAMP, 2, "random", 3e-15, {}, 0.0, halves=(3e-15, 3e-15))
        long = chain.ChainRun(RAMP, 4, "random", 5e-15, {}, 0.0, halves=(first, second))
        return short, long

    assert chain.uncertainty(*pair(5.4e-15, 4.6e-15)) == pytest.approx(0.4e-15)
    assert chain.uncertainty(*pair(4.6e-15, 5.4e-15)) == pytest.approx(0.4e-15)
    short, long = pair(5e-15, 5e-15)
    long.halves = ()
    with pytest.raises(ChainError, match="halves"):
        chain.uncertainty(short, long)
    with pytest.raises(ChainError, match="loss of each device"):
        chain.loss_split(short, long)


def test_difference_needs_two_lengths(stand_in_runs):
    with pytest.raises(ChainError, match="both chains"):
        chain.per_gate(stand_in_runs[2], stand_in_runs[2])


def test_residual_of_each_output(stand_in_runs):
    residual_y, residual_y_n = stand_in_runs[chain.SHORT_CHAIN].residuals
    print(f"rest levels {residual_y}, {residual_y_n}")
    assert residual_y == pytest.approx(0.2, abs=0.01) and residual_y_n == pytest.approx(0.3, abs=0.01)


def test_a_series_of_chains_equals_a_run_of_each(tmp_path):
    netlist = written(tmp_path, stand_in(resistance=f"{R_STAND_IN:g}", capacitance=f"{C_STAND_IN:g}"))
    ramps = [RAMP, 10 * RAMP, 3 * RAMP]
    together = chain.simulate_chains(BUFFER, netlist, "", VDD, ramps, chain.SHORT_CHAIN, "random", tmp_path / "series",
                                     INIT)
    for index, ramp in enumerate(ramps):
        alone = chain.simulate_chain(BUFFER, netlist, "", VDD, ramp, chain.SHORT_CHAIN, "random",
                                     tmp_path / f"alone{index}", INIT, chain.is_split("random", ramp, chain.SHORT_CHAIN))
        print(f"T = {ramp:g} s: {alone.energy:.6e} J alone, {together[index].energy:.6e} J in the series")
        for field in ("ramp", "stages", "pattern", "energy", "sources", "charge", "phases", "residuals", "recovered"):
            assert getattr(together[index], field) == getattr(alone, field), field
    assert together[1].phases and not together[2].phases


def test_a_wrong_evaluation_in_a_series_names_its_ramp(tmp_path):
    netlist = written(tmp_path, stand_in(swapped=True))
    with pytest.raises(ChainError, match=f"T = {RAMP:.4g} s: stage 0 evaluates wrongly"):
        chain.simulate_chains(BUFFER, netlist, "", VDD, [RAMP, 2 * RAMP], 2, "random", tmp_path / "run", INIT)


def test_a_wrong_evaluation_fails(tmp_path):
    netlist = written(tmp_path, stand_in(swapped=True))
    with pytest.raises(ChainError, match="evaluates wrongly in cycle") as caught:
        chain.simulate_chain(BUFFER, netlist, "", VDD, RAMP, 2, "random", tmp_path / "run", INIT)
    print("refused:", caught.value)


def test_static_energy_of_a_resistor_on_pc(tmp_path):
    # the stand-in's PC sees 1 MOhm to VSS: V^2/R at VDD in the hold, a mean of V^2/3R over each ramp and
    # nothing in the wait, so 5/3 V^2 T/R a cycle
    netlist = written(tmp_path, stand_in(resistance=f"{R_STAND_IN:g}", capacitance=f"{C_STAND_IN:g}"))
    static = chain.simulate_leakage(BUFFER, netlist, "", VDD, tmp_path / "run", INIT)
    counts = {(False,): 3, (True,): 1}
    found = chain.leakage_energy(static, counts, RAMP)
    want = 5 / 3 * VDD ** 2 * RAMP / R_STAND_IN
    print(f"{found * 1e15:.5f} fJ against {want * 1e15:.5f} fJ")
    assert found == pytest.approx(want, rel=1e-3)
    assert static[(True,)][1][0] == pytest.approx(VDD ** 2 / R_STAND_IN, rel=1e-3)
    with pytest.raises(ChainError, match="no static power of the word"):
        chain.leakage_energy(static, {(False, True): 1}, RAMP)
    with pytest.raises(ChainError, match="levels in each of 4 phases"):
        chain.leakage_energy({(False,): static[(False,)][:3]}, {(False,): 1}, RAMP)


def test_static_currents_of_swapped_outputs_fail(tmp_path):
    netlist = written(tmp_path, stand_in(swapped=True))
    with pytest.raises(ChainError, match="outputs rest at") as caught:
        chain.simulate_leakage(BUFFER, netlist, "", VDD, tmp_path / "run", INIT)
    print("refused:", caught.value)


@pytest.mark.parametrize("text, says", [
    (None, "cannot read"),
    ("", "empty"),
    (".subckt pfal_buf A A_N Y PC VSS\n.ends\n", "ports"),
    ("* no subcircuit\n", "no .subckt pfal_buf"),
])
def test_an_unreadable_netlist_fails(tmp_path, text, says):
    netlist = tmp_path / "missing.spice" if text is None else written(tmp_path, text)
    with pytest.raises(SpiceError, match=says) as caught:
        chain.simulate_chain(BUFFER, netlist, "", VDD, RAMP, 2, "random", tmp_path / "run", INIT)
    print("refused:", caught.value)


def test_a_missing_measurement_fails(tmp_path):
    netlist = written(tmp_path, stand_in())
    plan = chain.timing(RAMP, 2)
    data = chain.make_data(BUFFER, "random", 2, plan.cycles)
    deck = chain.chain_deck(BUFFER, BUFFER.pins, "", str(netlist), VDD, plan, data)
    text = "\n".join(line for line in deck.text.splitlines() if "e_vpc1 " not in line) + "\n"
    with pytest.raises(SpiceError, match="printed no e_vpc1"):
        run(tmp_path / "run", text, deck.names, INIT)


# the fit and its range

def synthetic(a, b, c, first=0.5):
    return [(ramp * 1e-9, a / (ramp * 1e-9) + b + c * ramp * 1e-9) for ramp in chain.sweep(first)]


def test_fit_recovers_known_terms():
    points = synthetic(0.6e-24, 0.18e-15, 3e-11)
    curve = fit(points)
    print(curve)
    assert curve.a == pytest.approx(0.6e-24, rel=1e-6)
    assert curve.b == pytest.approx(0.18e-15, rel=1e-6)
    assert curve.c == pytest.approx(3e-11, rel=1e-6)


def test_range_and_slope_of_a_pure_inverse():
    points = synthetic(1e-24, 0.0, 0.0)
    found = adiabatic_range(points, Fit(1e-24, 0.0, 0.0), 0.5e-9)
    print(found)
    assert found.slope == pytest.approx(-1.0) and found.decades == pytest.approx(math.log10(2000))


def test_range_is_fixed_by_the_fit_before_the_slope():
    # a floor that a/T passes at 3 ns keeps the range to 0.5, 1 and 2.15 ns
    curve = Fit(0.6e-24, 0.2e-15, 0.0)
    points = synthetic(curve.a, curve.b, curve.c)
    found = adiabatic_range(points, curve, 0.5e-9)
    print(found)
    assert [round(ramp * 1e9, 2) for ramp in found.ramps] == [0.5, 1.0, 2.15]
    want = math.log(points[2][1] / points[0][1]) / math.log(points[2][0] / points[0][0])
    assert found.slope == pytest.approx(want)


def test_empty_range_and_range_of_one_point():
    points = synthetic(0.6e-24, 2e-15, 0.0)
    empty = adiabatic_range(points, Fit(0.6e-24, 2e-15, 0.0), 0.5e-9)
    one = adiabatic_range(points, Fit(0.6e-24, 1.0e-15, 0.0), 0.5e-9)
    print(empty, one)
    assert empty.ramps == [] and empty.slope is None and empty.decades == 0
    assert len(one.ramps) == 1 and one.slope is None and one.decades == 0
    assert not report.slope_meets(empty.slope)


def test_range_starts_at_the_first_ramp():
    points = synthetic(1e-24, 0.0, 0.0)
    found = adiabatic_range(points, Fit(1e-24, 0.0, 0.0), 1e-9)
    assert found.ramps[0] == pytest.approx(1e-9)


@pytest.mark.parametrize("slope, meets", [(-1.21, False), (-1.19, True), (-0.81, True), (-0.79, False)])
def test_slope_just_past_each_limit(slope, meets):
    # two measured ends whose ratio sets the slope exactly
    points = [(1e-9, 1e-15), (10e-9, 1e-15 * 10 ** slope)]
    found = adiabatic_range(points, Fit(1e-24, 0.0, 0.0), 1e-9)
    print(f"slope {found.slope:.4f}: meets {report.slope_meets(found.slope)}")
    assert found.slope == pytest.approx(slope)
    assert report.slope_meets(found.slope) == meets


def test_fit_refuses_too_few_or_bad_points():
    with pytest.raises(ChainError, match="three ramps"):
        fit([(1e-9, 1e-15), (2e-9, 1e-15)])
    with pytest.raises(ChainError, match="positive"):
        fit([(1e-9, 1e-15), (2e-9, -1e-15), (3e-9, 1e-15)])


# the kit's gate

KIT_STAND_IN = """.subckt sg13g2_buf_1 X A VDD VSS
BX X VSS V = V(VDD) * (V(A) > V(VDD) / 2 ? {high} : {low})
RLEAK VDD VSS 1meg
.ends
"""


def test_kit_gate_draws_its_own_vdd(tmp_path):
    # a 1 MOhm leak on VDD draws V^2 4T/R per word, and the buffer's output costs nothing
    netlist = written(tmp_path, KIT_STAND_IN.format(high=1, low=0), "kit.spice")
    words = [(bool(index % 3),) for index in range(6)]
    found = chain.simulate_kit("sg13g2_buf_1", netlist, netlist, "", VDD, RAMP, words, tmp_path / "run", INIT)
    want = VDD ** 2 * 4 * RAMP / 1e6
    print(f"{[energy * 1e15 for energy in found.energies]} fJ against {want * 1e15:.4f} fJ")
    assert len(found.energies) == 5 and found.energies == pytest.approx([want] * 5, rel=1e-3)


def test_a_series_of_kit_runs_equals_a_run_of_each(tmp_path):
    netlist = written(tmp_path, KIT_STAND_IN.format(high=1, low=0), "kit.spice")
    ramps = [RAMP, 5 * RAMP, 2 * RAMP]
    words = [[(bool((index + shift) % 3),) for index in range(6)] for shift in range(3)]
    together = chain.simulate_kits("sg13g2_buf_1", netlist, netlist, "", VDD, ramps, words, tmp_path / "series", INIT)
    alone = [chain.simulate_kit("sg13g2_buf_1", netlist, netlist, "", VDD, ramp, own, tmp_path / f"alone{index}", INIT)
             for index, (ramp, own) in enumerate(zip(ramps, words))]
    print(together, alone)
    assert together == alone
    assert together[1].energies[0] == pytest.approx(VDD ** 2 * 4 * 5 * RAMP / 1e6, rel=1e-3)


# the kit gate on every pair of words

@pytest.mark.parametrize("width", [1, 2, 3])
def test_de_bruijn_gives_every_ordered_pair_once(width):
    words = chain.de_bruijn(width)
    pairs = chain.word_pairs(words)
    print(width, len(words), words[:6])
    assert len(pairs) == 4 ** width and len(set(pairs)) == 4 ** width
    assert all(len(word) == width for word in words) and words[0] == words[-1]
    with pytest.raises(ChainError):
        chain.de_bruijn(0)


# a buffer whose VDD pays C V^2 for each rise of its output and V^2 4T/R of leak in every word
KIT_RISE = """.subckt sg13g2_buf_1 X A VDD VSS
BX X VSS V = max(0, min(V(VDD), V(A)))
BQ VDD VSS I = {capacitance} * max(0, ddt(V(X)))
RLEAK VDD VSS 1meg
.ends
"""


def test_kit_energy_of_each_pair_of_words(tmp_path):
    capacitance = 5e-15
    netlist = written(tmp_path, KIT_RISE.format(capacitance=f"{capacitance:g}"), "kit.spice")
    words = chain.de_bruijn(1)
    found = chain.simulate_kit("sg13g2_buf_1", netlist, netlist, "", VDD, RAMP, words, tmp_path / "run", INIT)
    leak, rise = VDD ** 2 * 4 * RAMP / 1e6, capacitance * VDD ** 2
    pairs = found.pairs()
    print({pair: energy * 1e15 for pair, energy in pairs.items()})

    # only the pair from 0 to 1 pays for the rise
    for (before, now), energy in pairs.items():
        want = leak + (rise if (before, now) == ((False,), (True,)) else 0.0)
        assert energy == pytest.approx(want, rel=2e-2), (before, now)
    assert found.uniform() == pytest.approx(leak + rise / 4, rel=2e-2)

    # a stream that rises twice in six pairs, its pairs counted from the stream
    stream = [(False,), (True,), (True,), (False,), (True,), (False,), (False,)]
    counts = {}
    for pair in chain.word_pairs(stream):
        counts[pair] = counts.get(pair, 0) + 1
    assert found.weighted(counts) == pytest.approx(leak + 2 * rise / 6, rel=2e-2)


def test_a_missing_word_energy_of_the_kit_fails(tmp_path):
    netlist = written(tmp_path, KIT_STAND_IN.format(high=1, low=0), "kit.spice")
    plan = chain.kit_plan("sg13g2_buf_1", netlist, netlist, "", VDD, tmp_path / "plan")
    deck = plan.deck(RAMP, chain.de_bruijn(1))
    text = "\n".join(line for line in deck.text.splitlines() if "e_w3 " not in line) + "\n"
    with pytest.raises(SpiceError, match="printed no e_w3"):
        run(tmp_path / "run", text, deck.names, INIT)


def test_kit_figures_refuse_missing_or_repeated_pairs():
    run = chain.KitRun(1e-9, ((False,), (True,), (False,)), (1e-15, 2e-15))
    assert run.weighted({((False,), (True,)): 3, ((True,), (False,)): 1}) == pytest.approx(1.25e-15)
    with pytest.raises(ChainError, match="2 of the 4 pairs"):
        run.uniform()
    with pytest.raises(ChainError, match="no pair"):
        run.weighted({((True,), (True,)): 1})
    with pytest.raises(ChainError, match="no pairs of words"):
        run.weighted({})
    with pytest.raises(ChainError, match="twice"):
        chain.KitRun(1e-9, ((False,), (True,), (False,), (True,)), (1e-15, 2e-15, 3e-15)).pairs()


def test_kit_buffer_energy_per_toggle_times_its_toggles(tmp_path):
    # the hand calculation of the kit figure: sg13g2_buf_1 of the kit's CDL, its energy per output toggle from
    # an alternating run, times the toggles of the de Bruijn words, against the de Bruijn run's total
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    cdl = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "cdl"
           / "sg13g2_stdcell.cdl").read_text()
    body = re.search(r"^\.SUBCKT sg13g2_buf_1 .*?^\.ENDS", cdl, re.MULTILINE | re.DOTALL | re.IGNORECASE)[0]
    netlist = written(tmp_path, body + "\n", "sg13g2_buf_1.cdl")
    header = spice.corner_header("tt", 25)
    words = chain.de_bruijn(1)
    alternating = [(bool(index % 2),) for index in range(9)]
    debruijn, toggled = chain.simulate_kits("sg13g2_buf_1", netlist, netlist, header, VDD, [RAMP, RAMP],
                                            [words, alternating], tmp_path / "run", spice.kit_init())
    function, inputs = chain.KIT_FUNCTIONS["sg13g2_buf_1"], ["A"]
    per_toggle = sum(toggled.energies) / toggled.toggles(function, inputs)
    total = sum(debruijn.energies)
    print(f"{per_toggle * 1e15:.4f} fJ a toggle, {debruijn.toggles(function, inputs)} toggles, "
          f"{total * 1e15:.4f} fJ in all")
    assert debruijn.toggles(function, inputs) == 2 and toggled.toggles(function, inputs) == 8
    assert total == pytest.approx(per_toggle * 2, rel=0.02)


def test_kit_gate_with_a_wrong_output_fails(tmp_path):
    # an and2 that computes A | B, behind a right buffer
    driver = written(tmp_path, KIT_STAND_IN.format(high=1, low=0), "driver.spice")
    netlist = written(tmp_path, ".subckt sg13g2_and2_1 X A B VDD VSS\n"
                                "BX X VSS V = V(VDD) * (V(A) + V(B) > V(VDD) / 2 ? 1 : 0)\n.ends\n", "and2.spice")
    words = [(False, False), (True, False), (True, True), (False, True)]
    with pytest.raises(ChainError, match="word 1") as caught:
        chain.simulate_kit("sg13g2_and2_1", netlist, driver, "", VDD, RAMP, words, tmp_path / "run", INIT)
    print("refused:", caught.value)


def test_kit_pins_are_told_apart():
    order, inputs, out = chain.kit_pins("sg13g2_xor2_1", ".subckt sg13g2_xor2_1 B A VDD X VSS\n.ends\n")
    assert inputs == ["B", "A"] and out == "X" and order[3] == "X"
    with pytest.raises(ChainError, match="cannot tell"):
        chain.kit_pins("sg13g2_xor2_1", ".subckt sg13g2_xor2_1 A B VDD VSS\n.ends\n")


@pytest.mark.parametrize("cell", sorted(chain.KIT_PEERS))
def test_kit_peer_computes_the_cell_function(cell):
    # the kit gate takes the PFAL cell's input pairs in order on its inputs in port order
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    peer = chain.KIT_PEERS[cell]
    if peer in chain.COMPOSITES:
        text = (chain.COMPOSITE_FOLDER / f"{peer}.spice").read_text()
    else:
        text = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "cdl"
                / "sg13g2_stdcell.cdl").read_text()
    _, inputs, _ = chain.kit_pins(peer, text)
    spec = load_spec(ROOT / "cells" / f"{cell}.toml", load_rules())
    print(cell, "beside", peer, "inputs", inputs, "function", chain.KIT_FUNCTIONS[peer])
    assert len(inputs) == len(spec.inputs)
    for bits in itertools.product((False, True), repeat=len(inputs)):
        want = fourphase.output_of(spec, bits)
        assert chain.evaluate(chain.KIT_FUNCTIONS[peer], {pin.upper(): bit for pin, bit in zip(inputs, bits)}) == want


def test_bench_needs_a_known_cell(capsys):
    assert BENCH.main(["pfal_nokit"]) == 2
    assert "usage" in capsys.readouterr().err


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("CORNER", "PROCESS", "VDD", "TEMP", "DIR", "HEADER", "NETLIST"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert BENCH.main(["pfal_buf"]) == 1
    assert "not set" in capsys.readouterr().err


# the loss split and the static energy of the schematic buffer on the kit's models

def schematic_chains(tmp_path, corner, ramps):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    conditions = spice.read_corners(ROOT / "signoff" / "glideramp.limits.toml")[corner]
    header = spice.corner_header(conditions.process, conditions.temp)
    netlist = ROOT / "cells" / "pfal_buf.cdl"
    runs = {stages: chain.simulate_chains(BUFFER, netlist, header, conditions.vdd, ramps, stages, "random",
                                          tmp_path / f"chain{stages}", spice.kit_init())
            for stages in (chain.SHORT_CHAIN, chain.LONG_CHAIN)}
    return conditions, header, netlist, runs


def test_channel_losses_add_up_to_the_sources(tmp_path):
    _, _, netlist, runs = schematic_chains(tmp_path, "tt", [10e-9])
    short, long = runs[chain.SHORT_CHAIN][0], runs[chain.LONG_CHAIN][0]
    kinds = sorted(device.kind for device in chain.cell_devices(BUFFER, netlist.read_text()))
    assert kinds == ["evaluate", "evaluate", "latch_n", "latch_n", "latch_p", "latch_p"]
    split = chain.loss_split(short, long)
    gate = chain.per_gate(short, long)
    total = sum(split.values())
    print({f"{kind} {chain.PHASES[phase]}": round(value * 1e15, 4) for (kind, phase), value in split.items()},
          f"all {total * 1e15:.4f} fJ against {gate * 1e15:.4f} fJ")
    assert total == pytest.approx(gate, rel=0.05)

    # no current flows through a gate while its PC holds, so a phase taken from the wrong stage would show here
    hold = sum(value for (_, phase), value in split.items() if phase == 1)
    assert 0 <= hold < 0.05 * total


def test_static_energy_against_the_rise_of_e_at_ss(tmp_path):
    # from 100 ns to 1 us the energy of a gate rises by its static energy, less the fall of a/T and of the
    # residual part of b, which the static figure does not hold
    conditions, header, netlist, runs = schematic_chains(tmp_path, "ss", [100e-9, 1e-6])
    low, high = (chain.per_gate(short, long) for short, long in zip(runs[chain.SHORT_CHAIN], runs[chain.LONG_CHAIN]))
    static = chain.simulate_leakage(BUFFER, netlist, header, conditions.vdd, tmp_path / "static", spice.kit_init())
    words = chain.single_words(chain.seen_words(BUFFER))
    rise = chain.leakage_energy(static, words, 1e-6) - chain.leakage_energy(static, words, 100e-9)
    print(f"E rises by {(high - low) * 1e15:.4f} fJ, the static energy by {rise * 1e15:.4f} fJ")
    assert high - low == pytest.approx(rise, rel=0.25)


@pytest.mark.parametrize("cell", sorted(chain.KIT_PEERS))
def test_devices_of_each_cell_are_told_apart(cell):
    # two latch pMOS and two latch nMOS, and every device of the networks (MF and MD in the CDL) evaluates
    spec = load_spec(ROOT / "cells" / f"{cell}.toml", RULES)
    text = (ROOT / "cells" / f"{cell}.cdl").read_text()
    kinds = [device.kind for device in chain.cell_devices(spec, text)]
    networks = sum(1 for line in text.splitlines() if line.startswith(("MF", "MD")))
    print(cell, {kind: kinds.count(kind) for kind in chain.DEVICE_KINDS}, networks)
    assert kinds.count("latch_p") == 2 and kinds.count("latch_n") == 2
    assert kinds.count("evaluate") == networks > 0
    with pytest.raises(ChainError, match="neither an input nor an output"):
        chain.cell_devices(spec, text.replace("MN1 Y Y_N VSS", "MN1 Y net9 VSS"))
