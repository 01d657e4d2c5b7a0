"""Setup and hold of PFAL cells"""

import itertools
import math
from concurrent.futures import ThreadPoolExecutor

from glideramp.sim.fourphase import output_of, ramp_of
from glideramp.spec import CellSpec

KINDS = ("setup", "hold")
BISECTION_STEPS = 10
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


def trial(sim, kind: str, pair: int, rising: bool, transition_ns: float, side: tuple, value_ns: float) -> bool:
    """Whether the cell works with the pair's data changing value_ns before PC's edge (setup) or after it (hold)."""
    spec, vdd = sim.spec, sim.corner.vdd
    ramp, edge, end = timing(transition_ns)
    old, new = with_pair(side, pair, not rising), with_pair(side, pair, rising)
    change = edge - value_ns if kind == "setup" else edge + value_ns

    # drive the other pairs flat and swap the rails of this one
    sources = [f"vpc PC 0 pwl(0 0 {edge - ramp / 2}n 0 {edge + ramp / 2}n {vdd})"]
    begin = change - ramp / 2
    for index, (true, complement) in enumerate(spec.inputs):
        for pin, before, after in ((true, old[index], new[index]), (complement, not old[index], not new[index])):
            if before == after:
                sources.append(f"v{pin} {pin} 0 {vdd if before else 0}")
            else:
                sources.append(f"v{pin} {pin} 0 pwl(0 {vdd if before else 0} {begin}n {vdd if before else 0} "
                               f"{begin + ramp}n {vdd if after else 0})")

    # watch both outputs over the whole run
    measures = []
    for pin in spec.outputs:
        measures += [f"meas tran final_{pin} find v({pin}) at={end}n",
                     f"meas tran swing_{pin} pp v({pin}) from=0n to={end}n"]

    # the constraint template has no load axis, so both outputs carry the smallest load of the delay tables
    loads = {pin: LOAD_PF for pin in spec.outputs}
    found = sim.run(sources, loads, end + ramp / STEPS_PER_RAMP, ramp / STEPS_PER_RAMP, measures)

    y, y_n = spec.outputs
    high = output_of(spec, new if kind == "setup" else old)
    return judge(found, *((y, y_n) if high else (y_n, y)), vdd)


def measure(sim, kind: str, pair: int, rising: bool, transition_ns: float, side: tuple | None = None) -> float:
    """Setup or hold of one pair against PC's rising edge, in ns as Liberty signs it; the cell works at the
    value and fails one bisection step short of it. side holds the other pairs' values in order, and may
    be left out when only one state of them sensitises the pair."""
    spec = sim.spec
    if kind not in KINDS:
        raise ConstraintError(f"unknown constraint {kind!r}; expected one of {', '.join(KINDS)}")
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

    def works(value):
        return trial(sim, kind, pair, rising, transition_ns, tuple(side), value)

    # bisect between one ramp each side of PC's edge, keeping the end that works
    ramp, _, _ = timing(transition_ns)
    short, long = -ramp, ramp
    if works(short) or not works(long):
        raise ConstraintError(f"{spec.name} {sim.corner.name}: {kind} of {spec.inputs[pair][0]} "
                              f"{'rising' if rising else 'falling'} at {transition_ns:g} ns, side {side}, "
                              f"does not change within one ramp of PC's edge")
    for _ in range(BISECTION_STEPS):
        middle = (short + long) / 2
        if works(middle):
            long = middle
        else:
            short = middle
    print(f"constraint: {spec.name} {sim.corner.name} {kind} {spec.inputs[pair][0]} "
          f"{'rise' if rising else 'fall'} at {transition_ns:g} ns, side {side}: {long * 1e3:.2f} ps")
    return long


def slowest(sim_factory, kind: str, pair: int, rising: bool, transition_ns: float) -> float:
    """The largest value over every side state that sensitises the pair, one simulator and thread each."""
    sims = [sim_factory("side0")]
    sides = side_states(sims[0].spec, pair)
    sims += [sim_factory(f"side{index}") for index in range(1, len(sides))]
    with ThreadPoolExecutor(max_workers=len(sides)) as pool:
        values = list(pool.map(lambda sim, side: measure(sim, kind, pair, rising, transition_ns, side),
                               sims, sides))
    return max(values)
