"""Setup and hold of PFAL cells"""

import itertools
import math
from concurrent.futures import ThreadPoolExecutor

from glideramp.sim.fourphase import output_of, rail_levels, ramp_of
from glideramp.spec import CellSpec

KINDS = ("setup", "hold")
BISECTION_STEPS = 10
GRID = 2 ** BISECTION_STEPS
COPIES = 2
# the steps of the grid beyond a hinted boundary that a search tries first: after one transition, and after two
# whose trend it extends
HINT_STEPS = 16
TREND_STEPS = 6
LOAD_PF = 0.001
LEAD_NS = 0.1
SETTLE_NS = 2.0
STEPS_PER_RAMP = 50
STAND_PCT = 50
FINAL_PCT = 90


class ConstraintError(ValueError):
    pass


def with_pair(side: tuple, pair: int, bit: bool) -> tuple:
    return side[:pair] + (bit,) + side[pair:]


def side_states(spec: CellSpec, pair: int) -> list[tuple]:
    # keep the states of the other pairs under which this pair decides the output
    found = [side for side in itertools.product((False, True), repeat=len(spec.inputs) - 1)
             if output_of(spec, with_pair(side, pair, False)) != output_of(spec, with_pair(side, pair, True))]
    if not found:
        raise ConstraintError(f"{spec.name}: the output never depends on {spec.inputs[pair][0]}")
    return found


def side_levels(spec: CellSpec, pair: int, side: tuple) -> dict[str, bool]:
    """The level of every rail of the other pairs in one side state, in the order of the spec."""
    if len(side) != len(spec.inputs) - 1:
        raise ConstraintError(f"{spec.name}: side state {side} does not give {len(spec.inputs) - 1} other pairs")
    levels = rail_levels(spec, with_pair(tuple(side), pair, False))
    return {rail: level for rail, level in levels.items() if rail not in spec.inputs[pair]}


def timing(transition_ns: float) -> tuple[float, float, float]:
    """The ramp, PC's edge at 50 % and the end of the judged window, in ns."""
    ramp = ramp_of(transition_ns)
    edge = LEAD_NS + 1.5 * ramp
    return ramp, edge, edge + 1.5 * ramp + SETTLE_NS


def judge(found: dict, winner: str, loser: str, vdd: float) -> bool:
    """True when the winner ends near its rail and the output that should stand moves less than half the swing."""
    levels = {}
    for name in (f"final_{winner}", f"swing_{loser}"):
        value = found.get(name.lower())
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ConstraintError(f"no usable {name.lower()} among the measurements: {value!r}")
        levels[name] = value
    return (levels[f"final_{winner}"] >= vdd * FINAL_PCT / 100
            and levels[f"swing_{loser}"] < vdd * STAND_PCT / 100)


def net(pin: str, copy: int | None = None) -> str:
    """The net of a pin in one copy of the cell; every copy shares PC's ideal source and nothing else."""
    return pin if copy is None or pin == "PC" else f"{pin}_{copy}"


def clock_source(edge: float, ramp: float, vdd: float) -> str:
    return f"vpc PC 0 pwl(0 0 {edge - ramp / 2}n 0 {edge + ramp / 2}n {vdd})"


def copy_lines(spec: CellSpec, old: tuple, new: tuple, change: float, ramp: float, end: float, vdd: float,
               copy: int | None = None) -> tuple[list, dict, list]:
    """Sources, loads and measures of one copy whose moving pair swaps its rails at change ns."""
    sources, begin = [], change - ramp / 2

    # drive the other pairs flat and swap the rails of this one
    for index, (true, complement) in enumerate(spec.inputs):
        for pin, before, after in ((true, old[index], new[index]), (complement, not old[index], not new[index])):
            node = net(pin, copy)
            if before == after:
                sources.append(f"v{node} {node} 0 {vdd if before else 0}")
            else:
                sources.append(f"v{node} {node} 0 pwl(0 {vdd if before else 0} {begin}n {vdd if before else 0} "
                               f"{begin + ramp}n {vdd if after else 0})")

    # watch both outputs over the whole run
    measures = []
    for pin in spec.outputs:
        node = net(pin, copy)
        measures += [f"meas tran final_{node} find v({node}) at={end}n",
                     f"meas tran swing_{node} pp v({node}) from=0n to={end}n"]

    # the constraint template has no load axis, so both outputs carry the smallest load of the delay tables
    loads = {net(pin, copy): LOAD_PF for pin in spec.outputs}
    return sources, loads, measures


def trial(sim, kind: str, pair: int, rising: bool, transition_ns: float, side: tuple, value_ns: float) -> bool:
    """Whether the cell works with the pair's data changing value_ns before PC's edge (setup) or after it (hold)."""
    spec, vdd = sim.spec, sim.corner.vdd
    ramp, edge, end = timing(transition_ns)
    old, new = with_pair(side, pair, not rising), with_pair(side, pair, rising)
    change = edge - value_ns if kind == "setup" else edge + value_ns
    sources, loads, measures = copy_lines(spec, old, new, change, ramp, end, vdd)
    found = sim.run([clock_source(edge, ramp, vdd)] + sources, loads, end + ramp / STEPS_PER_RAMP,
                    ramp / STEPS_PER_RAMP, measures)

    y, y_n = spec.outputs
    high = output_of(spec, new if kind == "setup" else old)
    return judge(found, *((y, y_n) if high else (y_n, y)), vdd)


def parked(transition_ns: float) -> float:
    """An offset whose data change comes after the judged window, for the copies that a run does not use."""
    ramp, edge, end = timing(transition_ns)
    return end + 2 * ramp - edge


def outcomes(sim, pair: int, rising: bool, transition_ns: float, side: tuple, offsets: list) -> list[dict]:
    """Per offset in ns of the pair's change from PC's edge, whether setup works (the new data wins) and
    whether hold works (the old data stands), from one deck with a copy of the cell per offset."""
    spec, vdd = sim.spec, sim.corner.vdd
    ramp, edge, end = timing(transition_ns)
    old, new = with_pair(side, pair, not rising), with_pair(side, pair, rising)
    sources, loads, measures = [clock_source(edge, ramp, vdd)], {}, []
    for copy, offset in enumerate(offsets):
        lines = copy_lines(spec, old, new, edge + offset, ramp, end, vdd, copy)
        sources += lines[0]
        loads.update(lines[1])
        measures += lines[2]
    found = sim.run(sources, loads, end + ramp / STEPS_PER_RAMP, ramp / STEPS_PER_RAMP, measures,
                    copies=len(offsets))

    # judge each copy on its own nets
    y, y_n = spec.outputs
    verdicts = []
    for copy in range(len(offsets)):
        raised, kept = (net(y, copy), net(y_n, copy)) if output_of(spec, new) else (net(y_n, copy), net(y, copy))
        verdicts.append({"setup": judge(found, raised, kept, vdd), "hold": judge(found, kept, raised, vdd)})
    return verdicts


def checked_side(spec: CellSpec, pair: int, side: tuple | None) -> tuple:
    if not 0 <= pair < len(spec.inputs):
        raise ConstraintError(f"{spec.name} has no input pair {pair}")
    sides = side_states(spec, pair)
    if side is None:
        if len(sides) != 1:
            raise ConstraintError(f"{spec.name}: {len(sides)} side states sensitise {spec.inputs[pair][0]}; "
                                  f"give one, or take the slowest")
        side = sides[0]
    if tuple(side) not in sides:
        raise ConstraintError(f"{spec.name}: side state {side} does not sensitise {spec.inputs[pair][0]}")
    return tuple(side)


def unchanged(sim, kind: str, pair: int, rising: bool, transition_ns: float, side: tuple) -> str:
    return (f"{sim.spec.name} {sim.corner.name}: {kind} of {sim.spec.inputs[pair][0]} "
            f"{'rising' if rising else 'falling'} at {transition_ns:g} ns, side {side}, "
            f"does not change within one ramp of PC's edge")


def measure(sim, kind: str, pair: int, rising: bool, transition_ns: float, side: tuple | None = None) -> float:
    """Setup or hold of one pair against PC's rising edge, in ns as Liberty signs it; the cell works at the
    value and fails one bisection step short of it. side holds the other pairs' values in order, and may
    be left out when only one state of them sensitises the pair."""
    spec = sim.spec
    if kind not in KINDS:
        raise ConstraintError(f"unknown constraint {kind!r}; expected one of {', '.join(KINDS)}")
    side = checked_side(spec, pair, side)

    def works(value):
        return trial(sim, kind, pair, rising, transition_ns, side, value)

    # bisect between one ramp each side of PC's edge, keeping the end that works
    ramp, _, _ = timing(transition_ns)
    short, long = -ramp, ramp
    if works(short) or not works(long):
        raise ConstraintError(unchanged(sim, kind, pair, rising, transition_ns, side))
    for _ in range(BISECTION_STEPS):
        middle = (short + long) / 2
        if works(middle):
            long = middle
        else:
            short = middle
    print(f"constraint: {spec.name} {sim.corner.name} {kind} {spec.inputs[pair][0]} "
          f"{'rise' if rising else 'fall'} at {transition_ns:g} ns, side {side}: {long * 1e3:.2f} ps")
    return long


def between(works: int, fails: int, count: int) -> set:
    """Up to count grid points that split the open interval between two indices into equal parts."""
    low, high = sorted((works, fails))
    return {low + round(k * (high - low) / (count + 1)) for k in range(1, count + 1)} - {low, high}


def narrow(works: int, fails: int, verdicts: dict) -> tuple[int, int]:
    # walk from the working end and stop at the first failure
    direction = 1 if fails > works else -1
    for index in sorted((index for index in verdicts if (index - works) * (fails - index) > 0),
                        key=lambda index: direction * index):
        if not verdicts[index]:
            return works, index
        works = index
    return works, fails


def candidates(bounds: dict, verdicts: dict) -> list[int]:
    """The grid points of the next run, COPIES of them where the open intervals hold that many: the ends of
    the whole bracket while one of them is still open and untried, else as many points in each open interval
    as the copies allow, split evenly."""
    ends = [end for end in (0, GRID) if end not in verdicts and any(end in pair for pair in bounds.values())]
    if ends:
        return ends
    intervals = sorted({tuple(sorted(pair)) for pair in bounds.values() if abs(pair[0] - pair[1]) > 1})
    wanted, count = set(), 0
    while intervals and len(wanted) < COPIES and count < GRID:
        count += 1
        shares = [count // len(intervals) + (index < count % len(intervals)) for index in range(len(intervals))]
        found = set()
        for (low, high), share in zip(intervals, shares):
            found |= between(low, high, share)
        found -= set(verdicts)
        if len(found) > COPIES:
            break
        wanted = found
    return sorted(wanted)


def search(sim, pair: int, rising: bool, transition_ns: float, side: tuple | None = None,
           hint: tuple | None = None, reach: int = HINT_STEPS) -> dict[str, float]:
    """Setup and hold of one pair as measure gives them, from the same runs, and the grid index of each.

    A setup trial at value v runs the deck of a hold trial at -v, so both search the time of one data
    change, on measure's grid across one ramp each side of PC's edge. Each run holds COPIES copies of the
    cell, one per grid point, and splits the intervals still open. The first run tries the ends of the
    bracket; with a hint, the setup and hold indices expected from neighbouring transitions, it tries reach
    steps beyond them instead, and keeps that narrower bracket where both edges hold. A run with fewer
    points left parks its spare copies after the judged window, so that every run of a search has the same
    circuit and one ngspice session serves it.
    """
    spec = sim.spec
    side = checked_side(spec, pair, side)
    ramp, _, _ = timing(transition_ns)
    step = 2 * ramp / GRID

    # index 0 changes the data one ramp before PC's edge, index GRID one ramp after it
    whole = {"setup": (0, GRID), "hold": (GRID, 0)}
    bounds, verdicts, runs = dict(whole), {}, 0

    def run(indices):
        offsets = [-ramp + index * step for index in indices]
        offsets += [parked(transition_ns)] * (COPIES - len(offsets))
        verdicts.update(zip(indices, outcomes(sim, pair, rising, transition_ns, side, offsets)))

    # try the bracket of the hint, and keep it where it holds for both kinds
    if hint is not None:
        low, high = max(0, min(hint) - reach), min(GRID, max(hint) + reach)
        run([low, high])
        runs += 1
        narrow_bounds = {"setup": (low, high), "hold": (high, low)}
        if all(verdicts[works][kind] and not verdicts[fails][kind] for kind, (works, fails) in narrow_bounds.items()):
            bounds = narrow_bounds

    checked = bounds != whole
    while wanted := candidates(bounds, verdicts):
        run(wanted)
        runs += 1

        # refuse a boundary outside the whole bracket, as measure does
        if not checked and 0 in verdicts and GRID in verdicts:
            for kind, (works, fails) in whole.items():
                if not verdicts[works][kind] or verdicts[fails][kind]:
                    raise ConstraintError(unchanged(sim, kind, pair, rising, transition_ns, side))
            checked = True
        bounds = {kind: narrow(*bounds[kind], {index: verdict[kind] for index, verdict in verdicts.items()})
                  for kind in KINDS}

    values = {"setup": ramp - bounds["setup"][0] * step, "hold": -ramp + bounds["hold"][0] * step}
    print(f"constraint: {spec.name} {sim.corner.name} {spec.inputs[pair][0]} {'rise' if rising else 'fall'} "
          f"at {transition_ns:g} ns, side {side}: setup {values['setup'] * 1e3:.2f} ps, "
          f"hold {values['hold'] * 1e3:.2f} ps from {len(verdicts)} copies in {runs} runs"
          + (f", hint {hint}" if hint is not None else ""))
    return {**values, "setup_index": bounds["setup"][0], "hold_index": bounds["hold"][0]}


def slowest(sim_factory, kind: str, pair: int, rising: bool, transition_ns: float) -> float:
    """The largest value over every side state that sensitises the pair, one simulator and thread each."""
    sims = [sim_factory("side0")]
    sides = side_states(sims[0].spec, pair)
    sims += [sim_factory(f"side{index}") for index in range(1, len(sides))]
    with ThreadPoolExecutor(max_workers=len(sides)) as pool:
        values = list(pool.map(lambda sim, side: measure(sim, kind, pair, rising, transition_ns, side),
                               sims, sides))
    return max(values)
