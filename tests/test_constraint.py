"""Setup and hold tests"""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from glideramp.sim import constraint, spice
from glideramp.sim.characterise import Simulator
from glideramp.sim.spice import cores
from glideramp.sim.constraint import ConstraintError, judge, measure, outcomes, search, slowest, timing, trial
from glideramp.rules import load_rules
from glideramp.spec import load_spec
from glideramp.sim.spice import read_corners

ROOT = Path(__file__).resolve().parent.parent
RULES = load_rules()
BUFFER = load_spec(ROOT / "cells" / "pfal_buf.toml", RULES)
AND = load_spec(ROOT / "cells" / "pfal_and2.toml", RULES)
XOR = load_spec(ROOT / "cells" / "pfal_xor2.toml", RULES)
CORNER = read_corners(ROOT / "signoff" / "glideramp.limits.toml")["tt"]
VDD = CORNER.vdd
TRANSITION = 0.48
RAMP, EDGE, END = timing(TRANSITION)
STEP = 2 * RAMP / 2 ** constraint.BISECTION_STEPS


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6f}n {level:.6f}" for time, level in points) + ")"


def stand_in(waves):
    # play each output's waveform from a source, whatever the inputs do
    return (f".SUBCKT pfal_buf A A_N Y Y_N PC VSS\nVY Y VSS {pwl(waves['Y'])}\n"
            f"VYN Y_N VSS {pwl(waves['Y_N'])}\n.ENDS\n")


def rises(top=1.0):
    return [(0, 0), (EDGE - RAMP / 2, 0), (EDGE + RAMP / 2, top * VDD), (END + 1, top * VDD)]


def bump(peak, late):
    # an early bump comes and goes on PC's ramp; a late one stays, as a latch fighting new data does
    if late:
        return [(0, 0), (EDGE + RAMP, 0), (EDGE + RAMP + 0.1, peak * VDD), (END + 1, peak * VDD)]
    return [(0, 0), (EDGE - RAMP / 2, 0), (EDGE, peak * VDD), (EDGE + RAMP / 2, 0), (END + 1, 0)]


# name the output that each kind and direction of A must raise on pfal_buf
WINNERS = {("setup", True): "Y", ("hold", True): "Y_N", ("setup", False): "Y_N", ("hold", False): "Y"}


@pytest.mark.parametrize("kind, rising", list(WINNERS))
@pytest.mark.parametrize("late", [False, True])
@pytest.mark.parametrize("peak, works", [(0.49, True), (0.51, False)])
def test_output_that_should_stand(tmp_path, kind, rising, late, peak, works):
    winner = WINNERS[(kind, rising)]
    loser = "Y_N" if winner == "Y" else "Y"
    sim = Simulator(BUFFER, CORNER, stand_in({winner: rises(), loser: bump(peak, late)}), tmp_path)
    verdict = trial(sim, kind, 0, rising, TRANSITION, (), 0.0)
    print(f"{kind} A {'rise' if rising else 'fall'}: {winner} rises, {loser} moves "
          f"{peak:.0%} {'late' if late else 'early'}: works {verdict}")
    assert verdict is works


@pytest.mark.parametrize("kind, rising", list(WINNERS))
@pytest.mark.parametrize("top, works", [(0.91, True), (0.89, False)])
def test_final_level_of_the_winner(tmp_path, kind, rising, top, works):
    winner = WINNERS[(kind, rising)]
    loser = "Y_N" if winner == "Y" else "Y"
    sim = Simulator(BUFFER, CORNER, stand_in({winner: rises(top), loser: bump(0.0, False)}), tmp_path)
    verdict = trial(sim, kind, 0, rising, TRANSITION, (), 0.0)
    print(f"{kind} A {'rise' if rising else 'fall'}: {winner} ends at {top:.0%}: works {verdict}")
    assert verdict is works


@pytest.mark.parametrize("kind, rising", list(WINNERS))
def test_wrong_output_rises(tmp_path, kind, rising):
    winner = WINNERS[(kind, rising)]
    loser = "Y_N" if winner == "Y" else "Y"
    sim = Simulator(BUFFER, CORNER, stand_in({loser: rises(), winner: bump(0.0, False)}), tmp_path)
    verdict = trial(sim, kind, 0, rising, TRANSITION, (), 0.0)
    print(f"{kind} A {'rise' if rising else 'fall'}: {loser} rises instead of {winner}: works {verdict}")
    assert verdict is False


@pytest.mark.parametrize("found, words", [
    ({"swing_y_n": 0.1}, "final_y"),
    ({"final_y": 1.2}, "swing_y_n"),
    ({"final_y": float("nan"), "swing_y_n": 0.1}, "final_y"),
    ({"final_y": 1.2, "swing_y_n": "0.1.2"}, "swing_y_n"),
    ({"final_y": None, "swing_y_n": 0.1}, "final_y"),
])
def test_missing_or_garbled_measurement(found, words):
    with pytest.raises(ConstraintError, match=words) as caught:
        judge(found, "Y", "Y_N", VDD)
    print(f"refused {found}: {caught.value}")


def level(line):
    numbers = re.findall(r"pwl\(([^)]*)\)", line)[0].replace("n", "").split()
    return [float(number) for number in numbers]


class Latch:
    """A cell that takes new data up to `takes` ns after PC's edge and keeps old data from `keeps` ns,
    and is disturbed between, each window chosen by the state of the other pairs."""

    def __init__(self, spec, windows, missing=None):
        self.spec, self.corner, self.windows, self.missing = spec, CORNER, windows, missing
        self.count = 0

    def run(self, sources, loads, stop_ns, step_ns, measures):
        self.count += 1
        levels = {line.split()[1]: line for line in sources}
        times = level(levels["PC"])
        edge = (times[2] + times[4]) / 2
        old, new, change = [], [], None
        for true, _ in self.spec.inputs:
            if "pwl" in levels[true]:
                points = level(levels[true])
                old.append(points[1] > VDD / 2)
                new.append(points[5] > VDD / 2)
                change = (points[2] + points[4]) / 2 - edge
            else:
                old.append(float(levels[true].split()[3]) > VDD / 2)
                new.append(old[-1])
        moving = next(index for index in range(len(old)) if old[index] != new[index])
        takes, keeps = self.windows[tuple(old[:moving] + old[moving + 1:])]
        y, y_n = (name.lower() for name in self.spec.outputs)
        if takes < change < keeps:
            found = {f"final_{y}": VDD / 2, f"final_{y_n}": VDD / 2, f"swing_{y}": 0.6 * VDD, f"swing_{y_n}": 0.6 * VDD}
        else:
            high = constraint.output_of(self.spec, tuple(new) if change <= takes else tuple(old))
            winner, loser = (y, y_n) if high else (y_n, y)
            found = {f"final_{winner}": VDD, f"swing_{winner}": VDD, f"final_{loser}": 0.0, f"swing_{loser}": 0.2 * VDD}
        found.pop(self.missing, None)
        return found


@pytest.mark.parametrize("takes, keeps", [(-0.0231, 0.0442), (0.0311, 0.0582), (-0.0735, -0.0437)])
@pytest.mark.parametrize("rising", [True, False])
def test_bisection_lands_on_the_boundary(takes, keeps, rising):
    for kind, boundary in (("setup", -takes), ("hold", keeps)):
        latch = Latch(BUFFER, {(): (takes, keeps)})
        value = measure(latch, kind, 0, rising, TRANSITION)
        short = max(0.3 * abs(value), 0.05 * RAMP)
        print(f"{kind}: boundary {boundary * 1e3:.2f} ps, found {value * 1e3:.2f} ps in {latch.count} runs, "
              f"step {STEP * 1e3:.2f} ps")
        assert boundary <= value <= boundary + STEP
        assert latch.count == constraint.BISECTION_STEPS + 2
        assert trial(latch, kind, 0, rising, TRANSITION, (), value)
        assert not trial(latch, kind, 0, rising, TRANSITION, (), value - short)


@pytest.mark.parametrize("kind", constraint.KINDS)
def test_boundary_beyond_one_ramp_is_refused(kind):
    for window in ((-2 * RAMP, -1.5 * RAMP), (1.5 * RAMP, 2 * RAMP)):
        with pytest.raises(ConstraintError, match="within one ramp") as caught:
            measure(Latch(BUFFER, {(): window}), kind, 0, True, TRANSITION)
        print(f"window {window}: {caught.value}")


@pytest.mark.parametrize("missing", ["final_y", "swing_y_n"])
def test_missing_measurement_stops_the_search(missing):
    with pytest.raises(ConstraintError, match=missing):
        measure(Latch(BUFFER, {(): (-0.02, 0.04)}, missing), "setup", 0, True, TRANSITION)
    print(f"a run without {missing} stops the search")


@pytest.mark.parametrize("kind, expected", [("setup", 0.0125), ("hold", 0.0843)])
def test_slowest_side_state_in_both_orders(kind, expected):
    for windows in ({(False,): (0.0211, 0.0514), (True,): (-0.0125, 0.0843)},
                    {(False,): (-0.0125, 0.0843), (True,): (0.0211, 0.0514)}):
        made = []

        def factory(tag):
            made.append(Latch(XOR, windows))
            return made[-1]

        value = slowest(factory, kind, 0, True, TRANSITION)
        print(f"{kind} over {windows}: {value * 1e3:.2f} ps from {len(made)} simulators")
        assert expected <= value <= expected + STEP
        assert len(made) == 2 and all(latch.count == constraint.BISECTION_STEPS + 2 for latch in made)


def test_side_states():
    assert constraint.side_states(BUFFER, 0) == [()]
    assert constraint.side_states(AND, 0) == [(True,)]
    assert constraint.side_states(AND, 1) == [(True,)]
    assert constraint.side_states(XOR, 1) == [(False,), (True,)]
    value = measure(Latch(AND, {(True,): (-0.02, 0.04)}), "hold", 1, False, TRANSITION)
    print(f"pfal_and2 hold of B falling with A high: {value * 1e3:.2f} ps")
    assert 0.04 <= value <= 0.04 + STEP


@pytest.mark.parametrize("spec, kind, pair, side, words", [
    (XOR, "setup", 0, None, "give one"),
    (AND, "setup", 0, (False,), "does not sensitise"),
    (BUFFER, "recovery", 0, (), "unknown constraint"),
    (BUFFER, "setup", 1, (), "no input pair 1"),
])
def test_bad_requests_are_refused(spec, kind, pair, side, words):
    with pytest.raises(ConstraintError, match=words) as caught:
        measure(Latch(spec, {}), kind, pair, True, TRANSITION, side)
    print(f"refused: {caught.value}")


def plain_deck(folder, setup_ps):
    """A rises setup_ps before PC's 50 % point, both over 0.6 ns at tt, on the pfal_buf schematic."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.kit_init())
    (folder / "cell.spice").write_text(spice.subcircuit((ROOT / "cells" / "pfal_buf.cdl").read_text()))
    models = spice.model_folder() / "models" / "cornerMOSlv.lib"
    a = 2.0 - setup_ps / 1000
    deck = "\n".join([
        "pfal_buf setup against a plain deck",
        f".lib {models} mos_tt",
        ".temp 25",
        f".include {folder / 'cell.spice'}",
        "xdut A A_N Y Y_N PC VSS pfal_buf",
        "vvss VSS 0 0",
        "vpc PC 0 pwl(0 0 1.7n 0 2.3n 1.2)",
        f"va A 0 pwl(0 0 {a - 0.3:.6f}n 0 {a + 0.3:.6f}n 1.2)",
        f"van A_N 0 pwl(0 1.2 {a - 0.3:.6f}n 1.2 {a + 0.3:.6f}n 0)",
        "cy Y 0 1f",
        "cyn Y_N 0 1f",
        ".option method=gear reltol=1e-4",
        ".control",
        "set wr_singlescale",
        "tran 0.5p 6.0011n 0 2p",
        "wrdata plain.txt v(Y) v(Y_N)",
        ".endc",
        ".end",
    ]) + "\n"
    (folder / "plain.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    rows = [[float(word) for word in line.split()] for line in (folder / "plain.txt").read_text().splitlines()
            if line.strip() and not line.lstrip().startswith(("t", "T"))]
    assert len(rows) > 100 and rows[-1][0] > 5.9e-9
    y = [row[1] for row in rows]
    y_n = [row[2] for row in rows]
    return y[-1] > 0.9 * 1.2 and max(y_n) - min(y_n) < 0.6


def test_buffer_setup_against_a_plain_deck(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    netlist = (ROOT / "cells" / "pfal_buf.cdl").read_text()
    sim = Simulator(BUFFER, CORNER, netlist, tmp_path / "search")
    value = measure(sim, "setup", 0, True, TRANSITION) * 1e3
    print(f"pfal_buf tt setup of A rising at {TRANSITION} ns: {value:.2f} ps in {sim.count} runs")

    # the boundary lies within one step short of the value, so 5 ps short is past it; signoff's point is further
    short = max(0.3 * abs(value), 50 * RAMP)
    verdicts = {point: plain_deck(tmp_path / f"plain_{index}", point)
                for index, point in enumerate((value + 3, value - 5, value - short))}
    print("plain deck, works at:", {f"{point:.2f} ps": works for point, works in verdicts.items()})
    assert list(verdicts.values()) == [True, False, False]


class Latches(Latch):
    """Copies of the latch in one deck, each driven on the nets of its own copy and answering on its own names;
    spoil names a measurement to drop or to garble."""

    def __init__(self, spec, windows, spoil=None, garbled=None):
        super().__init__(spec, windows)
        self.spoil, self.garbled = spoil, garbled
        self.runs = self.copies = 0

    def run(self, sources, loads, stop_ns, step_ns, measures, copies=None):
        assert copies, "a search deck holds copies of the cell"
        self.runs += 1
        self.copies += copies
        found = {}
        for copy in range(copies):
            own = []
            for line in sources:
                words = line.split()
                if words[1] == "PC":
                    own.append(line)
                    continue
                pin, number = words[1].rsplit("_", 1)
                if int(number) == copy:
                    own.append(" ".join([f"v{pin}", pin] + words[2:]))
            found.update({f"{name}_{copy}": value for name, value in Latch.run(self, own, loads, stop_ns, step_ns,
                                                                                  measures).items()})
        if self.spoil:
            if self.garbled is None:
                found.pop(self.spoil)
            else:
                found[self.spoil] = self.garbled
        return found


def rounds() -> int:
    """The most runs of a search: one for the ends of the bracket, then at least a halving of each open interval
    per run until the grid's step is left."""
    return 1 + constraint.BISECTION_STEPS


@pytest.mark.parametrize("takes, keeps", [(-0.0231, 0.0442), (0.0311, 0.0582), (-0.0735, -0.0437),
                                          (0.0012, 0.0013), (-0.2, 0.2)])
@pytest.mark.parametrize("rising", [True, False])
def test_search_lands_where_bisection_does(takes, keeps, rising):
    latches = Latches(BUFFER, {(): (takes, keeps)})
    values = search(latches, 0, rising, TRANSITION)
    most = constraint.COPIES * rounds()
    print(f"window {takes * 1e3:.2f} to {keeps * 1e3:.2f} ps: setup {values['setup'] * 1e3:.2f} ps, "
          f"hold {values['hold'] * 1e3:.2f} ps in {latches.runs} runs of {latches.copies} copies, at most {most}")
    for kind, boundary in (("setup", -takes), ("hold", keeps)):
        old = measure(Latch(BUFFER, {(): (takes, keeps)}), kind, 0, rising, TRANSITION)
        assert values[kind] == pytest.approx(old, abs=1e-9)
        assert boundary <= values[kind] <= boundary + STEP
    assert latches.runs <= rounds() and latches.copies == constraint.COPIES * latches.runs <= most


def index_of(kind, value):
    """The grid index of a setup or hold value, as the search returns it."""
    return round((RAMP - value) / STEP) if kind == "setup" else round((value + RAMP) / STEP)


@pytest.mark.parametrize("takes, keeps", [(-0.0231, 0.0442), (0.0311, 0.0582), (0.0012, 0.0013), (-0.2, 0.2)])
@pytest.mark.parametrize("reach", [constraint.HINT_STEPS, constraint.TREND_STEPS])
@pytest.mark.parametrize("shift", [0, 5, -1, 1, -40, 300])
def test_hinted_search_lands_where_the_whole_search_does(takes, keeps, reach, shift):
    # a hint near the boundaries narrows the search; one past its reach misses and falls back to the whole bracket
    shift = {-1: -reach, 1: reach + 1}.get(shift, shift)
    whole = search(Latches(BUFFER, {(): (takes, keeps)}), 0, True, TRANSITION)
    hint = (whole["setup_index"] + shift, whole["hold_index"] + shift)
    latches = Latches(BUFFER, {(): (takes, keeps)})
    hinted = search(latches, 0, True, TRANSITION, hint=hint, reach=reach)
    print(f"window {takes * 1e3:.2f} to {keeps * 1e3:.2f} ps, hint {hint} within {reach}: setup "
          f"{hinted['setup'] * 1e3:.2f} ps, hold {hinted['hold'] * 1e3:.2f} ps in {latches.runs} runs")
    assert hinted == whole
    assert (hinted["setup_index"], hinted["hold_index"]) == (index_of("setup", whole["setup"]),
                                                             index_of("hold", whole["hold"]))
    width = abs(hint[0] - hint[1]) + 2 * reach
    if abs(shift) <= reach:
        assert latches.runs <= 1 + math.ceil(math.log2(width))
    else:
        assert latches.runs <= 2 + rounds()


def test_hint_at_the_edge_of_the_grid_is_clamped():
    latches = Latches(BUFFER, {(): (-0.0231, 0.0442)})
    found = search(latches, 0, True, TRANSITION, hint=(-50, constraint.GRID + 50))
    assert found == search(Latches(BUFFER, {(): (-0.0231, 0.0442)}), 0, True, TRANSITION)


@pytest.mark.parametrize("window", [(-2 * RAMP, -1.5 * RAMP), (1.5 * RAMP, 2 * RAMP)])
def test_search_refuses_a_boundary_beyond_one_ramp(window):
    latches = Latches(BUFFER, {(): window})
    with pytest.raises(ConstraintError, match="within one ramp") as caught:
        search(latches, 0, True, TRANSITION)
    print(f"window {window}: {caught.value} after {latches.runs} run")
    assert latches.runs == 1


def test_search_takes_each_side_state_on_its_own():
    windows = {(False,): (0.0211, 0.0514), (True,): (-0.0125, 0.0843)}
    for side, (takes, keeps) in windows.items():
        values = search(Latches(XOR, windows), 0, True, TRANSITION, side)
        print(f"pfal_xor2 side {side}: {values}")
        assert -takes <= values["setup"] <= -takes + STEP and keeps <= values["hold"] <= keeps + STEP


def test_unequal_outcomes_in_both_orders():
    # the new data wins early, the old data stands late, and neither between
    offsets = {-0.1: (True, False), 0.1: (False, True), 0.01: (False, False)}
    for order in (list(offsets), list(offsets)[::-1]):
        verdicts = [(verdict["setup"], verdict["hold"])
                    for verdict in outcomes(Latches(BUFFER, {(): (-0.02, 0.04)}), 0, True, TRANSITION, (), order)]
        print(f"offsets {order} ns: {verdicts}")
        assert verdicts == [offsets[offset] for offset in order]


@pytest.mark.parametrize("spoil, garbled", [("final_y_1", None), ("swing_y_n_0", None), ("final_y_n_2", "0.1.2"),
                                            ("swing_y_1", float("nan"))])
def test_spoilt_measurement_of_one_copy_fails(spoil, garbled):
    with pytest.raises(ConstraintError, match=spoil) as caught:
        outcomes(Latches(BUFFER, {(): (-0.02, 0.04)}, spoil, garbled), 0, True, TRANSITION, (), [-0.1, 0.1, 0.01])
    print(f"{spoil} {'garbled' if garbled else 'missing'}: {caught.value}")


def test_copy_with_no_measurement_from_ngspice_fails(tmp_path, monkeypatch):
    # an ngspice that prints every level of copy 0 and none of copy 1
    folder = tmp_path / "bin"
    folder.mkdir()
    printed = "final_y_0 = 1.2\nswing_y_0 = 1.2\nfinal_y_n_0 = 0\nswing_y_n_0 = 0.1\n"
    (folder / "ngspice").write_text(f"#!/bin/sh\ncat <<'END'\n{printed}END\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    sim = Simulator(BUFFER, CORNER, stand_in({"Y": rises(), "Y_N": bump(0.0, False)}), tmp_path / "run")
    with pytest.raises(ValueError, match="final_y_1") as caught:
        outcomes(sim, 0, True, TRANSITION, (), [-0.1, 0.1])
    print(f"refused: {caught.value}")


# A and A_N are tracked while PC is below half of VDD and held after, and each output is PC times its held rail
SAMPLER = """.SUBCKT pfal_buf A A_N Y Y_N PC VSS
SA A HA VSS PC track
SAN A_N HAN VSS PC track
CHA HA VSS 10f
CHAN HAN VSS 10f
BY Y VSS V = V(PC,VSS) * V(HA,VSS) / 1.2
BYN Y_N VSS V = V(PC,VSS) * V(HAN,VSS) / 1.2
.model track sw vt=-0.6 vh=0 ron=100 roff=1e12
.ENDS
"""


def test_sampler_copies_in_both_orders(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    offsets = {-0.8 * RAMP: (True, False), 0.8 * RAMP: (False, True), 0.0: (False, False)}
    for index, order in enumerate((list(offsets), list(offsets)[::-1])):
        sim = Simulator(BUFFER, CORNER, SAMPLER, tmp_path / f"order{index}")
        verdicts = [(verdict["setup"], verdict["hold"]) for verdict in outcomes(sim, 0, True, TRANSITION, (), order)]
        deck = (tmp_path / f"order{index}" / "run1.sp").read_text()
        nets = [set(line.split()[1:-1]) for line in deck.splitlines() if line.startswith("x")]
        print(f"offsets {[round(offset, 4) for offset in order]} ns: {verdicts}; "
              f"nets that every copy shares: {sorted(set.intersection(*nets))}")
        assert verdicts == [offsets[offset] for offset in order]
        assert len(nets) == 3 and all(len(first & second) == 1 for first in nets for second in nets
                                      if first is not second)


@pytest.mark.parametrize("rising", [True, False])
def test_search_on_a_sampler(tmp_path, rising):
    # the held rail passes 90 % of VDD when its ramp is 40 % of the way past PC's 50 % point
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    sim = Simulator(BUFFER, CORNER, SAMPLER, tmp_path)
    values = search(sim, 0, rising, TRANSITION)
    print(f"sampler, A {'rising' if rising else 'falling'}: setup {values['setup'] * 1e3:.2f} ps, "
          f"hold {values['hold'] * 1e3:.2f} ps, expected {0.4 * RAMP * 1e3:.2f} ps, in {sim.count} runs")
    for kind in constraint.KINDS:
        assert values[kind] == pytest.approx(0.4 * RAMP, abs=0.03 * RAMP)
    assert sim.count <= rounds()


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """pfal_buf drawn and extracted by signoff into a copy of the project, as make extract does."""
    for tool in ("signoff", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    folder = tmp_path_factory.mktemp("extract")
    for name in ("cells", "rules", "signoff", "lef"):
        shutil.copytree(ROOT / name, folder / name)
    for command in (["python3", "-m", "glideramp.build", "--to", "build/gds", "pfal_buf"],
                    ["signoff", "extract", "signoff/glideramp.toml", "pfal_buf"]):
        print("run", " ".join(command))
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, PYTHONPATH=str(ROOT)))
        assert result.returncode == 0, f"{' '.join(command)} failed: {result.stdout}{result.stderr}"
    return (folder / "build" / "extracted" / "pfal_buf.spice").read_text()


@pytest.mark.parametrize("corner, transition", [("tt", 0.48), ("ss", 0.96)])
def test_search_matches_bisection_on_the_extracted_buffer(tmp_path, extracted, corner, transition):
    netlist = extracted
    conditions = read_corners(ROOT / "signoff" / "glideramp.limits.toml")[corner]
    ramp, _, _ = timing(transition)
    step = 2 * ramp / constraint.GRID

    def simulator(tag):
        return Simulator(BUFFER, conditions, netlist, tmp_path / tag, keep=True)

    def closing(method, sim, *arguments):
        with sim:
            return method(sim, *arguments)

    # run the old bisections and the new searches side by side, each in one ngspice session
    with ThreadPoolExecutor(max_workers=cores()) as pool:
        old = {(kind, rising): pool.submit(closing, measure, simulator(f"{kind}_{int(rising)}"), kind, 0, rising,
                                           transition)
               for kind in constraint.KINDS for rising in (True, False)}
        new = {rising: pool.submit(closing, search, simulator(f"search_{int(rising)}"), 0, rising, transition)
               for rising in (True, False)}
        old = {key: value.result() for key, value in old.items()}
        new = {key: value.result() for key, value in new.items()}
    for (kind, rising), value in old.items():
        print(f"pfal_buf {corner} {kind} of A {'rising' if rising else 'falling'} at {transition} ns: "
              f"bisection {value * 1e3:.2f} ps, search {new[rising][kind] * 1e3:.2f} ps, step {step * 1e3:.2f} ps")
        assert abs(new[rising][kind] - value) <= step * 1.001


def test_one_process_search_equals_separate_runs(tmp_path, extracted):
    # the same steps, once altered in one ngspice session and once as a batch process each, must give the same
    # setup and hold, from the same decks and the same measurements
    conditions = read_corners(ROOT / "signoff" / "glideramp.limits.toml")["tt"]
    found = {}
    for keep in (True, False):
        sim = Simulator(BUFFER, conditions, extracted, tmp_path / f"keep_{keep}", keep)
        with sim:
            found[keep] = search(sim, 0, True, 0.48)
        print(f"{'one process' if keep else 'separate runs'}: setup {found[keep]['setup'] * 1e3:.3f} ps, hold "
              f"{found[keep]['hold'] * 1e3:.3f} ps in {sim.count} runs")
    assert found[True] == found[False]
    sessions = sorted((tmp_path / "keep_True").glob("run_session*.sp"))
    assert len(sessions) == 1
    runs = sorted((tmp_path / "keep_False").glob("run*.sp"))
    assert runs and len(runs) == len(list((tmp_path / "keep_True").glob("run[0-9]*.sp")))
    for deck in runs:
        assert deck.read_text() == (tmp_path / "keep_True" / deck.name).read_text()
        # ngspice prints a measurement's name in lower case in batch mode, and as given in pipe mode
        batch, altered = (re.findall(r"^(final_\S+|swing_\S+)\s*=\s*(\S+)", path.with_suffix(".out").read_text().lower(),
                                     re.MULTILINE) for path in (deck, tmp_path / "keep_True" / deck.name))
        assert batch and batch == altered, deck.name


class Recorder:
    """A simulator that keeps the sources of each run and answers that the new data won."""

    def __init__(self):
        self.spec, self.corner, self.runs = BUFFER, CORNER, []

    def run(self, sources, loads, stop_ns, step_ns, measures, copies=None):
        self.runs.append((sources, stop_ns, step_ns))
        return {"final_y": VDD, "swing_y": VDD, "final_y_n": 0.0, "swing_y_n": 0.0}


@pytest.mark.parametrize("kind, value, change", [("setup", 0.05, 0.95), ("hold", 0.05, 1.05), ("setup", -0.2, 1.2)])
def test_source_timing_by_hand(kind, value, change):
    # at a transition of 0.48 ns the ramp is 0.6 ns, and PC's edge sits 0.1 ns plus one and a half ramps in, at
    # 1.0 ns; the data moves value before it (setup) or after it (hold), over one ramp centred on that time
    recorder = Recorder()
    trial(recorder, kind, 0, True, 0.48, (), value)
    sources, stop, step = recorder.runs[0]
    lines = {line.split()[0]: line for line in sources}
    print("\n".join(sources), stop, step)
    rise, top = (float(value) for value in re.findall(r"([\d.e-]+)n", lines["vpc"])[:2])
    assert lines["vpc"].startswith("vpc PC 0 pwl(0 0 ") and lines["vpc"].endswith(f"n {VDD})")
    assert rise == pytest.approx(0.7, abs=1e-12) and top == pytest.approx(1.3, abs=1e-12)
    begin, end = (float(value) for value in re.findall(r"([\d.e-]+)n", lines["vA"])[:2])
    assert begin == pytest.approx(change - 0.3, abs=1e-12) and end == pytest.approx(change + 0.3, abs=1e-12)
    assert lines["vA"].startswith("vA A 0 pwl(0 0 ") and lines["vA"].endswith(f"n {VDD})")
    assert stop == pytest.approx(1.0 + 0.9 + 2.0 + 0.6 / 50, abs=1e-12) and step == pytest.approx(0.6 / 50, abs=1e-12)
