"""Characterisation of PFAL cells in ngspice"""

import itertools
from collections.abc import Callable
from concurrent.futures import Executor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from glideramp.sim import constraint, fourphase, spice
from glideramp.sim.record import bits_tag
from glideramp.sim.constraint import net
from glideramp.sim.fourphase import SLEW_LOWER_PCT, SLEW_UPPER_PCT, output_of, ramp_of
from glideramp.views.libread import LibertyError
from glideramp.spec import CellSpec
from glideramp.sim.spice import Corner

LOADS_PF = (0.001, 0.002, 0.004, 0.008, 0.016)
RAMPS_NS = (0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0)
VECTOR_LOAD_PF = 0.004
PIPELINE_RAMP_NS = 10.0
PIPELINE_LOAD_FF = 4.0
RETRY_RELTOL = 1e-4
LONGEST_TRANSITION_NS = 10.0
TRANSITION_POINTS = 6
SUPPLIES = {"VSS": "vss"}
INPUT_PCT = 50
OUTPUT_RISE_PCT = 90
OUTPUT_FALL_PCT = 10


@dataclass
class Tables:
    transitions: tuple
    loads: tuple
    capacitance: dict = field(default_factory=dict)
    arcs: dict = field(default_factory=dict)
    constraints: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    vector_delays: dict = field(default_factory=dict)


class Simulator:
    """Quick runs of one cell at one corner, each deck and output kept in the simulator's own folder.

    A simulator that keeps its process runs every deck of the same circuit in one ngspice session and
    changes only its sources between runs; close it when its search is done.
    """

    def __init__(self, spec: CellSpec, corner: Corner, netlist: str, folder: Path, keep: bool = False):
        self.spec, self.corner, self.folder = spec, corner, Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "cell.spice").write_text(spice.subcircuit(netlist))
        self.header = spice.corner_header(corner.process, corner.temp) + ".include cell.spice\n"
        self.init = spice.kit_init()
        self.count = 0
        self.session = spice.Session(self.folder, self.init) if keep else None

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()

    def close(self) -> None:
        if self.session is not None:
            self.session.close()

    def operating_point(self, sources: list[str], nodesets: list[str], expressions: dict) -> dict:
        """Figures of an operating point, each given as an expression of its node voltages and currents."""
        self.count += 1
        instance = f"xdut {' '.join(self.spec.pins)} {self.spec.name}"
        lines = [f"{self.spec.name} operating point {self.count}", self.header, "vss VSS 0 0", *sources, instance,
                 *nodesets, ".control", "set num_threads=1", "op"]
        lines += [f"let {name} = {text}" for name, text in expressions.items()]
        lines += [f"print {name}" for name in expressions] + [".endc", ".end"]
        try:
            return spice.run(self.folder, "\n".join(lines) + "\n", list(expressions), self.init, stem=f"op{self.count}")
        except spice.SpiceError as error:
            raise LibertyError(f"{self.spec.name} {self.corner.name}: {error}") from None

    def parts(self, sources: list[str], loads: dict, stop_ns: float, step_ns: float, measures: list[str],
              copies: int | None = None) -> spice.DeckParts:
        """The deck of one transient of the cell on its own pins, or of copies instances of it, each on the
        nets that net gives it and with a 0 V source of its own on VSS."""
        if copies is None:
            circuit = [f"{self.spec.name} quick run", self.header.rstrip("\n"), "vss VSS 0 0",
                       f"xdut {' '.join(self.spec.pins)} {self.spec.name}"]
        else:
            circuit = [f"{self.spec.name} quick run of {copies} copies", self.header.rstrip("\n")]
            for copy in range(copies):
                circuit += [f"{net('vss', copy)} {net('VSS', copy)} 0 0",
                            f"x{copy} {' '.join(net(pin, copy) for pin in self.spec.pins)} {self.spec.name}"]
        circuit += [f"cload_{pin} {pin} 0 {value}p" for pin, value in loads.items()]

        # gear integration keeps the PSP models from a vanishing timestep at the stop time
        circuit.append(".option method=gear")
        control = ["set num_threads=1", f"tran {step_ns / 10}n {stop_ns}n 0 {step_ns}n", *measures]
        return spice.DeckParts(tuple(circuit), tuple(sources), tuple(control))

    def run(self, sources: list[str], loads: dict, stop_ns: float, step_ns: float, measures: list[str],
            copies: int | None = None) -> dict:
        """One transient of the deck that parts gives.

        A transient that stops with a timestep too small, as one with a data edge near a latch's balance
        point can, runs once more on its own with the tighter RETRY_RELTOL.
        """
        parts = self.parts(sources, loads, stop_ns, step_ns, measures, copies)
        names = [line.split()[2] for line in measures if line.startswith("meas ")]
        try:
            try:
                if self.session is not None:
                    found = self.session.run(parts, names)
                    self.count = self.session.count
                    return found
                self.count += 1
                return spice.run(self.folder, parts.text(), names, self.init, stem=f"run{self.count}")
            except spice.SpiceError as error:
                if "timestep too small" not in str(error).lower():
                    raise
                tighter = spice.DeckParts(parts.circuit + (f".option reltol={RETRY_RELTOL:g}",), parts.sources,
                                          parts.control)
                print(f"{self.spec.name} {self.corner.name}: run {self.count} stopped with a timestep too small; "
                      f"it runs again with reltol {RETRY_RELTOL:g}", flush=True)
                return spice.run(self.folder, tighter.text(), names, self.init, stem=f"run{self.count}_retry")
        except spice.SpiceError as error:
            raise LibertyError(f"{self.spec.name} {self.corner.name}: {error}") from None


def pulse(start_ns, ramp_ns, high_ns, low, high):
    up = start_ns + ramp_ns
    down = up + high_ns
    return f"pwl(0 {low} {start_ns}n {low} {up}n {high} {down}n {high} {down + ramp_ns}n {low})"


def vectors(spec: CellSpec) -> list[tuple]:
    return list(itertools.product((False, True), repeat=len(spec.inputs)))


def data_sources(spec: CellSpec, bits: tuple, vdd: float, moving: int | None = None,
                 change_ns: float = 0, ramp_ns: float = 0, copy: int | None = None) -> list[str]:
    # hold every pair at bits, and swap the rails of pair moving at change_ns
    lines = []
    for index, (true, complement) in enumerate(spec.inputs):
        for pin, level in ((true, bits[index]), (complement, not bits[index])):
            node = net(pin, copy)
            before = vdd if level else 0
            if index != moving:
                lines.append(f"v{node} {node} 0 {before}")
                continue
            begin = change_ns - ramp_ns / 2
            lines.append(f"v{node} {node} 0 pwl(0 {before} {begin}n {before} "
                         f"{begin + ramp_ns}n {vdd - before})")
    return lines


def transition_index(first_ns: float) -> tuple:
    """From the first transition to 10 ns in equal ratios, each point rounded to 10 ps."""
    longest = LONGEST_TRANSITION_NS
    if not 0 < first_ns < longest / 2:
        raise LibertyError(f"the first transition {first_ns:g} ns leaves no room below {longest:g} ns")
    ratio = (longest / first_ns) ** (1 / (TRANSITION_POINTS - 1))
    inner = tuple(round(first_ns * ratio ** k, 2) for k in range(1, TRANSITION_POINTS - 1))
    return (first_ns,) + inner + (longest,)


def shortest_working_ramp(spec: CellSpec, corner: Corner, netlist: Path, load_pf: float, folder: Path,
                          header: str | None = None, init: str | None = None, trials: dict | None = None) -> float:
    """The shortest listed ramp from which every longer one works with alternating data at the given load.

    The walk from the longest ramp down keeps one ngspice session and alters its sources for each ramp.
    trials, if given, takes the outcome of every ramp tried.
    """
    if header is None:
        header, init = spice.corner_header(corner.process, corner.temp), spice.kit_init()
    load_ff = load_pf * 1e3
    with spice.Session(folder, init) as session:

        def works(ramp_ns):
            run = fourphase.simulate(spec, netlist, header, corner.vdd, ramp_ns, load_ff, folder, init,
                                     session=session)
            wrong = run.wrong()
            outcome = f"wrong in cycles {', '.join(map(str, wrong))}" if wrong else "works"
            print(f"ramp search: {spec.name} at {corner.name}, {load_ff:g} fF, T = {ramp_ns:g} ns: {outcome}",
                  flush=True)
            if trials is not None:
                trials[f"{ramp_ns:g}"] = outcome
            return not wrong

        ramp = fourphase.shortest_working_ramp(RAMPS_NS, works)
    if ramp is None:
        raise LibertyError(f"{spec.name} {corner.name}: no listed ramp up to {max(RAMPS_NS):g} ns works "
                           f"with alternating data at {load_ff:g} fF")
    return ramp


def measure_pipeline(spec: CellSpec, corner: Corner, netlist: Path, folder: Path) -> dict:
    """The residual of a working alternating-data pipeline at PIPELINE_RAMP_NS, at the end of the recovery
    and at the end of the wait that follow each won cycle, in V."""
    header = spice.corner_header(corner.process, corner.temp)
    run = fourphase.simulate(spec, netlist, header, corner.vdd, PIPELINE_RAMP_NS, PIPELINE_LOAD_FF, folder,
                             spice.kit_init(), rests=True)
    if not run.works:
        raise LibertyError(f"{spec.name} {corner.name}: the pipeline at T = {PIPELINE_RAMP_NS:g} ns and "
                           f"{PIPELINE_LOAD_FF:g} fF is wrong in cycles {', '.join(map(str, run.wrong()))} "
                           f"(see {folder})")
    print(f"pipeline: {spec.name} at {corner.name}, T = {PIPELINE_RAMP_NS:g} ns: residual "
          f"{run.recovered_residual():.4f} V at the end of recovery, {run.residual():.4f} V at the end of the wait",
          flush=True)
    return {"ramp_ns": PIPELINE_RAMP_NS, "load_ff": PIPELINE_LOAD_FF, "judged_cycles": len(run.levels) - 1,
            "residual_end_of_recovery_v": run.recovered_residual(), "residual_end_of_wait_v": run.residual()}


def measure_delays(sim: Simulator, transition: float, points: list) -> list[tuple[str, dict]]:
    """Delay, slew and energy of the output that each vector raises, on PC's rising and falling edges, for
    points of (vector, load), from one deck that holds a copy of the cell per point."""
    vdd = sim.corner.vdd
    ramp = ramp_of(transition)
    start, high = 0.5, max(2.0, ramp)
    stop = start + 2 * ramp + high + ramp + 1.0
    y, y_n = sim.spec.outputs
    half, rise, fall = vdd * INPUT_PCT / 100, vdd * OUTPUT_RISE_PCT / 100, vdd * OUTPUT_FALL_PCT / 100
    lower, upper = vdd * SLEW_LOWER_PCT / 100, vdd * SLEW_UPPER_PCT / 100
    middle = start + ramp + high / 2
    outputs = [y if output_of(sim.spec, bits) else y_n for bits, _ in points]

    # load only the output that each copy raises
    sources, loads, measures = [f"vpc PC 0 {pulse(start, ramp, high, 0, vdd)}"], {}, []
    for copy, ((bits, load), output) in enumerate(zip(points, outputs)):
        sources += data_sources(sim.spec, bits, vdd, copy=copy)
        loads[net(output, copy)] = load
        out = f"v({net(output, copy)})"
        measures += [
            f"meas tran delay_rise_{copy} trig v(PC) val={half} rise=1 targ {out} val={rise} rise=1",
            f"meas tran slew_rise_{copy} trig {out} val={lower} rise=1 targ {out} val={upper} rise=1",
            f"meas tran delay_fall_{copy} trig v(PC) val={half} fall=1 targ {out} val={fall} fall=1",
            f"meas tran slew_fall_{copy} trig {out} val={upper} fall=1 targ {out} val={lower} fall=1",
        ] + supply_energy(0, middle, "energy_rise", copy) + supply_energy(middle, stop, "energy_fall", copy)
    found = sim.run(sources, loads, stop, ramp / 50, measures, copies=len(points))

    results = []
    for copy, output in enumerate(outputs):
        figures = {key: found[f"{key}_{copy}"] * 1e9 for key in ("delay_rise", "slew_rise", "delay_fall", "slew_fall")}
        for key in ("energy_rise", "energy_fall"):
            figures[key] = sum(found[f"{key}_{net(source, copy)}"] for source in SUPPLIES.values()) * 1e12
        results.append((output, figures))
    return results


def supply_energy(start_ns: float, stop_ns: float, name: str, copy: int | None = None) -> list[str]:
    """Energy drawn from each DC supply of the cell. PC counts as an input, as signoff counts it,
    so only VSS remains, and its energy is that of a 0 V source."""
    lines = []
    for supply, source in SUPPLIES.items():
        node, branch = net(supply, copy), net(source, copy)
        lines += [f"let power_{branch} = -v({node})*i({branch})",
                  f"meas tran {name}_{branch} integ power_{branch} from={start_ns}n to={stop_ns}n"]
    return lines


def measure_leakage(sim: Simulator, bits: tuple, clock: bool) -> float:
    """Static power in pW drawn from every source, with PC low, or high with the output of the data up.

    An operating point with node sets on the outputs gives the state; an average over a transient would
    carry its integration residue, which is of the order of the leakage itself.
    """
    vdd = sim.corner.vdd
    sources = data_sources(sim.spec, bits, vdd) + [f"vpc PC 0 {vdd if clock else 0}"]
    y, y_n = sim.spec.outputs
    high = (y if output_of(sim.spec, bits) else y_n) if clock else None
    nodesets = [f".nodeset v({name})={vdd if name == high else 0}" for name in (y, y_n)]
    terms = [f"v({line.split()[1]})*i({line.split()[0]})" for line in sources] + ["v(VSS)*i(vss)"]
    found = sim.operating_point(sources, nodesets, {"leakage": " - ".join([f"0 - {terms[0]}"] + terms[1:])})
    return found["leakage"] * 1e12


def slowest(found: list) -> dict:
    """Per figure, the largest over the side states that raise the same output."""
    if not found:
        raise LibertyError("no side state raises this output")
    return {key: max(figures[key] for figures in found) for key in found[0]}


def measure_capacitance(sim: Simulator, pin: str) -> tuple[float, float]:
    vdd = sim.corner.vdd
    start, ramp, high = 0.5, 0.1, 1.0
    bits = (True,) * len(sim.spec.inputs)
    if pin == "PC":
        sources = data_sources(sim.spec, bits, vdd) + [f"vpc PC 0 {pulse(start, ramp, high, 0, vdd)}"]
    else:
        # move the partner rail the other way, as legal dual-rail data does
        pair = next(index for index, rails in enumerate(sim.spec.inputs) if pin in rails)
        partner = next(rail for rail in sim.spec.inputs[pair] if rail != pin)
        sources = ["vpc PC 0 0", f"v{pin} {pin} 0 {pulse(start, ramp, high, 0, vdd)}",
                   f"v{partner} {partner} 0 {pulse(start, ramp, high, vdd, 0)}"]
        sources += [line for line in data_sources(sim.spec, bits, vdd)
                    if line.split()[1] not in (pin, partner)]
    up, down = start + ramp, start + 2 * ramp + high
    measures = [f"meas tran charge_rise integ i(v{pin}) from={start}n to={up + high / 2}n",
                f"meas tran charge_fall integ i(v{pin}) from={up + high / 2}n to={down + high / 2}n"]
    measures += supply_energy(start, up + high / 2, "energy_rise") + supply_energy(up + high / 2, down + high / 2, "energy_fall")
    found = sim.run(sources, {}, down + high / 2, 0.005, measures)
    energy = [sum(found[name] for name in found if name.startswith(key)) * 1e12 for key in ("energy_rise", "energy_fall")]
    return -found["charge_rise"] / vdd * 1e12, found["charge_fall"] / vdd * 1e12, *energy


def characterise(spec: CellSpec, corner: Corner, netlist: str, transitions: tuple, folder: Path,
                 workers: int | None = None) -> Tables:
    with ThreadPoolExecutor(max_workers=workers or spice.cores()) as pool:
        return start(spec, corner, netlist, transitions, folder, pool)()


def start(spec: CellSpec, corner: Corner, netlist: str, transitions: tuple, folder: Path, pool: Executor) -> Callable:
    """Submit every run of one cell's characterisation to pool, and return the call that collects its tables.

    A search or a delay deck keeps one ngspice session over all transitions, since only its sources move.
    """
    tables = Tables(transitions, LOADS_PF)
    folder = Path(folder)

    def simulator(tag, keep=False):
        return Simulator(spec, corner, netlist, folder / tag, keep)

    # start each transition's search from the boundaries of the one before, or from the trend of the two before
    def searched(sim, pair, rising, side):
        found = []
        with sim:
            for transition in transitions:
                indices = [(values["setup_index"], values["hold_index"]) for values in found[-2:]]
                if len(indices) == 2:
                    hint, reach = tuple(2 * last - first for first, last in zip(*indices)), constraint.TREND_STEPS
                else:
                    hint, reach = (indices[0] if indices else None), constraint.HINT_STEPS
                found.append(constraint.search(sim, pair, rising, transition, side, hint, reach))
        return found

    def delayed(sim, bits):
        with sim:
            return [measure_delays(sim, transition, [(bits, load) for load in LOADS_PF]) for transition in transitions]

    # the long searches first, then one delay session per vector with a copy per load
    steps = range(len(transitions))
    rails = [rail for pair in spec.inputs for rail in pair] + ["PC"]
    searches = [(pair, rising, side) for pair in range(len(spec.inputs)) for rising in (True, False)
                for side in constraint.side_states(spec, pair)]
    found = {key: pool.submit(searched, simulator(f"limit_{key[0]}_{int(key[1])}_{bits_tag(key[2])}", keep=True), *key)
             for key in searches}
    decks = {bits: pool.submit(delayed, simulator(f"delay_{bits_tag(bits)}", keep=True), bits) for bits in vectors(spec)}
    charges = {pin: pool.submit(measure_capacitance, simulator(f"charge_{pin}"), pin) for pin in rails}
    leakage = {(bits, clock): pool.submit(measure_leakage, simulator(f"leakage_{bits_tag(bits)}_{int(clock)}"),
                                          bits, clock)
               for bits in vectors(spec) for clock in (False, True)}

    def collect() -> Tables:
        tables.leakage = {key: value.result() for key, value in leakage.items()}
        delays = {(i, j, bits): figures for bits, value in decks.items()
                  for i, points in enumerate(value.result()) for j, figures in enumerate(points)}
        tables.capacitance = {key: value.result() for key, value in charges.items()}

        # take setup and hold from each search
        bounds = {(kind, i, *key): values[i][kind] for key, value in found.items()
                  for values in [value.result()] for i in steps for kind in constraint.KINDS}
        return tabulate(spec, tables, delays, bounds)

    return collect


def tabulate(spec: CellSpec, tables: Tables, delays: dict, bounds: dict) -> Tables:
    """Fill the arc and constraint tables from the figures of every run."""
    steps = range(len(tables.transitions))

    # take each table from the slowest side state
    for output in spec.outputs:
        grids = {key: [] for key in ("delay_rise", "slew_rise", "delay_fall", "slew_fall", "energy_rise", "energy_fall")}
        for i in steps:
            rows = {key: [] for key in grids}
            for j in range(len(LOADS_PF)):
                worst = slowest([figures for (a, b, _), (name, figures) in delays.items()
                                 if (a, b) == (i, j) and name == output])
                for key in grids:
                    rows[key].append(worst[key])
            for key in grids:
                grids[key].append(rows[key])
        tables.arcs[output] = grids

    # keep the rise delay of every vector at the first transition and one load, for the datasheet
    column = LOADS_PF.index(VECTOR_LOAD_PF)
    tables.vector_delays = {bits: figures["delay_rise"] for (i, j, bits), (_, figures) in delays.items()
                            if (i, j) == (0, column)}

    # keep one limit table per side state; a complement rail rises when its pair falls
    def limit(kind, pair, rising, side):
        return [bounds[(kind, step, pair, rising, side)] for step in steps]

    for pair, (true, complement) in enumerate(spec.inputs):
        for rail, rising in ((true, True), (complement, False)):
            tables.constraints[rail] = {
                side: {f"{kind}_rising": {"rise": limit(kind, pair, rising, side),
                                          "fall": limit(kind, pair, not rising, side)}
                       for kind in constraint.KINDS}
                for side in constraint.side_states(spec, pair)}
    return tables
