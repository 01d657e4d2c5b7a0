"""Four-phase energy of PFAL chains and of kit gates"""

import itertools
import math
import random
import threading
from collections.abc import Callable
from concurrent.futures import Executor, Future, ThreadPoolExecutor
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
# a kit gate switches only at its input edges, which the step control follows, so its step is bounded by T/10:
# within 0.02 fJ of every pair's energy at T/100 for the majority peer, 2.7 times faster
KIT_STEPS_PER_RAMP = 10
LONGEST_NS = 10.0
TAIL_NS = (100.0, 1000.0)
KIT_RAMPS_NS = (1.0, 10.0)
LOSS_RAMPS_NS = (10.0, 100.0)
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


def crossed(spec: CellSpec) -> bool:
    """Whether each stage takes the previous stage's outputs crossed, Y_N on its true chained input and Y on the
    complement, because with random side inputs the plain chain would settle to a constant."""
    sides = list(itertools.product((False, True), repeat=len(spec.inputs) - 1))
    low, high = (sum(output(spec, bit, state) for state in sides) / len(sides) for bit in (False, True))

    # the chained input is 1 with probability p, and the output with low + (high - low) p
    gain = high - low
    if abs(gain) > 1 - 1e-9:
        return False
    plain = low / (1 - gain)
    if 1e-9 < plain < 1 - 1e-9:
        return False
    complement = (1 - low) / (1 + gain)
    if not 1e-9 < complement < 1 - 1e-9:
        raise ChainError(f"{spec.name}: its chained input settles to a constant in either polarity")
    return True


def sensitising_sides(spec: CellSpec) -> tuple:
    # hold the side pairs where the output follows the chained input
    for sides in itertools.product((True, False), repeat=len(spec.inputs) - 1):
        if output(spec, True, sides) != output(spec, False, sides):
            return sides
    raise ChainError(f"{spec.name}: no side state lets {spec.inputs[0][0]} reach the output")


def balanced_bits(generator: random.Random, period: int) -> list[bool]:
    """A random periodic bit sequence with as many ones as zeros and a change in half of its cycles: the ones
    and the zeros each fall into period/4 runs of random lengths, and the whole is turned by a random shift."""
    runs = period // 4

    def lengths(total: int) -> list[int]:
        cuts = sorted(generator.sample(range(1, total), runs - 1))
        return [end - begin for begin, end in zip([0] + cuts, cuts + [total])]

    bits = []
    for ones, zeros in zip(lengths(period // 2), lengths(period // 2)):
        bits += [True] * ones + [False] * zeros
    shift = generator.randrange(period)
    return bits[shift:] + bits[:shift]


def make_data(spec: CellSpec, pattern: str, stages: int, cycles: int, seed: int | None = None,
              period: int | None = None, offset: int = 0) -> Data:
    """The data of every cycle. Without a period the random bits are independent in every cycle; with one,
    each input repeats a balanced sequence of that period (balanced_bits), counted from offset, so that no
    input of a short window stays at one level."""
    if pattern == "random":
        generator = random.Random(SEED if seed is None else seed)

        def bits() -> tuple:
            if period is None:
                return tuple(generator.random() < 0.5 for _ in range(cycles))
            base = balanced_bits(generator, period)
            return tuple(base[(cycle - offset) % period] for cycle in range(cycles))

        chained = bits()
        sides = tuple(tuple(bits() for _ in spec.inputs[1:]) for _ in range(stages))
    elif pattern == "alternating":
        chained = tuple(cycle % 2 == 0 for cycle in range(cycles))
        held = sensitising_sides(spec)
        sides = tuple(tuple((bit,) * cycles for bit in held) for _ in range(stages))
    else:
        raise ChainError(f"no data pattern {pattern!r}; use {' or '.join(PATTERNS)}")
    return Data(pattern, chained, sides)


def plan_data(spec: CellSpec, pattern: str, plan: "Timing", seed: int | None = None) -> Data:
    """The data of a chain run, whose random words repeat with the window, so that the window holds one whole
    period and every node stores the same energy at its two ends."""
    return make_data(spec, pattern, plan.stages, plan.cycles, seed, plan.window, plan.warm)


def output(spec: CellSpec, chained: bool, sides: tuple) -> bool:
    levels = {}
    for (true, complement), bit in zip(spec.inputs, (chained,) + tuple(sides)):
        levels[true], levels[complement] = bool(bit), not bit
    return evaluate(spec.function, levels)


def propagate(spec: CellSpec, data: Data, stages: int) -> tuple[list[list[tuple]], list[tuple]]:
    """The word on the true input of each pair, chained input first, and the output, of every stage in every
    cycle."""
    flip = crossed(spec)
    words, outputs, chained = [], [], data.chained
    for stage in range(stages):
        words.append([(chained[cycle],) + data.side_bits(stage, cycle) for cycle in range(len(chained))])
        outputs.append(tuple(output(spec, word[0], word[1:]) for word in words[-1]))
        chained = tuple(bit != flip for bit in outputs[-1])
    return words, outputs


def expected(spec: CellSpec, data: Data, stages: int) -> list[tuple]:
    """The output of every stage in every cycle."""
    return propagate(spec, data, stages)[1]


def inputs_seen(spec: CellSpec, data: Data, stages: int) -> list[list[tuple]]:
    """The word on the true input of each pair, chained input first, of every stage in every cycle."""
    return propagate(spec, data, stages)[0]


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

    @property
    def middle(self) -> float:
        return 4 * (self.warm + self.window // 2) * self.ramp

    def judged(self, stage: int) -> list[int]:
        # from cycle 1, since cycle 0 starts from a fresh latch, to the last hold before the stop
        return [cycle for cycle in range(1, self.cycles) if self.end_of_hold(stage, cycle) <= self.stop]


def timing(ramp: float, stages: int, window: int | None = None) -> Timing:
    window = WINDOW_CYCLES if window is None else window
    if window < 4 or window % 4:
        raise ChainError(f"a window of {window} cycles is not a whole number of four cycles, so its words cannot "
                         f"be balanced and its halves cannot be equal")
    return Timing(ramp, stages, 1 + math.ceil(stages / 4), window)


@dataclass(frozen=True)
class Deck:
    text: str
    names: list
    sources: dict
    split: bool = False
    devices: tuple = ()


DEVICE_KINDS = ("evaluate", "latch_n", "latch_p")


@dataclass(frozen=True)
class Device:
    """A MOS device of a cell, by its instance name in ngspice, its model and its part of the gate."""
    name: str
    model: str
    kind: str

    def vector(self, stage: int, what: str) -> str:
        # the kit's MOS subcircuits hold one PSP instance named N and the model's name
        return f"@n.x{stage}.{self.name}.n{self.model}[{what}]"


def cell_devices(spec: CellSpec, netlist_text: str) -> tuple:
    """The MOS devices of the cell's subcircuit: latch pMOS, latch nMOS (gate on an output) and evaluation
    devices (gate on an input)."""
    inside, found = False, []
    outputs = {pin.upper() for pin in spec.outputs}
    inputs = {pin.upper() for pair in spec.inputs for pin in pair}
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == spec.name
            continue
        if words[0].lower() == ".ends":
            inside = False
        if not inside or words[0][:1] not in "MmXx" or len(words) < 6:
            continue
        model = words[5].lower()
        if "mos" not in model:
            continue
        name = ("x" + words[0] if words[0][:1] in "Mm" else words[0]).lower()
        gate = words[2].upper()
        if "pmos" in model:
            kind = "latch_p"
        elif gate in outputs:
            kind = "latch_n"
        elif gate in inputs:
            kind = "evaluate"
        else:
            raise ChainError(f"{spec.name}: the nMOS {words[0]} has its gate on {words[2]}, neither an input nor "
                             f"an output")
        found.append(Device(name, model, kind))
    return tuple(found)


def chain_deck(spec: CellSpec, order: list[str], header: str, include: str, vdd: float, timing_: Timing,
               data: Data, split: bool = False, devices: tuple = ()) -> Deck:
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
        previous = (f"yn{stage}", f"y{stage}") if crossed(spec) else (f"y{stage}", f"yn{stage}")

    lines += [f".options reltol={RELTOL:g} trtol={TRTOL:g}", ".option method=gear", ".control", "set num_threads=1"]
    if devices:
        lines.append("save all " + " ".join(device.vector(stage, what) for stage in range(stages)
                                            for device in devices for what in ("ids", "vds")))
    lines.append(f"tran {ramp / STEPS_PER_RAMP:.6e} {timing_.stop + 2 * ramp:.9e} 0 {ramp / MAX_STEPS_PER_RAMP:.6e}")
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

    # integrate every source with its sign over the window and over each half of it
    for name, node in sources.items():
        lines += [f"let p_{name} = -v({node}) * i({name})",
                  f"meas tran e_{name} integ p_{name} from={timing_.start:.9e} to={timing_.stop:.9e}",
                  f"meas tran h0_{name} integ p_{name} from={timing_.start:.9e} to={timing_.middle:.9e}",
                  f"meas tran h1_{name} integ p_{name} from={timing_.middle:.9e} to={timing_.stop:.9e}"]
        names += [f"e_{name}", f"h0_{name}", f"h1_{name}"]

    # integrate the channel loss |ids vds| of every device over each phase of its own stage
    for stage in range(stages if devices else 0):
        shift = f"(time - {(stage + 1) * ramp:.9e})"
        lines.append(f"let ph{stage} = floor({shift} / {ramp:.9e}) - 4 * floor({shift} / {4 * ramp:.9e})")
        for phase in range(4):
            lines.append(f"let m{stage}_{phase} = ph{stage} eq {phase}")
        for index, device in enumerate(devices):
            lines.append(f"let l{stage}_{index} = abs({device.vector(stage, 'ids')} * {device.vector(stage, 'vds')})")
            for phase in range(4):
                lines += [f"let w{stage}_{index}_{phase} = l{stage}_{index} * m{stage}_{phase}",
                          f"meas tran d{stage}_{index}_{phase} integ w{stage}_{index}_{phase} "
                          f"from={timing_.start:.9e} to={timing_.stop:.9e}"]
                names.append(f"d{stage}_{index}_{phase}")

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
    return Deck("\n".join(lines) + "\n", names, sources, split, tuple(devices))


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
    halves: tuple = ()
    losses: dict = field(default_factory=dict)

    def loss(self, kind: str, phase: int) -> float:
        """The channel loss per cycle of one kind of device in one phase, summed over every stage."""
        return sum(value for (_, own, step), value in self.losses.items() if own == kind and step == phase)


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
               pattern: str, split: bool, devices: tuple = ()) -> tuple[Timing, Data, Deck]:
    plan = timing(ramp, stages)
    data = plan_data(spec, pattern, plan)
    return plan, data, chain_deck(spec, order, header, include, vdd, plan, data, split, devices)


def simulate_chain(spec: CellSpec, netlist: Path, header: str, vdd: float, ramp: float, stages: int,
                   pattern: str, folder: Path, init: str | None = None, split: bool = False,
                   losses: bool = False) -> ChainRun:
    """Run one chain, refuse a wrong evaluation in any stage and cycle, and return its energy per cycle; split
    takes every source by phase, and losses the channel loss of every device."""
    folder = Path(folder)
    text, include = prepare(netlist, folder)
    devices = cell_devices(spec, text) if losses else ()
    plan, data, deck = chain_plan(spec, port_order(spec, text), header, include, vdd, ramp, stages, pattern, split,
                                  devices)
    try:
        found = run(folder, deck.text, deck.names, init)
    except SpiceError as error:
        raise ChainError(f"{spec.name} chain of {stages} at T = {ramp:.4g} s: {error}") from None
    return chain_outcome(spec, vdd, plan, data, deck, found, folder)


def simulate_chains(spec: CellSpec, netlist: Path, header: str, vdd: float, ramps: list[float], stages: int,
                    pattern: str, folder: Path, init: str | None = None) -> list[ChainRun]:
    """The chains of one length and data pattern at several ramps, in turn in one batch ngspice process, each
    split by phase and by device where is_split and has_losses say; the figures equal those of a process per
    ramp."""
    folder = Path(folder)
    text, include = prepare(netlist, folder)
    order = port_order(spec, text)
    devices = cell_devices(spec, text)
    plans = [chain_plan(spec, order, header, include, vdd, ramp, stages, pattern, is_split(pattern, ramp, stages),
                        devices if has_losses(pattern, ramp) else ()) for ramp in ramps]
    names = [series_name(name, index) for index, (_, _, deck) in enumerate(plans) for name in deck.names]
    try:
        found = run(folder, series([deck.text for _, _, deck in plans]), names, init)
    except SpiceError as error:
        raise ChainError(f"{spec.name} chains of {stages} at T = {', '.join(f'{ramp:.4g}' for ramp in ramps)} s: "
                         f"{error}") from None
    return [chain_outcome(spec, vdd, plan, data, deck, {name: found[series_name(name, index)] for name in deck.names},
                          folder)
            for index, (plan, data, deck) in enumerate(plans)]


def chain_outcome(spec: CellSpec, vdd: float, plan: Timing, data: Data, deck: Deck, found: dict,
                  folder: Path) -> ChainRun:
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
    if deck.split:
        cycles = range(plan.warm, plan.warm + window)
        for name in deck.sources:
            phases[name] = tuple(sum(found[f"f_{name}_{phase}_{cycle}"] for cycle in cycles) / window
                                 for phase in range(4))
    residuals = residual_levels(found, plan, wants[0])
    recovered = residual_levels(found, plan, wants[0], "c")
    half = window // 2
    halves = tuple(sum(found[f"h{index}_{name}"] for name in deck.sources) / half for index in range(2))

    # add up the channel loss of each kind of device in each stage and phase
    losses = {}
    for stage in range(stages if deck.devices else 0):
        for index, device in enumerate(deck.devices):
            for phase in range(4):
                key = (stage, device.kind, phase)
                losses[key] = losses.get(key, 0.0) + found[f"d{stage}_{index}_{phase}"] / window
    return ChainRun(ramp, stages, pattern, sum(sources.values()), sources, charge, phases, residuals, folder,
                    recovered, halves, losses)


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


def uncertainty(short: ChainRun, long: ChainRun) -> float:
    """The difference between the per gate energies of the two halves of the window, taken as positive."""
    per_gate(short, long)
    if len(short.halves) != 2 or len(long.halves) != 2:
        raise ChainError(f"the chains at T = {short.ramp:.4g} s have no energies of the halves of their window")
    first, second = ((long.halves[index] - short.halves[index]) / (long.stages - short.stages) for index in (0, 1))
    return abs(first - second)


def loss_split(short: ChainRun, long: ChainRun) -> dict:
    """The channel loss per gate and cycle of each kind of device in each phase, (kind, phase) to J, as the
    difference of the chains like per_gate."""
    per_gate(short, long)
    if not short.losses or not long.losses:
        raise ChainError(f"the chains at T = {short.ramp:.4g} s did not take the loss of each device")
    return {(kind, phase): (long.loss(kind, phase) - short.loss(kind, phase)) / (long.stages - short.stages)
            for kind in DEVICE_KINDS for phase in range(4)}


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


def log_slope(first: tuple[float, float], last: tuple[float, float]) -> float:
    """The slope of log E over log T between two points (T, E)."""
    (t1, e1), (t2, e2) = first, last
    if e1 <= 0 or e2 <= 0:
        raise ChainError(f"no log slope through energies {e1!r} and {e2!r}")
    return math.log(e2 / e1) / math.log(t2 / t1)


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
    return Range([ramp for ramp, _ in inside], log_slope(inside[0], inside[-1]))


# the kit's static gates

def de_bruijn(width: int) -> list[tuple]:
    """Words of width bits in which every ordered pair of words follows once: the cyclic de Bruijn sequence of
    order 2 over the 2^width words, with its first word repeated at the end."""
    if width < 1:
        raise ChainError(f"no words of {width} bits")
    size = 2 ** width
    symbols, prefix = [], [0, 0, 0]

    # join the Lyndon words of length 1 and 2, in lexicographic order
    def extend(length: int, period: int) -> None:
        if length > 2:
            if 2 % period == 0:
                symbols.extend(prefix[1:period + 1])
            return
        prefix[length] = prefix[length - period]
        extend(length + 1, period)
        for symbol in range(prefix[length - period] + 1, size):
            prefix[length] = symbol
            extend(length + 1, length)

    extend(1, 1)
    symbols.append(symbols[0])
    return [tuple(bool(symbol >> (width - 1 - bit) & 1) for bit in range(width)) for symbol in symbols]


def word_pairs(words: list[tuple]) -> list[tuple]:
    """Each word with the one before it, from the second word on."""
    return [(words[index - 1], words[index]) for index in range(1, len(words))]


@dataclass(frozen=True)
class KitRun:
    """A kit gate's energy from its VDD for each word, each word with the one before it, in J."""
    ramp: float
    words: tuple
    energies: tuple

    def pairs(self) -> dict:
        found = {}
        for pair, energy in zip(word_pairs(list(self.words)), self.energies):
            if pair in found:
                raise ChainError(f"the kit's words hold the pair {pair} twice")
            found[pair] = energy
        return found

    def uniform(self) -> float:
        """The mean over every ordered pair of words: the exact average over uniformly random words."""
        pairs = self.pairs()
        width = len(self.words[0])
        if len(pairs) != 4 ** width:
            raise ChainError(f"the kit's words hold {len(pairs)} of the {4 ** width} pairs of {width}-bit words")
        return sum(pairs.values()) / len(pairs)

    def weighted(self, counts: dict) -> float:
        """The mean over pairs of words, each weighted by how often it occurs in counts."""
        pairs = self.pairs()
        total = sum(counts.values())
        if total <= 0:
            raise ChainError("no pairs of words to weight the kit's energies with")
        if missing := [pair for pair in counts if pair not in pairs]:
            raise ChainError(f"the kit's run holds no pair {missing[0]}")
        return sum(pairs[pair] * count for pair, count in counts.items()) / total

    def toggles(self, function: str, inputs: list) -> int:
        """How often the output changes from word to word."""
        levels = [evaluate(function, {pin.upper(): bit for pin, bit in zip(inputs, word)}) for word in self.words]
        return sum(before != after for before, after in zip(levels, levels[1:]))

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
              f"tran {ramp / STEPS_PER_RAMP:.6e} {stop + ramp / 10:.9e} 0 {ramp / KIT_STEPS_PER_RAMP:.6e}",
              "let p_dut = -v(vdd_dut) * i(vdd_dut)"]
    names = []
    for word in range(1, start + window):
        lines.append(f"meas tran out_{word} find v(out) at={(word + 1) * period - ramp / 10:.9e}")
        names.append(f"out_{word}")
        if word >= start:
            lines.append(f"meas tran e_w{word} integ p_dut from={word * period:.9e} to={(word + 1) * period:.9e}")
            names.append(f"e_w{word}")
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
                 words: list[tuple], folder: Path, init: str | None = None) -> KitRun:
    """The energy of each word after the first that a kit gate draws from its own VDD, with every word's output
    checked."""
    folder = Path(folder)
    plan = kit_plan(cell, netlist, driver, header, vdd, folder)
    deck = plan.deck(ramp, words)
    try:
        found = run(folder, deck.text, deck.names, init)
    except SpiceError as error:
        raise ChainError(f"{cell} at T = {ramp:.4g} s: {error}") from None
    return kit_outcome(cell, plan, vdd, ramp, words, found, folder)


def simulate_kits(cell: str, netlist: Path | list, driver: Path, header: str, vdd: float, ramps: list[float],
                  words: list[list[tuple]], folder: Path, init: str | None = None) -> list[KitRun]:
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
                folder: Path) -> KitRun:
    # check the output of every word after the first
    for word in range(1, len(words)):
        want = evaluate(plan.function, {pin.upper(): bit for pin, bit in zip(plan.inputs, words[word])})
        level = found[f"out_{word}"]
        if not (level > 0.9 * vdd if want else level < 0.1 * vdd):
            raise ChainError(f"{cell} at T = {ramp:.4g} s: word {word} gives {level:.3f} V, wants {int(want)} "
                             f"(see {folder})")
    return KitRun(ramp, tuple(tuple(word) for word in words),
                  tuple(found[f"e_w{word}"] for word in range(1, len(words))))


# the static currents of a cell

# the static power is taken at these fractions of each phase's moving level, and Simpson's rule over them
# gives the mean over the phase
LEAKAGE_LEVELS = (0.0, 0.5, 1.0)
SIMPSON = (1 / 6, 4 / 6, 1 / 6)


def static_state(phase: int, fraction: float, vdd: float) -> tuple[float, float]:
    """The level of PC and the scale of the word's high input rails in one phase of a gate in a chain, at a
    fraction of the level that moves in it: the inputs (the stage before) lead the gate by one phase, so they
    are high while PC rises, fall while PC holds, stay low while PC falls and rise while PC waits."""
    return {0: (fraction * vdd, 1.0), 1: (vdd, 1 - fraction), 2: ((1 - fraction) * vdd, 0.0),
            3: (0.0, fraction)}[phase]


def leakage_deck(spec: CellSpec, order: list[str], header: str, include: str, vdd: float) -> tuple[str, list]:
    """One copy of the cell for every input word, phase and level, each on its own sources, the static power
    that each copy draws from all of them, and its outputs."""
    lines = [f"{spec.name} static currents", header.rstrip("\n"), f".include {include}", "vss vss 0 0"]
    control, names, nodeset = [], [], []
    y, y_n = spec.outputs
    for index, word in enumerate(itertools.product((False, True), repeat=len(spec.inputs))):
        high = output(spec, word[0], word[1:])
        for phase in range(4):
            for step, fraction in enumerate(LEAKAGE_LEVELS):
                level, scale = static_state(phase, fraction, vdd)
                copy = f"{index}_{phase}_{step}"
                nets = {y: f"y_{copy}", y_n: f"yn_{copy}", "PC": f"pc_{copy}", "VSS": "vss"}
                lines.append(f"vpc_{copy} pc_{copy} 0 {level:.6g}")
                power = [f"-v(pc_{copy}) * i(vpc_{copy})"]
                for (true, complement), bit in zip(spec.inputs, word):
                    for pin, on in ((true, bit), (complement, not bit)):
                        node = f"i{copy}_{pin.lower()}"
                        lines.append(f"v{node} {node} 0 {scale * vdd if on else 0:.6g}")
                        power.append(f"-v({node}) * i(v{node})")
                        nets[pin] = node
                lines.append(f"x{copy} {' '.join(nets[pin] for pin in order)} {spec.name}")

                # start the latch on the side that the evaluation set, since the op has a second solution in
                # which the latch holds the losing side against the evaluation devices
                nodeset += [f"v(y_{copy})={level if high else 0:.6g}", f"v(yn_{copy})={0 if high else level:.6g}"]
                control += [f"let s_{copy} = {' + '.join(power)}", f"print s_{copy}"]
                names.append(f"s_{copy}")

        # read the outputs of the copy that holds the word with PC at VDD
        copy = f"{index}_1_0"
        control += [f"let oy_{index} = v(y_{copy})", f"let on_{index} = v(yn_{copy})", f"print oy_{index} on_{index}"]
        names += [f"oy_{index}", f"on_{index}"]
    lines += [".nodeset " + " ".join(nodeset), ".options reltol=1e-6", ".control", "set num_threads=1", "op",
              *control, ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def simulate_leakage(spec: CellSpec, netlist: Path, header: str, vdd: float, folder: Path,
                     init: str | None = None) -> dict:
    """The static power in W that the cell draws in every input word, in each phase at each of LEAKAGE_LEVELS,
    word to four tuples of powers; a copy with PC at VDD whose outputs do not hold the word's value fails."""
    folder = Path(folder)
    text, include = prepare(netlist, folder)
    deck, names = leakage_deck(spec, port_order(spec, text), header, include, vdd)
    try:
        found = run(folder, deck, names, init)
    except SpiceError as error:
        raise ChainError(f"{spec.name} static currents: {error}") from None
    words = list(itertools.product((False, True), repeat=len(spec.inputs)))
    high, low = STRICT
    for index, word in enumerate(words):
        y, y_n = found[f"oy_{index}"], found[f"on_{index}"]
        winner, loser = (y, y_n) if output(spec, word[0], word[1:]) else (y_n, y)
        if not (winner > high * vdd and loser < low * vdd):
            raise ChainError(f"{spec.name} static currents: with PC at VDD and the word {word} the outputs rest at "
                             f"Y {y:.3f} V and Y_N {y_n:.3f} V (see {folder})")
    return {word: tuple(tuple(found[f"s_{index}_{phase}_{step}"] for step in range(len(LEAKAGE_LEVELS)))
                        for phase in range(4))
            for index, word in enumerate(words)}


def leakage_energy(static: dict, counts: dict, ramp: float) -> float:
    """The static energy of one cycle at ramp T: each word's mean static power over each phase, times T,
    weighted by counts of words."""
    total = sum(counts.values())
    if total <= 0:
        raise ChainError("no words to weight the static power with")
    if missing := [word for word in counts if word not in static]:
        raise ChainError(f"no static power of the word {missing[0]}")
    energy = 0.0
    for word, count in counts.items():
        phases = static[word]
        if len(phases) != 4 or any(len(powers) != len(LEAKAGE_LEVELS) for powers in phases):
            raise ChainError(f"the static power of {word} is not {len(LEAKAGE_LEVELS)} levels in each of 4 phases")
        energy += count * sum(sum(weight * power for weight, power in zip(SIMPSON, powers)) for powers in phases)
    return energy * ramp / total


# the words that the measured gates see

def measured_stages() -> range:
    """The stages of the long chain that its difference with the short one measures."""
    return range(SHORT_CHAIN, LONG_CHAIN)


def window_cycles(plan: Timing) -> range:
    return range(plan.warm, plan.warm + plan.window)


def window_words(spec: CellSpec, pattern: str, ramp: float, data: Data | None) -> tuple:
    """The window's cycles and, for every stage of the long chain, its words and outputs in every cycle."""
    plan = timing(ramp, LONG_CHAIN)
    words, outputs = propagate(spec, data or plan_data(spec, pattern, plan), LONG_CHAIN)
    return window_cycles(plan), words, outputs


def seen_words(spec: CellSpec, pattern: str = "random", ramp: float = 1e-9, data: Data | None = None) -> dict:
    """How often the measured stages saw each pair of successive words in the window, (before, now) to count."""
    cycles, words, _ = window_words(spec, pattern, ramp, data)
    counts = {}
    for stage in measured_stages():
        for cycle in cycles:
            pair = (words[stage][cycle - 1], words[stage][cycle])
            counts[pair] = counts.get(pair, 0) + 1
    return counts


def check_rates(spec: CellSpec, rates: dict) -> None:
    """Refuse data in which a measured stage's output never changes, since its energy would be that of a gate
    that does not switch."""
    for stage, found in sorted(rates.items()):
        if found[spec.outputs[0]] == 0:
            raise ChainError(f"{spec.name}: the output of measured stage {stage} never changes in the window "
                             f"({', '.join(f'{pin} {rate:g}' for pin, rate in found.items())})")


def single_words(pairs: dict) -> dict:
    counts = {}
    for (_, word), count in pairs.items():
        counts[word] = counts.get(word, 0) + count
    return counts


def change_rates(spec: CellSpec, pattern: str = "random", ramp: float = 1e-9, data: Data | None = None) -> dict:
    """For each measured stage, the fraction of the window's cycles in which each input pair and the output
    differ from the cycle before, stage to {pin: fraction}."""
    cycles, words, outputs = window_words(spec, pattern, ramp, data)
    rates = {}
    for stage in measured_stages():
        found = {}
        for index, (pin, _) in enumerate(spec.inputs):
            found[pin] = sum(words[stage][c][index] != words[stage][c - 1][index] for c in cycles) / len(cycles)
        found[spec.outputs[0]] = sum(outputs[stage][c] != outputs[stage][c - 1] for c in cycles) / len(cycles)
        rates[stage] = found
    return rates


# the whole sweep of one cell at one corner

FANOUT_RAMPS_NS = (1.0, 10.0)
TESTED_STAGE = 1


@dataclass
class CellEnergy:
    """Energy per gate and cycle of one cell at one corner, with the kit's gate beside it.

    chains holds both chains by (pattern, ramp), random data at every ramp and alternating data at the two
    ends of the random range; kit holds the kit gate's run by ramp, static the cell's static power by word,
    pairs how often the measured stages saw each pair of successive words, and devices the count of MOS
    devices in the cell's netlist.
    """
    cell: str
    corner: str
    vdd: float
    first_ns: float
    ramps: list
    chains: dict = field(default_factory=dict)
    kit_cell: str = ""
    kit: dict = field(default_factory=dict)
    patterns: tuple = PATTERNS
    static: dict = field(default_factory=dict)
    pairs: dict = field(default_factory=dict)
    rates: dict = field(default_factory=dict)
    devices: int = 0

    def pattern_ramps(self, pattern: str) -> list[float]:
        return sorted(ramp for own, ramp in self.chains if own == pattern)

    def per_gate(self, pattern: str) -> list[tuple[float, float]]:
        return [(ramp, per_gate(*self.chains[(pattern, ramp)])) for ramp in self.pattern_ramps(pattern)]

    def uncertainty(self, pattern: str, ramp: float) -> float:
        return uncertainty(*self.chains[(pattern, ramp)])

    def own_pc(self) -> list[tuple[float, float]]:
        # the tested stage's own PC in the long chain, so the fan-out's loss stays out of R_GATE
        return [(ramp, self.chains[("random", ramp)][1].sources[f"vpc{TESTED_STAGE}"]) for ramp in self.ramps]

    def capacitance(self) -> float:
        """Charge of the tested stage's evaluations over VDD, at the longest ramp up to 10 ns."""
        ramp = max(ramp for ramp in self.ramps if ramp <= LONGEST_NS * 1e-9 * (1 + 1e-9))
        return self.chains[("random", ramp)][1].charge / self.vdd

    def ramp(self, ramp_ns: float) -> float | None:
        """The swept ramp of ramp_ns, in s, or None."""
        for ramp in self.ramps:
            if abs(ramp - ramp_ns * 1e-9) <= 1e-3 * ramp:
                return ramp
        return None

    def fanout(self, ramp_ns: float) -> ChainRun:
        ramp = self.ramp(ramp_ns)
        if ramp is None:
            raise ChainError(f"{self.cell} at {self.corner}: the sweep has no ramp of {ramp_ns:g} ns")
        return self.chains[("random", ramp)][0]

    def kit_run(self, ramp_ns: float) -> KitRun | None:
        for ramp, found in self.kit.items():
            if abs(ramp - ramp_ns * 1e-9) <= 1e-3 * ramp:
                return found
        return None

    def losses(self, ramp_ns: float) -> dict:
        ramp = self.ramp(ramp_ns)
        if ramp is None:
            raise ChainError(f"{self.cell} at {self.corner}: the sweep has no ramp of {ramp_ns:g} ns")
        return loss_split(*self.chains[("random", ramp)])

    def leakage(self, ramp: float) -> float:
        return leakage_energy(self.static, single_words(self.pairs), ramp)


def random_range(measured: CellEnergy) -> Range:
    """The adiabatic range of the random data's fit."""
    points = measured.per_gate("random")
    return adiabatic_range(points, fit(points), measured.first_ns * 1e-9)


def run_data(spec: CellSpec, pattern: str, ramp: float, stages: int) -> Data:
    """The data of one chain run."""
    return plan_data(spec, pattern, timing(ramp, stages))


def is_split(pattern: str, ramp: float, stages: int) -> bool:
    """Whether a chain run also splits its sources by phase: the short random chain at the fan-out ramps."""
    fanout = [ramp_ns * 1e-9 for ramp_ns in FANOUT_RAMPS_NS]
    return stages == SHORT_CHAIN and pattern == "random" and any(abs(ramp - t) < 1e-3 * t for t in fanout)


def has_losses(pattern: str, ramp: float) -> bool:
    """Whether a chain run also takes the channel loss of every device: random data at the ramps of the split."""
    return pattern == "random" and any(abs(ramp - t * 1e-9) < 1e-3 * t * 1e-9 for t in LOSS_RAMPS_NS)


def chain_folder(folder: Path, pattern: str, ramp: float, stages: int) -> Path:
    return Path(folder) / f"{pattern}_{ramp * 1e9:.4g}ns_{stages}"


def kit_inputs(cell: str, netlist: Path, folder: Path) -> int:
    return len(kit_pins(cell, prepare(netlist, folder)[0])[1])


def kit_sequence(spec: CellSpec, inputs: int) -> list[tuple]:
    """The kit gate's words: every ordered pair of its input words once, which the cell's words must match."""
    if inputs != len(spec.inputs):
        raise ChainError(f"the kit gate has {inputs} inputs and {spec.name} {len(spec.inputs)} pairs")
    return de_bruijn(inputs)


def measure_cell(spec: CellSpec, corner: str, vdd: float, first_ns: float, netlist: Path, header: str,
                 folder: Path, kit_cell: str, kit_netlist: Path | list, driver: Path, init: str | None = None,
                 workers: int | None = None, patterns: tuple = PATTERNS, done: dict | None = None) -> CellEnergy:
    """The random chains at every ramp, the alternating chains at the ends of the random range, the kit gate
    at the ramps of the ratios and the static currents.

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
    result = CellEnergy(spec.name, corner, vdd, first_ns, ramps, kit_cell=kit_cell, patterns=tuple(patterns),
                        pairs=seen_words(spec), rates=change_rates(spec))
    check_rates(spec, result.rates)
    result.devices = len(cell_devices(spec, prepare(netlist, folder)[0]))
    primary = kit_netlist[0] if isinstance(kit_netlist, (list, tuple)) else kit_netlist
    words = kit_sequence(spec, kit_inputs(kit_cell, primary, folder))
    done = dict(done or {})

    def submit(pattern: str, todo: list[float]) -> dict:
        # run each chain length as one batch process over the ramps not done yet, the long chain first
        jobs = {}
        for stages in (LONG_CHAIN, SHORT_CHAIN):
            own = [ramp for ramp in todo if (pattern, ramp, stages) not in done]
            if own:
                jobs[stages] = pool.submit(simulate_chains, spec, netlist, header, vdd, own, stages, pattern,
                                           folder / f"{pattern}_{stages}", init)
        return jobs

    random_jobs = submit("random", ramps)
    kit_ramps = [ramp_ns * 1e-9 for ramp_ns in KIT_RAMPS_NS]
    kits = pool.submit(simulate_kits, kit_cell, kit_netlist, driver, header, vdd, kit_ramps,
                       [words] * len(kit_ramps), folder / kit_cell, init)
    static = pool.submit(simulate_leakage, spec, netlist, header, vdd, folder / "static", init)

    # start the alternating chains at the ends of the random range as soon as the random chains are done; each
    # callback acts once, when the last of its jobs is done
    alternating: Future = Future()
    lock = threading.Lock()
    handled = set()

    def last_of(event: str, jobs) -> bool:
        with lock:
            if event in handled or not all(job.done() for job in jobs):
                return False
            handled.add(event)
            return True

    def take(found: dict, jobs: dict) -> None:
        for job in jobs.values():
            for chained in job.result():
                found[(chained.pattern, chained.ramp, chained.stages)] = chained

    def alternating_done(ends: list, jobs: dict) -> None:
        if not last_of("alternating", jobs.values()):
            return
        try:
            found = {}
            take(found, jobs)
            alternating.set_result((ends, found))
        except Exception as error:
            alternating.set_exception(error)

    def random_done(_) -> None:
        if not last_of("random", random_jobs.values()):
            return
        try:
            take(done, random_jobs)
            for ramp in ramps:
                result.chains[("random", ramp)] = (done[("random", ramp, SHORT_CHAIN)],
                                                   done[("random", ramp, LONG_CHAIN)])
            span = random_range(result)
            ends = [span.ramps[0], span.ramps[-1]] if "alternating" in patterns and span.slope is not None else []
            jobs = submit("alternating", ends)
            if not jobs:
                alternating.set_result((ends, {}))
            for job in list(jobs.values()):
                job.add_done_callback(lambda _: alternating_done(ends, jobs))
        except Exception as error:
            alternating.set_exception(error)

    for job in list(random_jobs.values()):
        job.add_done_callback(random_done)
    if not random_jobs:
        random_done(None)

    def collect() -> CellEnergy:
        ends, found = alternating.result()
        done.update(found)
        for ramp in ends:
            result.chains[("alternating", ramp)] = (done[("alternating", ramp, SHORT_CHAIN)],
                                                    done[("alternating", ramp, LONG_CHAIN)])
        result.kit = {run.ramp: run for run in kits.result()}
        result.static = static.result()
        return result

    return collect
