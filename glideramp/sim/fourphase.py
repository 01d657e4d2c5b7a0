"""Four-phase pipeline runs"""

import itertools
import re
from collections.abc import Callable, Mapping
from dataclasses import dataclass
from pathlib import Path

from glideramp.spec import CellSpec, evaluate
from glideramp.sim.spice import DeckParts, Session, SpiceError, run, subcircuit, values

CYCLES = 8
STRICT = (0.9, 0.1)
STEPS_PER_RAMP = 200
MAX_STEPS_PER_RAMP = 50


class FourPhaseError(SpiceError):
    pass


@dataclass(frozen=True)
class Run:
    ramp_ns: float
    load_ff: float
    vdd: float
    expected: tuple
    levels: tuple
    folder: Path
    energy: float | None = None
    rests: tuple = ()
    recovered: tuple = ()

    def wrong(self, bounds: tuple = STRICT) -> list[int]:
        return judge(self.levels, self.expected, self.vdd, bounds)

    @property
    def works(self) -> bool:
        return not self.wrong()

    def residual(self) -> float:
        """The residual at the end of the wait that follows a won cycle."""
        return residual(self.rests, self.expected)

    def recovered_residual(self) -> float:
        """The residual at the end of the recovery of a won cycle, before the wait dissipates part of it."""
        return residual(self.recovered, self.expected)


SLEW_LOWER_PCT = 10
SLEW_UPPER_PCT = 90


def ramp_of(transition_ns: float) -> float:
    """The 0 to 100 % ramp of a straight edge whose 10 to 90 % slew is the transition."""
    return transition_ns * 100 / (SLEW_UPPER_PCT - SLEW_LOWER_PCT)


def slew_of(ramp_ns: float) -> float:
    return round(ramp_ns * (SLEW_UPPER_PCT - SLEW_LOWER_PCT) / 100, 6)


def output_of(spec: CellSpec, bits: tuple) -> bool:
    return evaluate(spec.function, rail_levels(spec, bits))


def rail_levels(spec: CellSpec, bits: tuple) -> dict[str, bool]:
    levels = {}
    for (true, complement), bit in zip(spec.inputs, bits):
        levels[true], levels[complement] = bool(bit), not bit
    return levels


def alternating_vectors(spec: CellSpec, cycles: int = CYCLES) -> list[tuple]:
    # take a vector with output 1 in even cycles and one with output 0 in odd ones
    vectors = list(itertools.product((True, False), repeat=len(spec.inputs)))
    ones = [bits for bits in vectors if output_of(spec, bits)]
    zeros = [bits for bits in vectors if not output_of(spec, bits)]
    if not ones or not zeros:
        raise FourPhaseError(f"{spec.name}: the function {spec.function!r} never changes its output")
    return [ones[(cycle // 2) % len(ones)] if cycle % 2 == 0 else zeros[(cycle // 2) % len(zeros)]
            for cycle in range(cycles)]


def end_of_hold(cycle: int, ramp_ns: float) -> float:
    return (4 * cycle + 3) * ramp_ns


def end_of_recovery(cycle: int, ramp_ns: float) -> float:
    return (4 * cycle + 4) * ramp_ns


def end_of_wait(cycle: int, ramp_ns: float) -> float:
    return (4 * cycle + 5) * ramp_ns


def rail_source(pin: str, highs: list[bool], vdd: float, ramp: float, delay: float = 0.0) -> str:
    # run the rail one phase ahead of the PC that starts delay later: rise, hold, fall, wait
    points = [(0.0, 0.0)]
    for cycle, high in enumerate(highs):
        if not high:
            continue
        start = delay + 4 * cycle * ramp
        for offset, level in ((0, 0.0), (1, vdd), (2, vdd), (3, 0.0)):
            time = start + offset * ramp
            if time > points[-1][0]:
                points.append((time, level))
    text = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return f"v{pin} {pin} 0 pwl({text})"


def ports(netlist: str, name: str) -> list[str]:
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise FourPhaseError(f"the netlist has no .subckt {name}")
    return [word for word in match.group(1).split() if "=" not in word]


def deck_parts(spec: CellSpec, header: str, include: str, vdd: float, ramp_ns: float, load_ff: float,
               cycles: int = CYCLES, order: list[str] | None = None, energy: bool = False,
               rests: bool = False) -> DeckParts:
    ramp = ramp_ns * 1e-9
    order = order or spec.pins
    extended = energy or rests
    vectors = alternating_vectors(spec, cycles + 1 if extended else cycles)
    y, y_n = spec.outputs
    circuit = [f"{spec.name} four-phase pipeline, load {load_ff:g} fF", header.rstrip("\n"), f".include {include}",
               "vss VSS 0 0", f"xdut {' '.join(order)} {spec.name}", f"cload_y {y} 0 {load_ff:g}f",
               f"cload_yn {y_n} 0 {load_ff:g}f"]

    # drive every rail from its own ideal source
    sources = [f"vpc PC 0 pulse(0 {vdd} {ramp:.6e} {ramp:.6e} {ramp:.6e} {ramp:.6e} {4 * ramp:.6e})"]
    for pin in [rail for pair in spec.inputs for rail in pair]:
        highs = [rail_levels(spec, bits)[pin] for bits in vectors]
        sources.append(rail_source(pin, highs, vdd, ramp))

    # the energy per cycle is a small difference of the charge and the recovery, so it needs a tight reltol
    if energy:
        circuit.append(".options reltol=1e-5")
    circuit.append(".option method=gear")

    # run figure decks on through the wait of the last cycle, with the next data arriving in it
    stop = end_of_wait(cycles - 1, ramp) + ramp if extended else end_of_hold(cycles - 1, ramp) + ramp
    control = ["set num_threads=1", f"tran {ramp / STEPS_PER_RAMP:.6e} {stop:.6e} 0 {ramp / MAX_STEPS_PER_RAMP:.6e}"]

    # sample both outputs at the end of every hold
    for cycle in range(cycles):
        at = end_of_hold(cycle, ramp)
        control.append(f"meas tran y_{cycle} find v({y}) at={at:.6e}")
        control.append(f"meas tran yn_{cycle} find v({y_n}) at={at:.6e}")

    # sample both outputs at the end of the recovery and of the wait that follow every cycle
    if rests:
        for cycle in range(cycles):
            for prefix, at in (("rec", end_of_recovery(cycle, ramp)), ("rest", end_of_wait(cycle, ramp))):
                control.append(f"meas tran {prefix}_y_{cycle} find v({y}) at={at:.6e}")
                control.append(f"meas tran {prefix}_yn_{cycle} find v({y_n}) at={at:.6e}")

    # integrate the power drawn from PC over the cycles after the first
    if energy:
        control += ["let power_pc = -v(PC)*i(vpc)",
                    f"meas tran energy_pc integ power_pc from={end_of_wait(0, ramp):.6e} "
                    f"to={end_of_wait(cycles - 1, ramp):.6e}"]
    return DeckParts(tuple(circuit), tuple(sources), tuple(control))


def deck_text(spec: CellSpec, header: str, include: str, vdd: float, ramp_ns: float, load_ff: float,
              cycles: int = CYCLES, order: list[str] | None = None, energy: bool = False,
              rests: bool = False) -> str:
    return deck_parts(spec, header, include, vdd, ramp_ns, load_ff, cycles, order, energy, rests).text()


def expected_outputs(spec: CellSpec, cycles: int = CYCLES) -> tuple:
    return tuple(output_of(spec, bits) for bits in alternating_vectors(spec, cycles))


def level_names(cycles: int) -> list[str]:
    return [name for cycle in range(cycles) for name in (f"y_{cycle}", f"yn_{cycle}")]


def levels_of(found: dict, cycles: int) -> tuple:
    return tuple((found[f"y_{cycle}"], found[f"yn_{cycle}"]) for cycle in range(cycles))


def rest_names(cycles: int, prefix: str = "rest") -> list[str]:
    return [name for cycle in range(cycles) for name in (f"{prefix}_y_{cycle}", f"{prefix}_yn_{cycle}")]


def rests_of(found: dict, cycles: int, prefix: str = "rest") -> tuple:
    return tuple((found[f"{prefix}_y_{cycle}"], found[f"{prefix}_yn_{cycle}"]) for cycle in range(cycles))


def residual(rests: tuple, expected: tuple) -> float:
    """The highest level of an output that won a judged cycle, from levels sampled after every cycle."""
    if len(rests) != len(expected):
        raise FourPhaseError(f"{len(rests)} cycles of rest levels for {len(expected)} expected outputs")
    if len(rests) < 2:
        raise FourPhaseError("no judged cycle to take a rest level from")

    # skip cycle 0, as judge does
    return max(rest[0] if want else rest[1] for rest, want in list(zip(rests, expected))[1:])


def parse_levels(text: str, cycles: int = CYCLES) -> tuple:
    try:
        return levels_of(values(text, level_names(cycles)), cycles)
    except SpiceError as error:
        raise FourPhaseError(str(error)) from None


def judge(levels: tuple, expected: tuple, vdd: float, bounds: tuple = STRICT) -> list[int]:
    if len(levels) != len(expected):
        raise FourPhaseError(f"{len(levels)} cycles of levels for {len(expected)} expected outputs")
    high, low = bounds
    wrong = []

    # judge from cycle 1, since cycle 0 starts from a fresh latch
    for cycle in range(1, len(levels)):
        y, y_n = levels[cycle]
        winner, loser = (y, y_n) if expected[cycle] else (y_n, y)
        if not (winner > high * vdd and loser < low * vdd):
            wrong.append(cycle)
    return wrong


def simulate(spec: CellSpec, netlist: Path, header: str, vdd: float, ramp_ns: float, load_ff: float,
             folder: Path, init: str | None = None, cycles: int = CYCLES, energy: bool = False,
             rests: bool = False, session: Session | None = None) -> Run:
    """One pipeline run, in its own batch process, or as the next run of a session whose folder it shares."""
    if (energy or rests) and cycles < 2:
        raise FourPhaseError(f"energy and rest levels need a judged cycle, and {cycles} cycles hold none")
    folder = Path(folder) if session is None else session.folder
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist).resolve()
    try:
        text = netlist.read_text()
    except OSError as error:
        raise FourPhaseError(f"{netlist}: {error.strerror}") from None

    # connect the cell by the port order of its own netlist
    found = ports(text, spec.name)
    names = {pin.lower(): pin for pin in spec.pins}
    order = [names.get(port.lower()) for port in found]
    if sorted(map(str, order)) != sorted(spec.pins):
        raise FourPhaseError(f"{netlist}: {spec.name} has the ports {found}, not {spec.pins}")
    if re.search(r"^[Mm]", text, re.MULTILINE):
        (folder / "cell.spice").write_text(subcircuit(text))
        include = "cell.spice"
    else:
        include = str(netlist)
    parts = deck_parts(spec, header, include, vdd, ramp_ns, load_ff, cycles, order, energy, rests)
    names = level_names(cycles) + (["energy_pc"] if energy else [])
    if rests:
        names += rest_names(cycles) + rest_names(cycles, "rec")
    try:
        found = run(folder, parts.text(), names, init) if session is None else session.run(parts, names)
    except SpiceError as error:
        raise FourPhaseError(str(error)) from None
    per_cycle = found["energy_pc"] / (cycles - 1) if energy else None
    return Run(ramp_ns, load_ff, vdd, expected_outputs(spec, cycles), levels_of(found, cycles), folder,
               per_cycle, rests_of(found, cycles) if rests else (), rests_of(found, cycles, "rec") if rests else ())


def shortest_working_ramp(ramps, works: Callable | Mapping):
    # walk down from the longest ramp and stop at the first failure
    check = works.__getitem__ if isinstance(works, Mapping) else works
    shortest = None
    for ramp in sorted(ramps, reverse=True):
        if not check(ramp):
            break
        shortest = ramp
    return shortest
