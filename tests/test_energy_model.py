"""Tests of the energy model and its ideal-RC bench"""

import importlib.util
import math

import pytest

from glideramp.sim import spice
from glideramp.library import ROOT
from glideramp.model import energy, ideal_rc
from glideramp.model.energy import ModelError, Phases

R_GATE = 10e3
C = 1e-15
VDD = 1.0
R = 11e3
RC = R * C
CV2 = C * VDD ** 2

BENCH_SPEC = importlib.util.spec_from_file_location("energy_model_bench", ROOT / "benches" / "energy_model.py")
BENCH = importlib.util.module_from_spec(BENCH_SPEC)
BENCH_SPEC.loader.exec_module(BENCH)


def close(value, want, tolerance):
    print(f"  {value:.6e} against {want:.6e}")
    return abs(value - want) <= tolerance * abs(want)


# limits of each phase

def test_evaluation_at_a_long_ramp_is_rc_over_t():
    ramp = 1e4 * RC
    assert close(energy.e_ev(R, C, VDD, ramp), RC / ramp * CV2, 1e-3)


def test_evaluation_at_a_short_ramp():
    # over its own phase the evaluation dissipates T/3RC C VDD^2; a long hold after it adds the rest of 1/2 C VDD^2
    ramp = 1e-3 * RC
    dissipated = energy.e_ev(R, C, VDD, ramp)
    assert close(dissipated, ramp / (3 * RC) * CV2, 1e-2)
    settled = dissipated + energy.e_h(R, C, VDD, energy.v_evf(R, C, VDD, ramp), 30 * RC)
    assert close(settled, 0.5 * CV2, 1e-2)


def test_hold_recovery_and_wait_at_a_long_ramp():
    ramp = 1e4 * RC
    run = energy.cycle(R, C, VDD, Phases.equal(ramp))
    print("hold")
    assert close(run.e_h, 0.5 * (RC / ramp) ** 2 * CV2, 1e-3)
    print("recovery")
    assert close(run.e_rec, RC / ramp * CV2, 1e-3)
    print("wait")
    assert close(run.e_w, 0.5 * (RC / ramp) ** 2 * CV2, 1e-3)
    print("total")
    assert close(run.e_tot, energy.e_alpcn(R_GATE, C, VDD, ramp, R - R_GATE), 1e-3)


def test_recovery_of_a_step():
    # a fall far shorter than RC leaves the charge on C for the wait to dump through R
    ramp = 1e-4 * RC
    start = energy.v_hf(R, C, VDD, energy.v_evf(R, C, VDD, 1e4 * RC), 1e4 * RC)
    recovered = energy.e_rec(R, C, VDD, start, ramp)
    end = energy.v_recf(R, C, VDD, start, ramp)
    dumped = energy.e_w(R, C, end, 30 * RC)
    assert recovered < 1e-3 * CV2
    assert close(recovered + dumped, 0.5 * CV2, 1e-2)


def test_phase_voltages_join():
    phases = Phases(3 * RC, 2 * RC, 5 * RC, 4 * RC)
    run = energy.cycle(R, C, VDD, phases)
    assert math.isclose(energy.v_evaluate(phases.evaluate, R, C, VDD, phases.evaluate), run.v_evf)
    assert math.isclose(energy.v_hold(phases.hold, R, C, VDD, run.v_evf, phases.hold), run.v_hf)
    assert math.isclose(energy.v_recover(phases.recover, R, C, VDD, run.v_hf, phases.recover), run.v_recf,
                        abs_tol=1e-15)
    assert math.isclose(energy.v_wait(0, R, C, run.v_recf, phases.wait), run.v_recf)
    assert math.isclose(run.v_wf, run.v_recf * math.exp(-phases.wait / RC))


def test_each_phase_takes_its_own_duration():
    # a longer hold finishes the charge that a short evaluation left
    short = energy.cycle(R, C, VDD, Phases(RC, RC, RC, RC))
    long_hold = energy.cycle(R, C, VDD, Phases(RC, 10 * RC, RC, RC))
    print(short, long_hold, sep="\n")
    assert long_hold.e_ev == short.e_ev
    assert long_hold.e_h > short.e_h and long_hold.v_hf > short.v_hf


# the printed equations against their own integrals

def test_printed_forms_differ_where_the_integral_does():
    # (8) has no printed error, so both cycles take E_EV from the integral of i^2 R over the ramp, whose
    # current is C V/T (1 - exp(-t/RC))
    ramp = 2 * RC
    run, printed = energy.cycle(R, C, VDD, Phases.equal(ramp)), energy.cycle_printed(R, C, VDD, Phases.equal(ramp))
    hand = R * C ** 2 * VDD ** 2 / ramp ** 2 * (ramp - 2 * RC * -math.expm1(-ramp / RC)
                                                + RC / 2 * -math.expm1(-2 * ramp / RC))
    print(run, printed, f"E_EV by hand {hand:.6e} J", sep="\n")
    assert run.e_ev == pytest.approx(hand, rel=1e-9) and printed.e_ev == pytest.approx(hand, rel=1e-9)
    assert printed.e_h > run.e_h and printed.e_rec > run.e_rec and printed.e_w > run.e_w


def test_closed_forms_match_the_symbolic_integrals():
    from studies.energy_model import derive

    # compare each phase with sympy's integral at one point where every term counts
    point = {"R": R, "C": C, "V": VDD, "T": 1.7 * RC, "T_H": 0.9 * RC, "T_R": 1.3 * RC, "T_W": 0.8 * RC}
    phases = Phases(point["T"], point["T_H"], point["T_R"], point["T_W"])
    run = energy.cycle(R, C, VDD, phases)
    for name, value in derive.cycle_energies(point).items():
        print(name)
        assert close(run.phase(name), value, 1e-9)


# the bound and the network

def test_total_stays_below_the_bound():
    # section IV: (18) lies below (5) for every network resistance up to R_CRIT at T = 100 R_GATE C
    ramp = 100 * R_GATE * C
    phases = Phases.equal(ramp)
    critical = energy.r_critical(0.5, R_GATE, C, VDD, phases)
    for step in range(41):
        r_pcn = critical * step / 40
        total, bound = energy.e_tot(R_GATE, C, VDD, phases, r_pcn), energy.e_alpcn(R_GATE, C, VDD, ramp, r_pcn)
        assert total < bound, f"R_PCN {r_pcn:g}: {total:g} J against {bound:g} J"
    for exponent in range(0, 17):
        ramp = RC * 10 ** (exponent / 4)
        assert energy.e_tot(R_GATE, C, VDD, Phases.equal(ramp), R - R_GATE) < energy.e_alpcn(R_GATE, C, VDD, ramp,
                                                                                               R - R_GATE)
    print(f"R_CRIT {critical:g} ohm")


def test_t_min_and_e_gate_at_one_point():
    # A_PCN 0.05, R_PCNM 1 kOhm, R_GATE 10 kOhm, T 1 ns: T_MIN = 1.1 / 1.05 ns; E = 2 (10 ps / 1 ns) 1 fJ = 20 aJ,
    # and E_GATE = (1 / 1.047619) 1.1 E = 21 aJ
    slowest = energy.t_min(0.05, 1e3, R_GATE, 1e-9)
    assert close(slowest, 1.047619e-9, 1e-6)
    assert close(energy.e_adiabatic(R_GATE, C, VDD, 1e-9), 20e-18, 1e-12)
    assert close(energy.e_gate(R_GATE, C, VDD, 1e-9, 1e3, slowest), 21e-18, 1e-6)

    # a network inside the bound runs at T and costs its share
    assert energy.t_min(0.05, 400, R_GATE, 1e-9) < 1e-9
    assert close(energy.e_gate(R_GATE, C, VDD, 1e-9, 400, energy.t_min(0.05, 400, R_GATE, 1e-9)), 20.8e-18, 1e-9)
    assert energy.r_pcnt(0.05, R_GATE) == pytest.approx(500)


def test_section_four_bounds():
    phases = Phases.equal(100 * R_GATE * C)
    r_5 = energy.r_energy_rise(0.05, R_GATE, C, VDD, phases)
    r_999 = energy.r_hold_level(0.999, R_GATE, C, VDD, phases)
    critical = energy.r_critical(0.5, R_GATE, C, VDD, phases)
    print(f"R_5 {r_5:g}, R_999 {r_999:g}, R_CRIT {critical:g} ohm")
    assert close(energy.e_tot(R_GATE, C, VDD, phases, r_5), 1.05 * energy.e_adiabatic(R_GATE, C, VDD, 1e-9), 1e-6)
    assert close(energy.cycle(R_GATE + r_999, C, VDD, phases).v_hf, 0.999 * VDD, 1e-9)
    assert close(energy.e_tot(R_GATE, C, VDD, phases, critical), 0.5 * CV2, 1e-6)
    assert 0.05 * R_GATE < r_5 < r_999 < critical
    with pytest.raises(ModelError, match="no root"):
        energy.r_critical(1.0, R_GATE, C, VDD, phases)


@pytest.mark.parametrize("call, says", [
    (lambda: energy.e_ev(0, C, VDD, 1e-9), "R must be a positive"),
    (lambda: energy.e_ev(-R, C, VDD, 1e-9), "R must be a positive"),
    (lambda: energy.e_ev(R, 0, VDD, 1e-9), "C must be a positive"),
    (lambda: energy.e_ev(R, C, -1, 1e-9), "VDD must be a positive"),
    (lambda: energy.e_ev(R, C, VDD, 0), "T_EV must be a positive"),
    (lambda: energy.e_h(R, C, VDD, 0.5, -1e-9), "T_H must be a positive"),
    (lambda: energy.e_rec(R, C, VDD, 0.5, math.nan), "T_REC must be a positive"),
    (lambda: energy.e_w(R, C, 0.1, math.inf), "T_W must be a positive"),
    (lambda: Phases(1e-9, 1e-9, 0, 1e-9), "T_recover must be a positive"),
    (lambda: energy.e_tot(R_GATE, C, VDD, Phases.equal(1e-9), -1), "R_PCN must be zero"),
    (lambda: energy.r_pcnt(-0.01, R_GATE), "A_PCN must lie between 0 and 1"),
    (lambda: energy.r_pcnt(1.01, R_GATE), "A_PCN must lie between 0 and 1"),
    (lambda: energy.t_min(1.5, 1e3, R_GATE, 1e-9), "A_PCN must lie between 0 and 1"),
    (lambda: energy.e_h(R, C, VDD, 1.5, 1e-9), "V_EVF must lie between 0 and VDD"),
    (lambda: energy.e_ev(R, C, VDD, 1e-310), "not finite"),
    (lambda: energy.v_evaluate(2e-9, R, C, VDD, 1e-9), "outside the evaluation"),
])
def test_bad_arguments_are_refused(call, says):
    with pytest.raises(ModelError, match=says) as caught:
        call()
    print("refused:", caught.value)


# the ideal-RC bench

def test_ramps_span_four_decades_evenly():
    sweep = ideal_rc.ramps(RC)
    print([f"{ramp / RC:.4g}" for ramp in sweep])
    assert len(sweep) >= 13
    assert sweep[0] == pytest.approx(RC, rel=1e-3) and sweep[-1] == pytest.approx(1e4 * RC, rel=1e-3)
    steps = [math.log10(later / earlier) for earlier, later in zip(sweep, sweep[1:])]
    assert max(steps) - min(steps) < 1e-3


@pytest.mark.parametrize("error, missed", [(1.01, True), (0.99, False)])
def test_limit_of_the_spec_rows(error, missed):
    found = ideal_rc.over_limit([(1e-9, 0.5), (2e-9, error)])
    print(f"{error} % -> ramps over the limit {found}")
    assert (found == [2e-9]) == missed


@pytest.mark.parametrize("errors", [[(1e-9, 0.2), (2e-9, 0.7)], [(2e-9, 0.7), (1e-9, 0.2)]])
def test_worst_error_in_either_order(errors):
    assert ideal_rc.worst(errors) == (2e-9, 0.7)


def test_worst_error_refuses_nothing_and_nan():
    with pytest.raises(spice.SpiceError, match="no error"):
        ideal_rc.worst([])
    with pytest.raises(spice.SpiceError, match="not finite"):
        ideal_rc.worst([(1e-9, 0.2), (2e-9, math.nan)])


def test_error_is_relative_to_the_measure():
    assert ideal_rc.error_pct(1.01e-18, 1e-18) == pytest.approx(1.0)
    assert ideal_rc.error_pct(0.99e-18, 1e-18) == pytest.approx(1.0)
    with pytest.raises(spice.SpiceError):
        ideal_rc.error_pct(1e-18, 0)


def test_fit_reads_r_back():
    # E = 2 R C^2 VDD^2 / T at long ramps: a = 2 * 11 kOhm * 1 fF^2 * 1 V^2 = 2.2e-26 J s
    pairs = [(ramp, energy.e_tot(R_GATE, C, VDD, Phases.equal(ramp), R - R_GATE))
             for ramp in ideal_rc.ramps(RC) if ramp >= 100 * RC]
    a, b = ideal_rc.inverse_fit(pairs)
    print(f"a {a:.5e} J s, b {b:.3e} J")
    assert close(a, 2.2e-26, 1e-2)
    assert close(ideal_rc.slope(pairs[0], pairs[-1]), -1, 1e-2)
    with pytest.raises(spice.SpiceError):
        ideal_rc.inverse_fit(pairs[:1])


def run_text(tmp_path, text):
    return spice.run(tmp_path, text, ideal_rc.names(), init=ideal_rc.INIT)


def test_deck_runs_at_one_ramp(tmp_path):
    found = ideal_rc.simulate(tmp_path, R, C, VDD, 10 * RC)
    model = energy.cycle(R, C, VDD, Phases.equal(10 * RC))
    for phase in energy.PHASES:
        error = ideal_rc.error_pct(model.phase(phase), found.dissipated[phase])
        print(f"{phase}: {error:.4f} %")
        assert error < 0.1


def test_a_missing_measurement_fails(tmp_path):
    text = ideal_rc.deck(R, C, VDD, 10 * RC)
    text = "\n".join(line for line in text.splitlines() if "r_wait" not in line) + "\n"
    with pytest.raises(spice.SpiceError, match="printed no r_wait"):
        run_text(tmp_path, text)


@pytest.mark.parametrize("value, says", [("abc", "not a number"), ("inf", "not finite"), ("nan", "not finite")])
def test_a_garbled_or_infinite_measurement_fails(tmp_path, value, says):
    text = ideal_rc.deck(R, C, VDD, 10 * RC).replace("echo done = 1", f"echo done = {value}")
    with pytest.raises(spice.SpiceError, match=says):
        run_text(tmp_path, text)


def test_a_rejected_deck_fails(tmp_path):
    text = ideal_rc.deck(R, C, VDD, 10 * RC).replace("cout out 0", "cout out")
    with pytest.raises(spice.SpiceError):
        run_text(tmp_path, text)


def test_no_dissipation_fails():
    found = {name: 1e-18 for name in ideal_rc.names()}
    found["r_hold"] = 0.0
    with pytest.raises(spice.SpiceError, match="dissipated in hold"):
        ideal_rc.point(found, C, 1e-9)


def test_bench_error_is_far_below_the_limit_at_the_longest_ramp(tmp_path):
    # twice the steps and a hundredth of the tolerance move no phase by more than 0.05 %
    ramp = ideal_rc.ramps(RC)[-1]
    normal = ideal_rc.simulate(tmp_path / "normal", R, C, VDD, ramp)
    finer = ideal_rc.simulate(tmp_path / "finer", R, C, VDD, ramp, 2 * ideal_rc.STEPS_PER_RC, ideal_rc.RELTOL / 100)
    for phase in energy.PHASES:
        change = ideal_rc.error_pct(normal.dissipated[phase], finer.dissipated[phase])
        print(f"{phase}: {normal.dissipated[phase]:.6e} J against {finer.dissipated[phase]:.6e} J, {change:.4f} %")
        assert change < 0.05
    assert close(normal.dissipated["evaluate"], 1e-4 * CV2, 1e-2)


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert BENCH.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_bench_holds_every_phase_to_its_row(tmp_path, monkeypatch, capsys):
    # stands in for the spec rows model_*_error, which signoff does not run on a bench without a cell
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert BENCH.main() == 0
    printed = capsys.readouterr().out
    rows = ["ev_error_pct", "h_error_pct", "rec_error_pct", "w_error_pct"]
    found = spice.values(printed, rows + ["r_fit_ohm", "ramps"])
    print(printed)
    for row in rows:
        assert found[row] <= ideal_rc.LIMIT_PCT, f"{row} = {found[row]}"
    assert found["ramps"] >= 13
    assert close(found["r_fit_ohm"], R, 1e-2)
