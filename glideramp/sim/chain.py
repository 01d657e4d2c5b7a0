"""Four-phase energy of PFAL chains and of kit gates"""

import itertools
import math
import random
from collections.abc import Callable
from concurrent.futures import Executor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from glideramp.sim.fourphase import STRICT, ports, rail_source
from glideramp.sim.spice import SpiceError, cores, run, series, series_name, subcircuit
from glideramp.spec import CellSpec, evaluate

SEED = 1
SHORT_CHAIN = 2
LONG_CHAIN = 4
WINDOW_CYCLES = 8
PATTERNS = ("random", "alternating")
PHASES = ("evaluate", "hold", "recover", "wait")
# the energy of a cycle is a small difference of the charge and the recovery, so the step is bounded by
# T/100 and trtol is 1: within 1 % of T/1000 at 1 ns and 100 ns (studies/energy_bench/step_size.py)
RELTOL = 1e-5
TRTOL = 1
STEPS_PER_RAMP = 200
MAX_STEPS_PER_RAMP = 100
LONGEST_NS = 10.0
TAIL_NS = (100.0, 1000.0)
KIT_EDGE_NS = 0.05
KIT_FUNCTIONS = {"sg13g2_buf_1": "A", "sg13g2_and2_1": "A & B", "sg13g2_xor2_1": "A ^ B", "sg13g2_or2_1": "A | B",
                 "sg13g2_and3_1": "A & B & C", "kit_maj3": "(A & B) | (B & C) | (A & C)",
                 "sg13g2_mux2_1": "(S & A1) | (!S & A0)"}
KIT_PEERS = {"pfal_buf": "sg13g2_buf_1", "pfal_and2": "sg13g2_and2_1", "pfal_xor2": "sg13g2_xor2_1",
             "pfal_or2": "sg13g2_or2_1", "pfal_and3": "sg13g2_and3_1", "pfal_maj3": "kit_maj3",
             "pfal_mux2": "sg13g2_mux2_1"}
KIT_DRIVER = "sg13g2_buf_1"

# the kit has no majority gate, so pfal_maj3 is set beside three nand2 and a nand3 of the kit
COMPOSITES = {"kit_maj3": {"sg13g2_nand2_1": 3, "sg13g2_nand3_1": 1}}
COMPOSITE_FOLDER = Path(__file__).resolve().parents[2] / "benches"
KIT_SUPPLIES = ("VDD", "VSS")
KIT_OUTPUTS = ("X", "Y")


class ChainError(SpiceError):
    pass


# the ramps of a sweep

def sweep(first_ns: float) -> list[float]:
    """From the first ramp to 1 us: three points per decade up to 10 ns, then 100 ns and 1 us."""
    if not 0 < first_ns < LONGEST_NS:
        raise ChainError(f"a first ramp of {first_ns!r} ns leaves no sweep below {LONGEST_NS:g} ns")
    points = [first_ns]
    for step in itertools.count(math.floor(3 * math.log10(first_ns)) + 1):
        ramp = float(f"{10 ** (step / 3):.3g}")
        if ramp > LONGEST_NS:
            break
        if ramp > first_ns * 1.05:
            points.append(ramp)
    return points + list(TAIL_NS)


# the data of every stage

@dataclass(frozen=True)
class Data:
    """Bits of the chain's input pair and of each stage's side pairs, one per cycle."""
    pattern: str
    chained: tuple
    sides: tuple

    def side_bits(self, stage: int, cycle: int) -> tuple:
        return tuple(pair[cycle] for pair in self.sides[stage])


def sensitising_sides(spec: CellSpec) -> tuple:
    # hold the side pairs where the output follows the chained input
    for sides in itertools.product((True, False), repeat=len(spec.inputs) - 1):
        if output(spec, True, sides) != output(spec, False, sides):
            return sides
    raise ChainError(f"{spec.name}: no side state lets {spec.inputs[0][0]} reach the output")


def make_data(spec: CellSpec, pattern: str, stages: int, cycles: int, seed: int = SEED) -> Data:
    if pattern == "random":
        generator = random.Random(seed)
        chained = tuple(generator.random() < 0.5 for _ in range(cycles))
        sides = tuple(tuple(tuple(generator.random() < 0.5 for _ in range(cycles))
                            for _ in spec.inputs[1:]) for _ in range(stages))
    elif pattern == "alternating":
        chained = tuple(cycle % 2 == 0 for cycle in range(cycles))
        held = sensitising_sides(spec)
        sides = tuple(tuple((bit,) * cycles for bit in held) for _ in range(stages))
    else:
        raise ChainError(f"no data pattern {pattern!r}; use {' or '.join(PATTERNS)}")
    return Data(pattern, chained, sides)


def output(spec: CellSpec, chained: bool, sides: tuple) -> bool:
    levels = {}
    for (true, complement), bit in zip(spec.inputs, (chained,) + tuple(sides)):
        levels[true], levels[complement] = bool(bit), not bit
    return evaluate(spec.function, levels)


def expected(spec: CellSpec, data: Data, stages: int) -> list[tuple]:
    """The output of every stage in every cycle."""
    rows, bits = [], data.chained
    for stage in range(stages):
        bits = tuple(output(spec, bits[cycle], data.side_bits(stage, cycle)) for cycle in range(len(bits)))
        rows.append(bits)
    return rows


# one chain run

@dataclass(frozen=True)
class Timing:
    ramp: float
    stages: int
    warm: int
    window: int = WINDOW_CYCLES

    @property
    def cycles(self) -> int:
        return self.warm + self.window + 1

    @property
    def start(self) -> float:
        return 4 * self.warm * self.ramp

    @property
    def stop(self) -> float:
        return 4 * (self.warm + self.window) * self.ramp

    def end_of_hold(self, stage: int, cycle: int) -> float:
        return (4 * cycle + stage + 3) * self.ramp

    def end_of_recovery(self, stage: int, cycle: int) -> float:
        return (4 * cycle + stage + 4) * self.ramp

    def end_of_wait(self, stage: int, cycle: int) -> float:
        return (4 * cycle + stage + 5) * self.ramp

    def phase_window(self, stage: int, cycle: int, phase: int) -> tuple[float, float]:
        begin = (4 * cycle + stage + 1 + phase) * self.ramp
        return begin, begin + self.ramp

    def judged(self, stage: int) -> list[int]:
        # from cycle 1, since cycle 0 starts from a fresh latch, to the last hold before the stop
        return [cycle for cycle in range(1, self.cycles) if self.end_of_hold(stage, cycle) <= self.stop]


def timing(ramp: float, stages: int) -> Timing:
    return Timing(ramp, stages, 1 + math.ceil(stages / 4))


@dataclass(frozen=True)
class Deck:
    text: str
    names: list
    sources: dict
    split: bool = False


def chain_deck(spec: CellSpec, order: list[str], header: str, include: str, vdd: float, timing_: Timing,
               data: Data, split: bool = False) -> Deck:
    """A chain of stages on PC1 to PC4 in turn, each on its own PC source."""
    ramp, stages = timing_.ramp, timing_.stages
    y, y_n = spec.outputs
    (true, complement), side_pairs = spec.inputs[0], spec.inputs[1:]
    lines = [f"{spec.name} chain of {stages}, {data.pattern} data, ramp {ramp:.4e} s",
             header.rstrip("\n"), f".include {include}", "vss vss 0 0"]
    sources = {"vss": "vss"}

    # drive the first stage's chained pair one phase ahead of it
    lines.append(rail_source("in_t", data.chained, vdd, ramp))
    lines.append(rail_source("in_c", tuple(not bit for bit in data.chained), vdd, ramp))
    sources.update({"vin_t": "in_t", "vin_c": "in_c"})
    previous = ("in_t", "in_c")
    for stage in range(stages):
        nets = {true: previous[0], complement: previous[1], y: f"y{stage}", y_n: f"yn{stage}",
                "PC": f"pc{stage}", "VSS": "vss"}
        for index, (side_true, side_complement) in enumerate(side_pairs):
            bits = data.sides[stage][index]
            for pin, highs in ((side_true, bits), (side_complement, tuple(not bit for bit in bits))):
                node = f"s{stage}_{pin.lower()}"
                lines.append(rail_source(node, highs, vdd, ramp, stage * ramp))
                sources[f"v{node}"] = node
                nets[pin] = node
        lines.append(f"vpc{stage} pc{stage} 0 pulse(0 {vdd} {(stage + 1) * ramp:.9e} {ramp:.9e} {ramp:.9e} "
                     f"{ramp:.9e} {4 * ramp:.9e})")
        sources[f"vpc{stage}"] = f"pc{stage}"
        missing = [pin for pin in order if pin not in nets]
        if missing:
            raise ChainError(f"{spec.name}: no net for the ports {missing}")
        lines.append(f"x{stage} {' '.join(nets[pin] for pin in order)} {spec.name}")
        previous = (f"y{stage}", f"yn{stage}")

    lines += [f".options reltol={RELTOL:g} trtol={TRTOL:g}", ".option method=gear", ".control", "set num_threads=1",
              f"tran {ramp / STEPS_PER_RAMP:.6e} {timing_.stop + 2 * ramp:.9e} 0 {ramp / MAX_STEPS_PER_RAMP:.6e}"]
    names = []

    # sample every stage at the end of each judged hold, and at the end of the recovery and wait after it
    for stage in range(stages):
        for cycle in timing_.judged(stage):
            at = timing_.end_of_hold(stage, cycle)
            lines += [f"meas tran y{stage}_{cycle} find v(y{stage}) at={at:.9e}",
                      f"meas tran yn{stage}_{cycle} find v(yn{stage}) at={at:.9e}"]
            names += [f"y{stage}_{cycle}", f"yn{stage}_{cycle}"]
            for prefix, rest in (("c", timing_.end_of_recovery(stage, cycle)), ("r", timing_.end_of_wait(stage, cycle))):
                if rest <= timing_.stop:
                    lines += [f"meas tran {prefix}y{stage}_{cycle} find v(y{stage}) at={rest:.9e}",
                              f"meas tran {prefix}yn{stage}_{cycle} find v(yn{stage}) at={rest:.9e}"]
                    names += [f"{prefix}y{stage}_{cycle}", f"{prefix}yn{stage}_{cycle}"]

    # integrate every source with its sign over the window
    for name, node in sources.items():
        lines += [f"let p_{name} = -v({node}) * i({name})",
                  f"meas tran e_{name} integ p_{name} from={timing_.start:.9e} to={timing_.stop:.9e}"]
        names.append(f"e_{name}")

    # take the charge of the tested stage's evaluations, and split every source by stage 0's phases
    tested = min(1, stages - 1)
    lines.append(f"let i_pc = -i(vpc{tested})")
    for cycle in range(timing_.warm, timing_.warm + timing_.window):
        begin, end = timing_.phase_window(tested, cycle, 0)
        lines.append(f"meas tran q_{cycle} integ i_pc from={begin:.9e} to={end:.9e}")
        names.append(f"q_{cycle}")
        if split:
            for phase in range(4):
                begin, end = timing_.phase_window(0, cycle, phase)
                for name in sources:
                    lines.append(f"meas tran f_{name}_{phase}_{cycle} integ p_{name} from={begin:.9e} to={end:.9e}")
                    names.append(f"f_{name}_{phase}_{cycle}")
    lines += [".endc", ".end"]
    return Deck("\n".join(lines) + "\n", names, sources, split)


@dataclass
class ChainRun:
    """Figures of one chain run, energies per cycle in J."""
    ramp: float
    stages: int
    pattern: str
    energy: float
    sources: dict
    charge: float
    phases: dict = field(default_factory=dict)
    residuals: tuple = ()
    folder: Path | None = None
    recovered: tuple = ()


def port_order(spec: CellSpec, netlist_text: str) -> list[str]:
    found = ports(netlist_text, spec.name)
    names = {pin.lower(): pin for pin in spec.pins}
    order = [names.get(port.lower()) for port in found]
    if sorted(map(str, order)) != sorted(spec.pins):
        raise ChainError(f"{spec.name} has the ports {found} in its netlist, not {spec.pins}")
    return order


def prepare(netlist: Path, folder: Path, name: str = "cell.spice") -> tuple[str, str]:
    """The netlist text, and the file that a deck in folder includes."""
    netlist = Path(netlist).resolve()
    try:
        text = netlist.read_text()
    except OSError as error:
        raise ChainError(f"{netlist}: cannot read the netlist ({error.strerror})") from None
    if not text.strip():
        raise ChainError(f"{netlist}: the netlist is empty")

    # a CDL names MOS devices M, while the kit's models are subcircuits
    if any(line[:1] in "Mm" for line in text.splitlines()):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(subcircuit(text))
        return text, name
    return text, str(netlist)


def chain_plan(spec: CellSpec, order: list[str], header: str, include: str, vdd: float, ramp: float, stages: int,
               pattern: str, split: bool) -> tuple[Timing, Data, Deck]:
    plan = timing(ramp, stages)
    data = make_data(spec, pattern, stages, plan.cycles)
    return plan, data, chain_deck(spec, order, header, include, vdd, plan, data, split)


def simulate_chain(spec: CellSpec, netlist: Path, header: str, vdd: float, ramp: float, stages: int,
                   pattern: str, folder: Path, init: str | None = None, split: bool = False) -> ChainRun:
    """Run one chain, refuse a wrong evaluation in any stage and cycle, and return its energy per cycle."""
    folder = Path(folder)
    text, include = prepare(netlist, folder)
    plan, data, deck = chain_plan(spec, port_order(spec, text), header, include, vdd, ramp, stages, pattern, split)
    try:
        found = run(folder, deck.text, deck.names, init)
    except SpiceError as error:
        raise ChainError(f"{spec.name} chain of {stages} at T = {ramp:.4g} s: {error}") from None
    return chain_outcome(spec, vdd, plan, data, deck, found, folder, split)


def simulate_chains(spec: CellSpec, netlist: Path, header: str, vdd: float, ramps: list[float], stages: int,
                    pattern: str, folder: Path, init: str | None = None) -> list[ChainRun]:
    """The chains of one length and data pattern at several ramps, in turn in one batch ngspice process, each
    split by phase where simulate_chain would split it; the figures equal those of a process per ramp."""
    folder = Path(folder)
    text, include = prepare(netlist, folder)
    order = port_order(spec, text)
    plans = [chain_plan(spec, order, header, include, vdd, ramp, stages, pattern, is_split(pattern, ramp, stages))
             for ramp in ramps]
    names = [series_name(name, index) for index, (_, _, deck) in enumerate(plans) for name in deck.names]
    try:
        found = run(folder, series([deck.text for _, _, deck in plans]), names, init)
    except SpiceError as error:
        raise ChainError(f"{spec.name} chains of {stages} at T = {', '.join(f'{ramp:.4g}' for ramp in ramps)} s: "
                         f"{error}") from None
    return [chain_outcome(spec, vdd, plan, data, deck, {name: found[series_name(name, index)] for name in deck.names},
                          folder, bool(deck.split))
            for index, (plan, data, deck) in enumerate(plans)]


def chain_outcome(spec: CellSpec, vdd: float, plan: Timing, data: Data, deck: Deck, found: dict, folder: Path,
                  split: bool) -> ChainRun:
    """Judge every stage in every judged cycle of one chain run, and take its energies and levels."""
    ramp, stages, pattern = plan.ramp, plan.stages, data.pattern
    wants = expected(spec, data, stages)
    high, low = STRICT
    for stage in range(stages):
        for cycle in plan.judged(stage):
            y, y_n = found[f"y{stage}_{cycle}"], found[f"yn{stage}_{cycle}"]
            winner, loser = (y, y_n) if wants[stage][cycle] else (y_n, y)
            if not (winner > high * vdd and loser < low * vdd):
                raise ChainError(f"{spec.name} chain of {stages}, {pattern} data, T = {ramp:.4g} s: stage {stage} "
                                 f"evaluates wrongly in cycle {cycle} (Y {y:.3f} V, Y_N {y_n:.3f} V, wants "
                                 f"{int(wants[stage][cycle])}; see {folder})")

    # sum the sources and take the charge per cycle
    window = plan.window
    sources = {name: found[f"e_{name}"] / window for name in deck.sources}
    charge = sum(found[f"q_{cycle}"] for cycle in range(plan.warm, plan.warm + window)) / window
    phases = {}
    if split:
        cycles = range(plan.warm, plan.warm + window)
        for name in deck.sources:
            phases[name] = tuple(sum(found[f"f_{name}_{phase}_{cycle}"] for cycle in cycles) / window
                                 for phase in range(4))
    residuals = residual_levels(found, plan, wants[0])
    recovered = residual_levels(found, plan, wants[0], "c")
    return ChainRun(ramp, stages, pattern, sum(sources.values()), sources, charge, phases, residuals, folder,
                    recovered)


def residual_levels(found: dict, plan: Timing, wants: tuple, prefix: str = "r") -> tuple:
    """The highest level of stage 0's Y and Y_N after a cycle that each output won, at the end of the wait
    (prefix r) or of the recovery (prefix c)."""
    highest = [None, None]
    for cycle in plan.judged(0):
        if f"{prefix}y0_{cycle}" not in found:
            continue
        index = 0 if wants[cycle] else 1
        level = found[f"{prefix}y0_{cycle}" if index == 0 else f"{prefix}yn0_{cycle}"]
        highest[index] = level if highest[index] is None else max(highest[index], level)
    return tuple(highest)


def per_gate(short: ChainRun, long: ChainRun) -> float:
    """(E(N2) - E(N1)) / (N2 - N1): the ends of the chain cancel."""
    if short.stages == long.stages:
        raise ChainError(f"both chains have {short.stages} stages, so their difference holds no gate")
    if short.ramp != long.ramp or short.pattern != long.pattern:
        raise ChainError("the chains of a difference must share their ramp and data")
    return (long.energy - short.energy) / (long.stages - short.stages)


# the fit E(T) = a/T + b + c T

@dataclass(frozen=True)
class Fit:
    a: float
    b: float
    c: float

    def __call__(self, ramp: float) -> float:
        return self.a / ramp + self.b + self.c * ramp


def fit(points: list[tuple[float, float]]) -> Fit:
    """Least squares of a/T + b + c T over (T, E), each point weighted by 1/E."""
    if len(points) < 3:
        raise ChainError(f"a fit of a/T + b + cT needs three ramps or more, not {len(points)}")
    if any(energy <= 0 or ramp <= 0 for ramp, energy in points):
        raise ChainError("a fit in relative terms needs positive ramps and energies")
    rows = [((1 / ramp) / energy, 1 / energy, ramp / energy) for ramp, energy in points]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(3)] for i in range(3)]
    right = [sum(row[i] for row in rows) for i in range(3)]
    return Fit(*solve3(normal, right))


def solve3(matrix: list, right: list) -> list:
    # Gaussian elimination with partial pivoting, scaled by each column's largest entry
    scale = [max(abs(matrix[i][j]) for i in range(3)) or 1.0 for j in range(3)]
    rows = [[matrix[i][j] / scale[j] for j in range(3)] + [right[i]] for i in range(3)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise ChainError("the fit is singular: the ramps do not tell a/T, b and cT apart")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for other in range(3):
            if other != column:
                factor = rows[other][column] / rows[column][column]
                rows[other] = [x - factor * y for x, y in zip(rows[other], rows[column])]
    return [rows[i][3] / rows[i][i] / scale[i] for i in range(3)]


@dataclass(frozen=True)
class Range:
    """The ramps where a/T exceeds b + c T, and the slope of log E over log T between its ends."""
    ramps: list
    slope: float | None

    @property
    def decades(self) -> float:
        return math.log10(self.ramps[-1] / self.ramps[0]) if len(self.ramps) > 1 else 0.0


def adiabatic_range(points: list[tuple[float, float]], curve: Fit, first: float) -> Range:
    """Fix the range from the fit first, then take the slope from the measured ends."""
    inside = [(ramp, energy) for ramp, energy in sorted(points)
              if ramp >= first * (1 - 1e-9) and curve.a / ramp > curve.b + curve.c * ramp]
    if len(inside) < 2:
        return Range([ramp for ramp, _ in inside], None)
    (t1, e1), (t2, e2) = inside[0], inside[-1]
    if e1 <= 0 or e2 <= 0:
        raise ChainError(f"no log slope through energies {e1!r} and {e2!r}")
    return Range([ramp for ramp, _ in inside], math.log(e2 / e1) / math.log(t2 / t1))


# the kit's static gates

def kit_pins(cell: str, netlist_text: str) -> tuple[list[str], list[str], str]:
    """The port order, the inputs and the output of a kit cell."""
    order = ports(netlist_text, cell)
    outputs = [pin for pin in order if pin.upper() in KIT_OUTPUTS]
    inputs = [pin for pin in order if pin.upper() not in KIT_OUTPUTS + KIT_SUPPLIES]
    if len(outputs) != 1 or not inputs or not all(pin in map(str.upper, order) for pin in KIT_SUPPLIES):
        raise ChainError(f"{cell}: cannot tell inputs, output and supplies apart in {order}")
    return order, inputs, outputs[0]


def kit_deck(cell: str, order: list[str], inputs: list[str], out: str, header: str, includes: list[str],
             vdd: float, ramp: float, words: list[tuple], start: int, window: int) -> Deck:
    """One kit gate with buffered inputs, one new word per four ramps and one load gate, on its own VDD."""
    period = 4 * ramp
    edge = KIT_EDGE_NS * 1e-9
    lines = [f"{cell} single gate, ramp {ramp:.4e} s", header.rstrip("\n"), *[f".include {path}" for path in includes],
             f"vdd_dut vdd_dut 0 {vdd}", f"vdd_aux vdd_aux 0 {vdd}", "vss vss 0 0"]

    # buffer every input from its own ideal source
    for index, pin in enumerate(inputs):
        points, level = [(0.0, 0.0)], 0.0
        for word, bits in enumerate(words):
            new = vdd if bits[index] else 0.0
            if new != level:
                points += [(word * period, level), (word * period + edge, new)]
                level = new
        text = " ".join(f"{time:.9e} {value:g}" for time, value in points if time >= 0)
        lines.append(f"v_{pin.lower()} src_{pin.lower()} 0 pwl({text})")
        lines.append(f"xdrv_{pin.lower()} drv_{pin.lower()} src_{pin.lower()} vdd_aux vss sg13g2_buf_1")

    # place the gate on its own VDD and one load gate on its output
    nets = {pin: f"drv_{pin.lower()}" for pin in inputs}
    nets.update({out: "out", "VDD": "vdd_dut", "VSS": "vss"})
    lines.append(f"xdut {' '.join(nets[pin] for pin in order)} {cell}")
    load = {pin: ("out" if pin == inputs[0] else "vss") for pin in inputs}
    load.update({out: "load_out", "VDD": "vdd_aux", "VSS": "vss"})
    lines.append(f"xload {' '.join(load[pin] for pin in order)} {cell}")

    stop = (start + window) * period
    lines += [f".options reltol={RELTOL:g} trtol={TRTOL:g}", ".option method=gear", ".control", "set num_threads=1",
              f"tran {ramp / STEPS_PER_RAMP:.6e} {stop + ramp / 10:.9e} 0 {ramp / MAX_STEPS_PER_RAMP:.6e}",
              "let p_dut = -v(vdd_dut) * i(vdd_dut)",
              f"meas tran e_dut integ p_dut from={start * period:.9e} to={stop:.9e}"]
    names = ["e_dut"]
    for word in range(1, start + window):
        lines.append(f"meas tran out_{word} find v(out) at={(word + 1) * period - ramp / 10:.9e}")
        names.append(f"out_{word}")
    lines += [".endc", ".end"]
    return Deck("\n".join(lines) + "\n", names, {"vdd_dut": "vdd_dut"})


def kit_netlists(cell: str, extracted: Path) -> list[Path]:
    """The netlists of a kit gate, the gate's own first: an extracted kit cell, or a composite and its parts."""
    if cell in COMPOSITES:
        return [COMPOSITE_FOLDER / f"{cell}.spice"] + [Path(extracted) / f"{part}.spice" for part in COMPOSITES[cell]]
    return [Path(extracted) / f"{cell}.spice"]


@dataclass(frozen=True)
class KitPlan:
    """What every deck of one kit gate shares: its function, pins, netlists, header and supply."""
    cell: str
    function: str
    order: list
    inputs: list
    out: str
    header: str
    includes: list
    vdd: float

    def deck(self, ramp: float, words: list[tuple]) -> Deck:
        if len(words[0]) != len(self.inputs):
            raise ChainError(f"{self.cell} has {len(self.inputs)} inputs, and the words have {len(words[0])} bits")
        return kit_deck(self.cell, self.order, self.inputs, self.out, self.header, self.includes, self.vdd, ramp,
                        words, 1, len(words) - 1)


def kit_plan(cell: str, netlist: Path | list, driver: Path, header: str, vdd: float, folder: Path) -> KitPlan:
    """The shared part of a kit gate's runs, from its netlists, which it prepares in folder."""
    function = KIT_FUNCTIONS.get(cell)
    if function is None:
        raise ChainError(f"{cell}: no function known for this kit cell")
    netlists = [Path(path) for path in (netlist if isinstance(netlist, (list, tuple)) else [netlist])]
    text, include = prepare(netlists[0], folder)
    includes = [include]
    for index, path in enumerate(netlists[1:] + [Path(driver)]):
        if path.resolve() not in [known.resolve() for known in netlists[:index + 1]]:
            includes.append(prepare(path, folder, f"part{index}.spice")[1])
    order, inputs, out = kit_pins(cell, text)
    return KitPlan(cell, function, order, inputs, out, header, includes, vdd)


def simulate_kit(cell: str, netlist: Path | list, driver: Path, header: str, vdd: float, ramp: float,
                 words: list[tuple], folder: Path, init: str | None = None) -> float:
    """Energy per word in J that a kit gate draws from its own VDD, with every word's output checked."""
    folder = Path(folder)
    plan = kit_plan(cell, netlist, driver, header, vdd, folder)
    deck = plan.deck(ramp, words)
    try:
        found = run(folder, deck.text, deck.names, init)
    except SpiceError as error:
        raise ChainError(f"{cell} at T = {ramp:.4g} s: {error}") from None
    return kit_outcome(cell, plan, vdd, ramp, words, found, folder)


def simulate_kits(cell: str, netlist: Path | list, driver: Path, header: str, vdd: float, ramps: list[float],
                  words: list[list[tuple]], folder: Path, init: str | None = None) -> list[float]:
    """simulate_kit at several ramps, each with its own words, in turn in one batch ngspice process."""
    folder = Path(folder)
    plan = kit_plan(cell, netlist, driver, header, vdd, folder)
    decks = [plan.deck(ramp, own) for ramp, own in zip(ramps, words)]
    names = [series_name(name, index) for index, deck in enumerate(decks) for name in deck.names]
    try:
        found = run(folder, series([deck.text for deck in decks]), names, init)
    except SpiceError as error:
        raise ChainError(f"{cell} at T = {', '.join(f'{ramp:.4g}' for ramp in ramps)} s: {error}") from None
    return [kit_outcome(cell, plan, vdd, ramp, own, {name: found[series_name(name, index)] for name in deck.names},
                        folder)
            for index, (ramp, own, deck) in enumerate(zip(ramps, words, decks))]


def kit_outcome(cell: str, plan: KitPlan, vdd: float, ramp: float, words: list[tuple], found: dict,
                folder: Path) -> float:
    # check the output of every word after the first
    for word in range(1, len(words)):
        want = evaluate(plan.function, {pin.upper(): bit for pin, bit in zip(plan.inputs, words[word])})
        level = found[f"out_{word}"]
        if not (level > 0.9 * vdd if want else level < 0.1 * vdd):
            raise ChainError(f"{cell} at T = {ramp:.4g} s: word {word} gives {level:.3f} V, wants {int(want)} "
                             f"(see {folder})")
    return found["e_dut"] / (len(words) - 1)


# the whole sweep of one cell at one corner

FANOUT_RAMPS_NS = (1.0, 10.0)
TESTED_STAGE = 1


@dataclass
class CellEnergy:
    """Energy per gate and cycle of one cell at one corner, with the kit's gate beside it."""
    cell: str
    corner: str
    vdd: float
    first_ns: float
    ramps: list
    chains: dict = field(default_factory=dict)
    kit_cell: str = ""
    kit: dict = field(default_factory=dict)
    patterns: tuple = PATTERNS
    kit_words: dict = field(default_factory=dict)

    def per_gate(self, pattern: str) -> list[tuple[float, float]]:
        return [(ramp, per_gate(*self.chains[(pattern, ramp)])) for ramp in self.ramps]

    def own_pc(self) -> list[tuple[float, float]]:
        # the tested stage's own PC in the long chain, so the fan-out's loss stays out of R_GATE
        return [(ramp, self.chains[("random", ramp)][1].sources[f"vpc{TESTED_STAGE}"]) for ramp in self.ramps]

    def capacitance(self) -> float:
        """Charge of the tested stage's evaluations over VDD, at the longest ramp up to 10 ns."""
        ramp = max(ramp for ramp in self.ramps if ramp <= LONGEST_NS * 1e-9 * (1 + 1e-9))
        return self.chains[("random", ramp)][1].charge / self.vdd

    def fanout(self, ramp_ns: float) -> ChainRun:
        ramp = min(self.ramps, key=lambda value: abs(value - ramp_ns * 1e-9))
        if abs(ramp - ramp_ns * 1e-9) > 1e-3 * ramp:
            raise ChainError(f"{self.cell} at {self.corner}: the sweep has no ramp of {ramp_ns:g} ns")
        return self.chains[("random", ramp)][0]


def kit_words(spec: CellSpec, inputs: int, cycles: int) -> list[tuple]:
    # the random data of the chain's first stage: its chained bit, then its side bits
    data = make_data(spec, "random", LONG_CHAIN, cycles)
    words = [(data.chained[cycle],) + data.side_bits(0, cycle) for cycle in range(cycles)]
    if inputs > len(words[0]):
        raise ChainError(f"the kit gate has {inputs} inputs and the PFAL cell only {len(words[0])} pairs")
    return [word[:inputs] for word in words]


def run_data(spec: CellSpec, pattern: str, ramp: float, stages: int) -> Data:
    """The data of one chain run."""
    return make_data(spec, pattern, stages, timing(ramp, stages).cycles)


def is_split(pattern: str, ramp: float, stages: int) -> bool:
    """Whether a chain run also splits its sources by phase: the short random chain at the fan-out ramps."""
    fanout = [ramp_ns * 1e-9 for ramp_ns in FANOUT_RAMPS_NS]
    return stages == SHORT_CHAIN and pattern == "random" and any(abs(ramp - t) < 1e-3 * t for t in fanout)


def chain_folder(folder: Path, pattern: str, ramp: float, stages: int) -> Path:
    return Path(folder) / f"{pattern}_{ramp * 1e9:.4g}ns_{stages}"


def kit_run_words(spec: CellSpec, inputs: int, ramp: float) -> list[tuple]:
    """The words of one kit gate run: those of the long chain's first stage over its window, and the one before."""
    plan = timing(ramp, LONG_CHAIN)
    return kit_words(spec, inputs, plan.cycles)[plan.warm - 1:plan.warm + plan.window]


def kit_inputs(cell: str, netlist: Path, folder: Path) -> int:
    return len(kit_pins(cell, prepare(netlist, folder)[0])[1])


def measure_cell(spec: CellSpec, corner: str, vdd: float, first_ns: float, netlist: Path, header: str,
                 folder: Path, kit_cell: str, kit_netlist: Path | list, driver: Path, init: str | None = None,
                 workers: int | None = None, patterns: tuple = PATTERNS, done: dict | None = None) -> CellEnergy:
    """Both chains at every ramp and pattern, and the kit gate at every ramp, side by side.

    done holds chain runs made already, by (pattern, ramp, stages), which are taken as they are.
    """
    with ThreadPoolExecutor(max_workers=workers or cores()) as pool:
        return start_cell(spec, corner, vdd, first_ns, netlist, header, folder, kit_cell, kit_netlist, driver,
                          pool, init, patterns, done)()


def start_cell(spec: CellSpec, corner: str, vdd: float, first_ns: float, netlist: Path, header: str,
               folder: Path, kit_cell: str, kit_netlist: Path | list, driver: Path, pool: Executor,
               init: str | None = None, patterns: tuple = PATTERNS, done: dict | None = None) -> Callable:
    """Submit the runs of measure_cell to pool, and return the call that collects them into a CellEnergy."""
    folder = Path(folder)
    if "random" not in patterns or not set(patterns) <= set(PATTERNS):
        raise ChainError(f"the patterns {patterns} must hold random data and no other than {', '.join(PATTERNS)}")
    ramps = [ramp_ns * 1e-9 for ramp_ns in sweep(first_ns)]
    result = CellEnergy(spec.name, corner, vdd, first_ns, ramps, kit_cell=kit_cell, patterns=tuple(patterns))
    primary = kit_netlist[0] if isinstance(kit_netlist, (list, tuple)) else kit_netlist
    inputs = kit_inputs(kit_cell, primary, folder)
    done = done or {}

    # run each pattern and chain length, and the kit gate, as one batch process over the ramps not done yet,
    # the long chains first, so that no core waits at the end
    series = {}
    for stages in (LONG_CHAIN, SHORT_CHAIN):
        for pattern in patterns:
            todo = [ramp for ramp in ramps if (pattern, ramp, stages) not in done]
            if todo:
                series[(pattern, stages)] = (todo, pool.submit(simulate_chains, spec, netlist, header, vdd, todo,
                                                               stages, pattern, folder / f"{pattern}_{stages}", init))
    result.kit_words = {ramp: kit_run_words(spec, inputs, ramp) for ramp in ramps}
    kits = pool.submit(simulate_kits, kit_cell, kit_netlist, driver, header, vdd, ramps,
                       [result.kit_words[ramp] for ramp in ramps], folder / kit_cell, init)

    def collect() -> CellEnergy:
        found = dict(done)
        for _, job in series.values():
            for chained in job.result():
                found[(chained.pattern, chained.ramp, chained.stages)] = chained
        for pattern in patterns:
            for ramp in ramps:
                result.chains[(pattern, ramp)] = (found[(pattern, ramp, SHORT_CHAIN)],
                                                  found[(pattern, ramp, LONG_CHAIN)])
        result.kit = dict(zip(ramps, kits.result()))
        return result

    return collect
