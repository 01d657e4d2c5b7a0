"""Cell datasheets"""

import argparse
import math
import re
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path
from xml.sax.saxutils import escape

from glideramp.sim import chain, characterise, fourphase, report, spice
from glideramp.sim.characterise import RAMPS_NS
from glideramp.lef import AbstractError, read_macro
from glideramp.libread import Group, LibertyError, parse_liberty, table_values
from glideramp.library import ROOT
from glideramp.rules import load_rules
from glideramp.spec import LOGICLESS, CellSpec, load_spec
from glideramp.sim.spice import LIMITS, Corner, read_corners
from glideramp.strap import strap_resistance

CORNERS = ("tt", "ss")
DELAY_LOAD_PF = 0.004
PIPELINE_LOAD_FF = 4.0
RESIDUAL_RAMP_NS = 10.0
ENERGY_POINTS_NS = (1.0, 10.0)
FLOOR_RAMP_NS = 10.0
SLOPE_LIMITS = (-1.2, -0.8)
STRAP = "pfal_pcstrap"
INDEX_TOLERANCE = 1e-9
RANKED_SHARE = 0.01
WIDTH = 79
FEMTO = 1e15
NANO = 1e9

# the energy plot, in SVG user units
PLOT_LEFT = 72.0
PLOT_TOP = 44.0
PLOT_WIDTH = 480.0
PLOT_HEIGHT = 320.0
LEGEND_WIDTH = 190.0
SVG_WIDTH = PLOT_LEFT + PLOT_WIDTH + 24.0 + LEGEND_WIDTH
SVG_HEIGHT = PLOT_TOP + PLOT_HEIGHT + 64.0
FIT_SAMPLES = 64
COLOURS = {"tt": "#1f5fa8", "ss": "#c0392b"}


class DatasheetError(ValueError):
    pass


@dataclass
class LibertyFigures:
    path: Path
    capacitance: dict
    max_capacitance: float
    transition: float
    load: float
    delays: dict
    thresholds: tuple
    constraints: dict = field(default_factory=dict)


@dataclass
class LefFigures:
    path: Path
    width: float
    height: float
    site: str
    tracks: dict = field(default_factory=dict)


@dataclass
class Measured:
    """The runs of one cell at one corner: the ramp search, the residual pipeline and the energy bench."""
    ramp_ns: float
    load_ff: float
    residual: float
    bench: chain.CellEnergy | None = None
    summary: report.Summary | None = None
    vector_delays: dict = field(default_factory=dict)
    chain_failures: list = field(default_factory=list)


@dataclass(frozen=True)
class Job:
    spec: CellSpec
    corner: Corner
    netlist: Path
    max_capacitance: float
    kit_netlist: tuple
    driver: Path
    transition: float | None = None


@dataclass(frozen=True)
class Series:
    """One curve of a log-log plot, in ns and fJ: markers at points and a polyline through line."""
    label: str
    colour: str
    points: tuple = ()
    line: tuple = ()
    dashed: bool = False


def number(value: float, digits: int = 3) -> str:
    """A figure to the given significant digits, written without an exponent."""
    text = format(Decimal(f"{value:.{digits}g}"), "f")
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text in ("0", "-0") else text


def axis(table: Group, template: Group | None, key: str) -> list[float]:
    source = table if key in table.attributes else template
    if source is None or key not in source.attributes:
        raise LibertyError(f"the table {table.kind} has no {key}")
    return [float(value) for value in source.attributes[key][0][0].split(",")]


def single(groups: list, what: str) -> Group:
    if len(groups) != 1:
        raise LibertyError(f"expected one {what}, found {len(groups)}")
    return groups[0]


def read_liberty(path: Path, spec: CellSpec, load_pf: float = DELAY_LOAD_PF) -> LibertyFigures:
    """Input capacitances, max_capacitance and the PC delays at the first transition and the given load."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: Liberty file not found (make liberty writes it)") from None
    try:
        library = parse_liberty(text)

        # refuse units other than the ones the tables are read in
        if library.attributes.get("time_unit") != "1ns":
            raise LibertyError(f"time_unit is {library.attributes.get('time_unit')!r}, not 1ns")
        if library.attributes.get("capacitive_load_unit") != [["1", "pf"]]:
            raise LibertyError("capacitive_load_unit is not (1, pf)")
        thresholds = tuple(float(library.attributes[key]) for key in
                           ("input_threshold_pct_rise", "output_threshold_pct_rise", "output_threshold_pct_fall"))

        if not library.find("cell", spec.name):
            raise LibertyError(f"the library has no cell {spec.name}")
        cell = single(library.find("cell", spec.name), f"cell {spec.name}")
        templates = {group.arguments[0]: group for group in library.find("lu_table_template") if group.arguments}
        pins = {group.arguments[0]: group for group in cell.find("pin") if group.arguments}
        capacitance = {}
        for port in spec.ports:
            if port.direction != "input":
                continue
            if port.name not in pins or "capacitance" not in pins[port.name].attributes:
                raise LibertyError(f"the input {port.name} of {spec.name} has no capacitance")
            capacitance[port.name] = float(pins[port.name].attributes["capacitance"])

        # read each PC arc of the outputs at the first transition and the given load
        y, y_n = spec.outputs
        loads, delays, first = [], {}, None
        for output, fall_type in ((y, "combinational"), (y_n, "combinational")):
            if output not in pins:
                raise LibertyError(f"{spec.name} has no output {output}")
            pin = pins[output]
            if "max_capacitance" not in pin.attributes:
                raise LibertyError(f"the output {output} of {spec.name} has no max_capacitance")
            loads.append(float(pin.attributes["max_capacitance"]))
            arcs = [arc for arc in pin.find("timing") if arc.attributes.get("related_pin") == "PC"]
            for edge, timing_type, kind in (("rise", "rising_edge", "cell_rise"), ("fall", fall_type, "cell_fall")):
                arc = single([arc for arc in arcs if arc.attributes.get("timing_type") == timing_type],
                             f"{timing_type} arc from PC to {output}")
                table = single(arc.find(kind), f"{kind} of the {timing_type} arc to {output}")
                template = templates.get(table.arguments[0]) if table.arguments else None
                transitions, points = axis(table, template, "index_1"), axis(table, template, "index_2")
                column = [j for j, load in enumerate(points) if abs(load - load_pf) <= INDEX_TOLERANCE]
                if not column:
                    raise LibertyError(f"the {kind} table to {output} has no load of {load_pf * 1e3:g} fF")
                rows = table_values(table)
                row = transitions.index(min(transitions))
                if first is not None and transitions[row] != first:
                    raise LibertyError(f"the tables of {spec.name} start at different transitions")
                first = transitions[row]
                if len(rows) != len(transitions) or any(len(values) != len(points) for values in rows):
                    raise LibertyError(f"the {kind} table to {output} does not fit its index")
                delays[(output, edge)] = rows[row][column[0]]

        # read each setup and hold of the true rails at the first transition, per side state
        constraints = {}
        for true, _ in spec.inputs:
            for arc in pins[true].find("timing") if true in pins else []:
                kind = arc.attributes.get("timing_type", "")
                if kind not in ("setup_rising", "hold_rising"):
                    continue
                values = []
                for edge in ("rise_constraint", "fall_constraint"):
                    table = single(arc.find(edge), f"{edge} of the {kind} arc of {true}")
                    template = templates.get(table.arguments[0]) if table.arguments else None
                    transitions, rows = axis(table, template, "index_1"), table_values(table)
                    if len(rows) != 1 or len(rows[0]) != len(transitions):
                        raise LibertyError(f"the {edge} table of {true} does not fit its index")
                    if min(transitions) != first:
                        raise LibertyError(f"the {kind} tables of {true} start at another transition")
                    values.append(rows[0][transitions.index(first)])
                when = arc.attributes.get("when", "")
                constraints.setdefault((true, when), {})[kind.split("_")[0]] = max(values)
        # the page gives them only for a cell with side states
        missing = sorted({true for true, _ in spec.inputs} - {pin for pin, _ in constraints})
        if missing and len(spec.inputs) > 1:
            raise LibertyError(f"no setup or hold of {', '.join(missing)}")
    except LibertyError as error:
        raise DatasheetError(f"{path}: {error}") from None
    except (KeyError, IndexError, ValueError) as error:
        raise DatasheetError(f"{path}: garbled Liberty near {error}") from None
    return LibertyFigures(path, capacitance, max(loads), first, load_pf, delays, thresholds, constraints)


def read_lef(path: Path, spec: CellSpec) -> LefFigures:
    path = Path(path)
    try:
        macro = read_macro(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: LEF not found (make lef writes it)") from None
    except AbstractError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if macro["name"] != spec.name:
        raise DatasheetError(f"{path}: the MACRO is {macro['name']}, not {spec.name}")
    width, height = macro["size"]

    # take the Metal2 track of each signal pin, as x of its centre
    tracks = {}
    for name, pin in macro["pins"].items():
        centres = sorted({round((box[0] + box[2]) / 2, 3) for layer, box in pin["rects"] if layer == "Metal2"})
        if centres:
            tracks[name] = centres
    return LefFigures(path, width, height, macro["site"], tracks)


def shown(path: Path) -> str:
    """A path as a page gives it: from the project's root where it lies inside, so the page rebuilds anywhere."""
    try:
        return Path(path).resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return Path(path).as_posix()


def read_kit(path: Path, cell: str) -> None:
    """Refuse a kit netlist that is missing or whose cell's inputs, output and supplies cannot be told apart."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no extracted netlist of the kit's {cell} (make extract writes it)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read the netlist of {cell} ({error})") from None
    try:
        chain.kit_pins(cell, text)
    except spice.SpiceError as error:
        raise DatasheetError(f"{path}: {error}") from None


def pipeline(spec: CellSpec, corner: Corner, netlist: Path, ramp_ns: float, load_ff: float, folder: Path,
             rests: bool = False) -> fourphase.Run:
    header = spice.corner_header(corner.process, corner.temp)
    run = fourphase.simulate(spec, netlist, header, corner.vdd, ramp_ns, load_ff, folder, spice.kit_init(),
                             rests=rests)
    wrong = run.wrong()
    print(f"datasheet: {spec.name} at {corner.name}, {load_ff:g} fF, T = {ramp_ns:g} ns: "
          + (f"wrong in cycles {', '.join(map(str, wrong))}" if wrong else "works"), flush=True)
    return run


def shortest_ramp(spec: CellSpec, corner: Corner, netlist: Path, load_ff: float, folder: Path) -> float:
    try:
        return characterise.shortest_working_ramp(spec, corner, netlist, load_ff / 1e3, folder)
    except LibertyError as error:
        raise DatasheetError(str(error)) from None


def pipeline_residual(spec: CellSpec, corner: Corner, netlist: Path, ramp_ns: float, load_ff: float,
                      folder: Path) -> float:
    """The residual in V of a working alternating-data pipeline."""
    run = pipeline(spec, corner, netlist, ramp_ns, load_ff, folder, rests=True)
    if not run.works:
        raise DatasheetError(f"{spec.name} at {corner.name}: the pipeline at T = {ramp_ns:g} ns and {load_ff:g} fF "
                             f"is wrong in cycles {', '.join(map(str, run.wrong()))} (see {folder})")
    return run.residual()


def vector_delays(spec: CellSpec, corner: Corner, netlist: Path, transition: float, folder: Path) -> dict:
    """The rise delay in ns from PC of the output that each input vector raises, at one transition."""
    vectors = characterise.vectors(spec)
    try:
        sim = characterise.Simulator(spec, corner, Path(netlist).read_text(), folder)
        found = characterise.measure_delays(sim, transition, [(bits, DELAY_LOAD_PF) for bits in vectors])
    except LibertyError as error:
        raise DatasheetError(str(error)) from None
    return {bits: figures["delay_rise"] for bits, (_, figures) in zip(vectors, found)}


def chain_ramp(job: Job, first_ns: float, folder: Path) -> tuple[float, list[tuple[float, str]]]:
    """The first listed ramp from first_ns up at which chains of both lengths work on the bench's random data,
    and the failure of each shorter one."""
    spec, corner = job.spec, job.corner
    header = spice.corner_header(corner.process, corner.temp)
    failures = []
    for ramp_ns in sorted(ramp for ramp in RAMPS_NS if ramp >= first_ns * (1 - 1e-9)):
        try:
            for stages in (chain.SHORT_CHAIN, chain.LONG_CHAIN):
                chain.simulate_chain(spec, job.netlist, header, corner.vdd, ramp_ns / NANO, stages, "random",
                                     folder / f"check_{ramp_ns:g}ns_{stages}", spice.kit_init())
        except chain.ChainError as error:
            print(f"datasheet: {error}", flush=True)
            failures.append((ramp_ns, str(error)))
            continue
        return ramp_ns, failures
    raise DatasheetError(f"{spec.name} at {corner.name}: no listed ramp from {first_ns:g} ns up works in a chain "
                         f"with random data")


def energy_bench(job: Job, first_ns: float, folder: Path, r_pcn: float,
                 workers: int | None = None) -> tuple[chain.CellEnergy, report.Summary]:
    """The four-phase chains and the kit gate over the sweep from the shortest working ramp, and their fit."""
    spec, corner = job.spec, job.corner
    kit_cell = chain.KIT_PEERS[spec.name]
    print(f"datasheet: {spec.name} at {corner.name}: energy bench beside {kit_cell} from T = {first_ns:g} ns",
          flush=True)
    header = spice.corner_header(corner.process, corner.temp)
    # the alternating data of the signoff bench's second slope row is left out here to save runs
    measured = chain.measure_cell(spec, corner.name, corner.vdd, first_ns, job.netlist, header, folder, kit_cell,
                                  list(job.kit_netlist), job.driver, spice.kit_init(), workers, ("random",))
    summary = report.summarise(measured, r_pcn)
    print(f"datasheet: {spec.name} at {corner.name}: {len(measured.ramps)} ramps, "
          f"{number(report.at(measured.per_gate('random'), ENERGY_POINTS_NS[-1]) * FEMTO)} fJ per cycle "
          f"at T = {ENERGY_POINTS_NS[-1]:g} ns", flush=True)
    return measured, summary


def measure(jobs: list[Job], work: Path, r_pcn: float, workers: int | None = None) -> dict:
    """Run the ramp search and the residual pipeline of every job side by side, then the energy bench of each."""
    searches, residuals, vectors = {}, {}, {}
    with ThreadPoolExecutor(max_workers=workers or spice.cores()) as pool:
        for job in jobs:
            key = (job.spec.name, job.corner.name)
            folder = Path(work) / job.corner.name / job.spec.name
            searches[key] = pool.submit(shortest_ramp, job.spec, job.corner, job.netlist,
                                        job.max_capacitance * 1e3, folder)
            residuals[key] = pool.submit(pipeline_residual, job.spec, job.corner, job.netlist, RESIDUAL_RAMP_NS,
                                         PIPELINE_LOAD_FF, folder / f"pipeline_{RESIDUAL_RAMP_NS:g}ns")
            if len(job.spec.inputs) > 1:
                if job.transition is None:
                    raise DatasheetError(f"{job.spec.name} at {job.corner.name}: no transition for the vector runs")
                vectors[key] = pool.submit(vector_delays, job.spec, job.corner, job.netlist, job.transition,
                                           folder / "vectors")
        measured = {}
        for job in jobs:
            key = (job.spec.name, job.corner.name)
            measured[key] = Measured(searches[key].result(), job.max_capacitance * 1e3, residuals[key].result(),
                                     vector_delays=vectors[key].result() if key in vectors else {})

    # start each bench at the first ramp where its random-data chains work, one bench after the other
    for job in jobs:
        key = (job.spec.name, job.corner.name)
        entry = measured[key]
        folder = Path(work) / job.corner.name / job.spec.name / "energy"
        first_ns, entry.chain_failures = chain_ramp(job, entry.ramp_ns, folder)
        entry.bench, entry.summary = energy_bench(job, first_ns, folder, r_pcn, workers)
    return measured


def listing(words: list[str]) -> str:
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def network_text(network: list[list[str]]) -> str:
    if len(network) == 1:
        chain = network[0]
        return f"one device gated by {chain[0]}" if len(chain) == 1 else f"{listing(chain)} in series"
    if all(len(chain) == 1 for chain in network):
        return f"{listing([chain[0] for chain in network])} in parallel"
    return f"the series chains {listing([' '.join(chain) for chain in network])} in parallel"


def complement(function: str) -> str:
    return f"!{function}" if function.isidentifier() else f"!({function})"


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    widths = [max(len(text) for text in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule, *[line(row) for row in rows], rule]


def paragraph(text: str) -> list[str]:
    return textwrap.wrap(text, WIDTH, break_long_words=False, break_on_hyphens=False) + [""]


def heading(text: str, mark: str) -> list[str]:
    return [text, mark * len(text)]


def duration(ramp_ns: float) -> str:
    return f"{number(ramp_ns / 1e3)} us" if ramp_ns >= 1e3 else f"{number(ramp_ns)} ns"


def exponent(value: float) -> str:
    mantissa, power = f"{value:e}".split("e")
    mantissa = mantissa.rstrip("0").rstrip(".")
    return f"{mantissa}e{int(power)}"


def ideal_decades(slope: float) -> float:
    """Decades over which an ideal a/T + b, ending where a/T = b, falls with the given log slope."""
    # over T_end / T_start = x the slope is log(2 / (1 + x)) / log(x), from -0.5 at x = 1 towards -1
    if not -1 < slope < -0.5:
        raise DatasheetError(f"an ideal a/T + b never has a slope of {slope:g} up to where a/T = b")
    low, high = 0.0, 20.0
    for _ in range(200):
        middle = (low + high) / 2
        x = 10 ** middle
        if math.log(2 / (1 + x)) / math.log(x) > slope:
            low = middle
        else:
            high = middle
    return high


def corner_benches(spec: CellSpec, measured: dict) -> tuple[dict, dict, str]:
    """The bench and summary of each corner, checked to belong to that corner, and the kit gate beside them."""
    benches, summaries = {}, {}
    for name in CORNERS:
        bench, summary = measured[name].bench, measured[name].summary
        if bench is None or summary is None:
            raise DatasheetError(f"{spec.name} at {name}: no energy bench")
        if bench.cell != spec.name or bench.corner != name:
            raise DatasheetError(f"the {name} figures of {spec.name} hold the bench of {bench.cell} at {bench.corner}")
        benches[name], summaries[name] = bench, summary
    kits = sorted({bench.kit_cell for bench in benches.values()})
    if len(kits) != 1:
        raise DatasheetError(f"{spec.name}: the corners set different kit gates beside it ({', '.join(kits)})")
    if len({summary.r_pcn for summary in summaries.values()}) != 1:
        raise DatasheetError(f"{spec.name}: the corners were summarised with different R_PCN")
    return benches, summaries, kits[0]


def fit_column(bench: chain.CellEnergy, summary: report.Summary) -> list[str]:
    curve, found = summary.fits["random"], summary.ranges["random"]
    longest = max(bench.ramps)
    if not found.ramps:
        extent = "none"
    elif len(found.ramps) == 1:
        extent = duration(found.ramps[0] * NANO)
    else:
        extent = f"{duration(found.ramps[0] * NANO)} to {duration(found.ramps[-1] * NANO)}"
    return [f"{number(curve.a * FEMTO * NANO)} fJ ns", f"{number(curve.b * FEMTO)} fJ",
            f"{number(curve.c * longest * FEMTO)} fJ", extent, number(found.decades),
            "none" if found.slope is None else number(found.slope),
            f"{number(summary.capacitance * FEMTO)} fF", f"{number(summary.r_gate / 1e3)} kOhm"]


def energy_lines(spec: CellSpec, measured: dict, netlist: str, kit_netlist: str, strap: str,
                 image: str) -> list[str]:
    """The energy section of a page, from the bench of each corner."""
    benches, summaries, kit = corner_benches(spec, measured)
    y, y_n = spec.outputs
    short, long = chain.SHORT_CHAIN, chain.LONG_CHAIN
    lines = heading("Energy per cycle", "-") + [""]
    lines += paragraph(f"The energy per cycle of one gate is measured in uniform chains of {short} and {long} "
                       f"gates of {spec.name}, with each gate on the next phase (PC1 to PC4 in turn) and on its "
                       f"own PC source. Every source of a chain is integrated with its sign (reltol "
                       f"{exponent(chain.RELTOL)}), so the charge that flows back into a source counts. The energy "
                       f"of one gate is (E({long}) - E({short})) / {long - short}, in which the ends of the chains "
                       f"cancel. The data is random with a fixed seed ({chain.SEED}). The kit's {kit} is measured "
                       f"as one gate with buffered inputs ({chain.KIT_DRIVER}) and one {kit} as its load, on the "
                       f"same random words with one new word per four ramps, and only its own VDD is integrated. "
                       f"The runs use ``{netlist}`` and ``{kit_netlist}`` (``make datasheets``).")
    if kit in chain.COMPOSITES:
        words = {1: "one", 2: "two", 3: "three", 4: "four"}
        parts = listing([f"{words[count]} {part}" for part, count in chain.COMPOSITES[kit].items()])
        lines += paragraph(f"The kit has no gate of this function, so {kit} is made of {parts} "
                           f"(``benches/{kit}.spice``).")

    # set the gate beside the kit's at each listed ramp
    rows, gaps = [], []
    for ramp_ns in ENERGY_POINTS_NS:
        for name in CORNERS:
            bench = benches[name]
            if ramp_ns < bench.first_ns * (1 - 1e-9):
                rows.append([f"{ramp_ns:g} ns", name, "does not work", "not run", ""])
                gaps.append(f"At {name}, T = {ramp_ns:g} ns is shorter than the first ramp of the sweep "
                            f"({bench.first_ns:g} ns), so neither gate is run there.")
                continue
            gate = report.at(bench.per_gate("random"), ramp_ns)
            peer = report.at(sorted(bench.kit.items()), ramp_ns)
            if gate is None or peer is None:
                raise DatasheetError(f"{spec.name} at {name}: the sweep has no ramp of {ramp_ns:g} ns")
            if peer <= 0:
                raise DatasheetError(f"{kit} at {name} draws {peer!r} J at T = {ramp_ns:g} ns")
            rows.append([f"{ramp_ns:g} ns", name, f"{number(gate * FEMTO)} fJ", f"{number(peer * FEMTO)} fJ",
                         number(gate / peer)])
    lines += table(["T", "Corner", spec.name, kit, "Ratio"], rows) + [""]
    if gaps:
        lines += paragraph(" ".join(gaps))

    # say where random data fails above the shortest working ramp
    for name in CORNERS:
        failed = measured[name].chain_failures
        if failed:
            ramps = listing([f"{ramp_ns:g} ns" for ramp_ns, _ in failed])
            first = re.sub(r"; see [^)]*", "", failed[0][1].split(": ", 1)[-1])
            lines += paragraph(f"At {name} the cell works with alternating data from {measured[name].ramp_ns:g} ns, "
                               f"but a chain of {spec.name} with the bench's random data evaluates wrongly at "
                               f"{ramps}. At {failed[0][0]:g} ns, {first}, so the sweep of that corner starts at "
                               f"{benches[name].first_ns:g} ns.")

    # write the fit of each corner
    longest = max(max(bench.ramps) for bench in benches.values()) * NANO
    shallow = max(SLOPE_LIMITS)
    lines += paragraph(f"The random-data energies of each corner are fitted with E(T) = a/T + b + cT, each "
                       f"weighted by 1/E. The adiabatic range holds the swept ramps at which a/T exceeds b + cT, "
                       f"and its slope is that of log E over log T between the energies at its two ends. The spec "
                       f"row wants a slope between {number(SLOPE_LIMITS[0])} and {number(SLOPE_LIMITS[1])}. Note "
                       f"that even an ideal a/T + b, over a range that ends where a/T = b, reaches {number(shallow)} "
                       f"only over {number(ideal_decades(shallow))} decades or more. C is the charge that the tested "
                       f"gate draws from its own PC during its evaluations at T = {number(chain.LONGEST_NS)} ns, "
                       f"divided by VDD. R_GATE is a/(2 C^2 VDD^2), with a fitted to the energy of that PC source "
                       f"alone.")
    columns = {name: fit_column(benches[name], summaries[name]) for name in CORNERS}
    labels = ["a", "b", f"cT at T = {duration(longest)}", "Adiabatic range", "Decades", "Slope", "C", "R_GATE"]
    rows = [[label] + [columns[name][index] for name in CORNERS] for index, label in enumerate(labels)]
    lines += table(["Figure", *CORNERS], rows) + [""]
    lines += paragraph(f"The bench drives each PC pin from an ideal source, so R_GATE is the gate's own. The strap "
                       f"of {STRAP} adds R_PCN = {number(summaries[CORNERS[0]].r_pcn)} ohm in series (``{strap}``, "
                       f"``make gds``).")

    # set the floor beside the dump of the residual
    lines += paragraph(f"The floor b can be set beside the energy C V_res^2 / 2 that is lost when a residual V_res "
                       f"is dumped. V_res is the higher of the rest levels of {y} and {y_n} after a cycle that the "
                       f"output won, taken on the first gate of the chain of {short} gates at T = "
                       f"{number(FLOOR_RAMP_NS)} ns, and C is the capacitance above. The bench also integrates "
                       f"every source over each of that gate's four phases, but these shares include the energy "
                       f"that the nodes store and give back later, so they do not show which phase dissipates b. "
                       f"The table therefore gives this comparison only.")
    rows = []
    for name in CORNERS:
        summary = summaries[name]
        comparison = summary.phases.get(FLOOR_RAMP_NS)
        if comparison is None:
            raise DatasheetError(f"{spec.name} at {name}: the bench has no fan-out run at T = {FLOOR_RAMP_NS:g} ns")
        levels = [level for level in comparison.residuals if level is not None]
        if not levels:
            raise DatasheetError(f"{spec.name} at {name}: the fan-out run at T = {FLOOR_RAMP_NS:g} ns has no rest "
                                 f"level after a won cycle")
        rest = max(levels)
        dump = summary.capacitance * rest ** 2 / 2
        rows.append([name, f"{number(summary.fits['random'].b * FEMTO)} fJ", f"{number(rest)} V",
                     f"{number(dump * FEMTO)} fJ"])
    lines += table(["Corner", "b", "V_res", "C V_res^2 / 2"], rows) + [""]

    # place the plot
    lines += paragraph(f"The plot gives the energy per cycle over T at both corners, from the shortest working ramp "
                       f"to {duration(longest)}. The markers are the random-data energies of {spec.name}, the solid "
                       f"lines their fit, and the dashed lines the energies of {kit} (``make datasheets``).")
    lines += [f".. image:: {image}", ""]
    return lines


def energy_series(spec: CellSpec, measured: dict) -> tuple[str, list[Series]]:
    """The plot title and the curves of the gate and the kit's gate at each corner."""
    benches, summaries, kit = corner_benches(spec, measured)
    series = []
    for name in CORNERS:
        bench, curve = benches[name], summaries[name].fits["random"]
        points = tuple((ramp * NANO, value * FEMTO) for ramp, value in bench.per_gate("random"))
        first, last = min(bench.ramps), max(bench.ramps)
        samples = [first * (last / first) ** (step / (FIT_SAMPLES - 1)) for step in range(FIT_SAMPLES)]
        line = tuple((ramp * NANO, curve(ramp) * FEMTO) for ramp in samples)
        series.append(Series(f"{spec.name} {name}", COLOURS[name], points, line))
    for name in CORNERS:
        line = tuple((ramp * NANO, value * FEMTO) for ramp, value in sorted(benches[name].kit.items()))
        series.append(Series(f"{kit} {name}", COLOURS[name], (), line, dashed=True))
    return f"Energy per cycle of {spec.name} and {kit}", series


def decade_span(values: list[float]) -> tuple[int, int]:
    low = math.floor(math.log10(min(values)) + 1e-9)
    high = math.ceil(math.log10(max(values)) - 1e-9)
    return low, max(high, low + 1)


def coordinate(value: float) -> str:
    return f"{value:.2f}"


def energy_svg(title: str, series: list[Series]) -> str:
    """A log-log plot of E per cycle in fJ over T in ns, as SVG text with fixed decimals."""
    if not series:
        raise DatasheetError("the energy plot has no series")
    for curve in series:
        if not curve.points and not curve.line:
            raise DatasheetError(f"the series {curve.label} of the energy plot has no points")
        for ramp, value in (*curve.points, *curve.line):
            if not (ramp > 0 and value > 0 and math.isfinite(ramp) and math.isfinite(value)):
                raise DatasheetError(f"the series {curve.label} has the point ({ramp!r} ns, {value!r} fJ), "
                                     f"which a log axis cannot show")
    every = [point for curve in series for point in (*curve.points, *curve.line)]
    x_low, x_high = decade_span([ramp for ramp, _ in every])
    y_low, y_high = decade_span([value for _, value in every])

    def place(ramp, value):
        x = PLOT_LEFT + (math.log10(ramp) - x_low) / (x_high - x_low) * PLOT_WIDTH
        y = PLOT_TOP + PLOT_HEIGHT - (math.log10(value) - y_low) / (y_high - y_low) * PLOT_HEIGHT
        return coordinate(x), coordinate(y)

    right, bottom = PLOT_LEFT + PLOT_WIDTH, PLOT_TOP + PLOT_HEIGHT
    lines = ['<?xml version="1.0" encoding="UTF-8"?>',
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{coordinate(SVG_WIDTH)}" '
             f'height="{coordinate(SVG_HEIGHT)}" viewBox="0 0 {coordinate(SVG_WIDTH)} {coordinate(SVG_HEIGHT)}" '
             f'font-family="sans-serif" font-size="12">',
             "<!-- generated by glideramp.datasheet (make datasheets); do not edit -->",
             f'<rect x="0" y="0" width="{coordinate(SVG_WIDTH)}" height="{coordinate(SVG_HEIGHT)}" fill="white"/>',
             f'<text x="{coordinate(PLOT_LEFT)}" y="{coordinate(PLOT_TOP - 18)}" font-size="14">{escape(title)}</text>']

    # draw the decade grid and its labels
    for power in range(x_low, x_high + 1):
        x, _ = place(10.0 ** power, 10.0 ** y_low)
        lines += [f'<line x1="{x}" y1="{coordinate(PLOT_TOP)}" x2="{x}" y2="{coordinate(bottom)}" '
                  f'stroke="#d0d0d0"/>',
                  f'<line x1="{x}" y1="{coordinate(bottom)}" x2="{x}" y2="{coordinate(bottom + 5)}" stroke="black"/>',
                  f'<text x="{x}" y="{coordinate(bottom + 19)}" text-anchor="middle">{number(10.0 ** power)}</text>']
    for power in range(y_low, y_high + 1):
        _, y = place(10.0 ** x_low, 10.0 ** power)
        lines += [f'<line x1="{coordinate(PLOT_LEFT)}" y1="{y}" x2="{coordinate(right)}" y2="{y}" '
                  f'stroke="#d0d0d0"/>',
                  f'<line x1="{coordinate(PLOT_LEFT - 5)}" y1="{y}" x2="{coordinate(PLOT_LEFT)}" y2="{y}" '
                  f'stroke="black"/>',
                  f'<text x="{coordinate(PLOT_LEFT - 8)}" y="{coordinate(float(y) + 4)}" '
                  f'text-anchor="end">{number(10.0 ** power)}</text>']
    lines += [f'<rect x="{coordinate(PLOT_LEFT)}" y="{coordinate(PLOT_TOP)}" width="{coordinate(PLOT_WIDTH)}" '
              f'height="{coordinate(PLOT_HEIGHT)}" fill="none" stroke="black"/>',
              f'<text x="{coordinate(PLOT_LEFT + PLOT_WIDTH / 2)}" y="{coordinate(bottom + 40)}" '
              f'text-anchor="middle">T (ns)</text>',
              f'<text x="{coordinate(18)}" y="{coordinate(PLOT_TOP + PLOT_HEIGHT / 2)}" text-anchor="middle" '
              f'transform="rotate(-90 {coordinate(18)} {coordinate(PLOT_TOP + PLOT_HEIGHT / 2)})">'
              f'E per cycle (fJ)</text>']

    # draw every curve, then its legend entry
    for index, curve in enumerate(series):
        dash = ' stroke-dasharray="6 4"' if curve.dashed else ""
        if curve.line:
            path = " ".join(",".join(place(ramp, value)) for ramp, value in curve.line)
            lines.append(f'<polyline points="{path}" fill="none" stroke="{curve.colour}" stroke-width="1.5"{dash}/>')
        for ramp, value in curve.points:
            x, y = place(ramp, value)
            lines.append(f'<circle cx="{x}" cy="{y}" r="3" fill="{curve.colour}"/>')
        row = PLOT_TOP + 10 + 20 * index
        start = right + 24
        if curve.line:
            lines.append(f'<line x1="{coordinate(start)}" y1="{coordinate(row)}" x2="{coordinate(start + 28)}" '
                         f'y2="{coordinate(row)}" stroke="{curve.colour}" stroke-width="1.5"{dash}/>')
        if curve.points:
            lines.append(f'<circle cx="{coordinate(start + 14)}" cy="{coordinate(row)}" r="3" '
                         f'fill="{curve.colour}"/>')
        lines.append(f'<text x="{coordinate(start + 36)}" y="{coordinate(row + 4)}">{escape(curve.label)}</text>')
    lines += [f'<text x="{coordinate(SVG_WIDTH - 8)}" y="{coordinate(SVG_HEIGHT - 8)}" text-anchor="end" '
              f'font-size="10" fill="#707070">make datasheets</text>', "</svg>"]
    return "\n".join(lines) + "\n"


def slowest_state(spec: CellSpec, delays: dict, pair: int) -> tuple[bool, float, float]:
    """The level of one pair under which the slowest vector rises, that delay, and the slowest of the other level."""
    if not delays:
        raise DatasheetError(f"{spec.name}: no delay per input vector")
    worst = {level: max(delay for bits, delay in delays.items() if bits[pair] == level) for level in (False, True)}
    level = worst[True] > worst[False]
    return level, worst[level], worst[not level]


def state_lines(spec: CellSpec, liberty: dict, measured: dict, netlist: str) -> list[str]:
    y, y_n = spec.outputs
    names = [true for true, _ in spec.inputs]
    lines = heading("Input states", "-") + [""]
    lines += paragraph(f"The delay tables of the Liberty files hold the slowest input state. The table below gives "
                       f"the rise delay from PC of the output that each state raises, at the first transition of "
                       f"each corner and {number(DELAY_LOAD_PF * 1e3)} fF, from runs on ``{netlist}`` "
                       f"(``make datasheets``).")
    rows = []
    for bits in characterise.vectors(spec):
        if any(bits not in measured[name].vector_delays for name in CORNERS):
            raise DatasheetError(f"{spec.name}: no delay of the input state {bits}")
        rows.append([*("1" if bit else "0" for bit in bits), y if fourphase.output_of(spec, bits) else y_n]
                    + [f"{number(measured[name].vector_delays[bits])} ns" for name in CORNERS])
    lines += table([*names, "Rises", *CORNERS], rows) + [""]
    for pair, name in enumerate(names):
        found = {corner: slowest_state(spec, measured[corner].vector_delays, pair) for corner in CORNERS}
        levels = {corner: (f"{name} high" if level else f"{name} low")
                  if worst - other >= RANKED_SHARE * worst else "neither"
                  for corner, (level, worst, other) in found.items()}
        figures = " and ".join(f"{number(worst, 4)} ns at {corner} against {number(other, 4)} ns"
                               for corner, (_, worst, other) in found.items())
        if set(levels.values()) == {"neither"}:
            lines += paragraph(f"Neither level of {name} is slower by {number(RANKED_SHARE * 100)} % or more ({figures}).")
        elif len(set(levels.values())) == 1:
            lines += paragraph(f"The slowest state of {name} is {levels[CORNERS[0]]} ({figures}).")
        else:
            lines += paragraph("The slowest state of " + name + " is " + " and ".join(
                f"{level} at {corner}" for corner, level in levels.items()) + f" ({figures}).")

    # give setup and hold per side state
    lines += paragraph("Each setup and hold table of the Liberty files is that of one side state, the levels of the "
                       "other input pairs under which the pin decides the output, and carries it as its ``when``. "
                       "The table gives the larger of the rise and fall constraint of each true rail at the first "
                       "transition of each corner. OpenSTA checks every side state and so takes the largest.")
    rows = []
    keys = list(liberty[CORNERS[0]].constraints)
    for corner in CORNERS[1:]:
        if sorted(liberty[corner].constraints) != sorted(keys):
            raise DatasheetError(f"{spec.name}: the corners give setup and hold for different side states")
    for pin, when in keys:
        rows.append([pin, when or "any"] + [f"{number(liberty[corner].constraints[(pin, when)][kind])} ns"
                                            for corner in CORNERS for kind in ("setup", "hold")])
    lines += table(["Pin", "Side state", *[f"{kind} {corner}" for corner in CORNERS
                                           for kind in ("Setup", "Hold")]], rows) + [""]

    # name the side state of the largest setup and hold at each corner
    for corner in CORNERS:
        figures = liberty[corner].constraints
        largest = {kind: max(keys, key=lambda key: figures[key][kind]) for kind in ("setup", "hold")}
        lines += paragraph(f"At {corner} the largest setup is that of {largest['setup'][0]} with "
                           f"{largest['setup'][1] or 'any side state'} "
                           f"({number(figures[largest['setup']]['setup'])} ns), and the largest hold that of "
                           f"{largest['hold'][0]} with {largest['hold'][1] or 'any side state'} "
                           f"({number(figures[largest['hold']]['hold'])} ns).")
    return lines


def datasheet_text(spec: CellSpec, sources: list[str], corners: dict, lef: LefFigures, liberty: dict,
                   measured: dict, netlist: str, kit_netlist: str, strap: str) -> str:
    """The page of one cell, from its LEF, its Liberty figures and its runs of each corner."""
    y, y_n = spec.outputs
    typical, slow = (liberty[name] for name in CORNERS)
    if typical.thresholds != slow.thresholds:
        raise DatasheetError(f"{typical.path} and {slow.path} have different delay thresholds")
    lines = [f".. generated by glideramp.datasheet from {listing(sources)}; do not edit", ""]
    lines += heading(spec.name, "=") + [""]
    lines += paragraph(f"{spec.name} is a PFAL gate with the outputs {y} = {spec.function} and "
                       f"{y_n} = {complement(spec.function)}. Its F network (PC to {y}) is {network_text(spec.f)}, "
                       f"and its dual network (PC to {y_n}) is {network_text(spec.dual)}.")

    # write the pins
    lines += heading("Pins", "-") + [""]
    lines += paragraph(f"The capacitance of each input is the mean of its rise and fall values in "
                       f"``{typical.path.as_posix()}`` (``make liberty``). A signal pin is a Metal2 stub on the "
                       f"vertical track at x from the cell's left edge, and every input is open on its track to "
                       f"the top edge, so a Metal2 branch from the channel above an R0 row, or below an MX row, "
                       f"reaches it (``{lef.path.as_posix()}``).")
    rows = []
    for port in spec.ports:
        value = typical.capacitance.get(port.name)
        track = ", ".join(f"{centre:g} um" for centre in lef.tracks.get(port.name, []))
        if port.use == "ground":
            track = "rail"
        rows.append([port.name, port.direction, port.use, port.side, track,
                     "" if value is None else f"{number(value * 1e3)} fF"])
    lines += table(["Pin", "Direction", "Use", "Side", "Track x", "Capacitance (tt)"], rows) + [""]

    # write the size
    lines += heading("Size", "-") + [""]
    lines += paragraph(f"The cell is {lef.width:g} um wide and {lef.height:g} um high, an area of "
                       f"{lef.width * lef.height:.3f} um2, on the site {lef.site} "
                       f"(``{lef.path.as_posix()}``, ``make lef``).")

    # write the shortest working ramp of each corner
    lines += heading("Ramp of PC", "-") + [""]
    lines += paragraph(f"The ramp time T of PC (the length of each of its four phases) must not be shorter than "
                       f"the shortest working ramp of the corner. With alternating data and max_capacitance on "
                       f"each output, the cell evaluates every judged cycle of the pipeline at each listed ramp "
                       f"from that value up to {max(RAMPS_NS):g} ns. A shorter ramp can let the residual of the "
                       f"previous cycle steer the latch the wrong way. The ramps are taken from the list "
                       f"{listing([f'{ramp:g}' for ramp in sorted(RAMPS_NS)])} ns. The load is the "
                       f"max_capacitance of the corner's Liberty file (``make liberty``), and the ramps come from "
                       f"runs on ``{netlist}`` (``make datasheets``).")
    rows = [[name, f"{number(corners[name].vdd)} V", f"{number(corners[name].temp)} °C",
             f"{number(liberty[name].max_capacitance * 1e3)} fF", f"{measured[name].ramp_ns:g} ns"]
            for name in CORNERS]
    lines += table(["Corner", "VDD", "Temperature", "max_capacitance", "Shortest working T"], rows) + [""]

    # write the delays
    lines += heading("Delays", "-") + [""]
    percent = typical.thresholds
    lines += paragraph(f"The delays are read from ``{typical.path.as_posix()}`` and ``{slow.path.as_posix()}`` "
                       f"(``make liberty``) at the first transition of PC in each file "
                       f"({', '.join(f'{number(liberty[name].transition)} ns at {name}' for name in CORNERS)}) "
                       f"and a load of {number(typical.load * 1e3)} fF. A rise is the rising_edge arc (cell_rise), "
                       f"and a fall is the combinational arc from PC (cell_fall), which OpenSTA keeps in its hold checks. They "
                       f"run from PC at {number(percent[0])} % to the output at {number(percent[1])} % rising or "
                       f"{number(percent[2])} % falling.")
    rows = [[f"PC to {output}", edge] + [f"{number(liberty[name].delays[(output, edge)])} ns" for name in CORNERS]
            for output in (y, y_n) for edge in ("rise", "fall")]
    lines += table(["Arc", "Edge", *CORNERS], rows) + [""]
    lines += paragraph(f"The falls are characterised with the input held through recovery, so the output "
                       f"falls to {number(percent[2])} %. In a pipeline it rests at the residual given below "
                       f"instead.")

    # write the input states
    if len(spec.inputs) > 1:
        lines += state_lines(spec, liberty, measured, netlist)

    # write the energy per cycle
    lines += energy_lines(spec, measured, netlist, kit_netlist, strap, f"{spec.name}_energy.svg")
    lines += paragraph("The internal power in the Liberty files follows the sign-off definition, which counts PC "
                       "as the input that charges the load, so it reads 0. Use the energy per cycle above "
                       "instead.")

    # write the pipeline residual
    cycles = fourphase.CYCLES - 1
    lines += heading("Pipeline residual", "-") + [""]
    lines += paragraph("In a pipeline the input of a gate falls before the gate recovers, so the high output "
                       "follows PC down only through its pMOS and rests near the pMOS threshold through the wait "
                       "phase. The residual is dumped without recovery when the other output wins the next "
                       "evaluation. The table gives the level of the output that was high, at the end of the "
                       "following wait phase just before PC rises again, as the largest over the "
                       f"{cycles} judged cycles of the pipeline at T = {RESIDUAL_RAMP_NS:g} ns with "
                       f"{number(PIPELINE_LOAD_FF)} fF on each output (``make datasheets``).")
    rows = [[name, f"{number(measured[name].residual)} V"] for name in CORNERS]
    lines += table(["Corner", "Residual"], rows)
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="write the datasheet of each PFAL cell")
    parser.add_argument("specs", type=Path, nargs="+", help="cell specs, cells/NAME.toml")
    parser.add_argument("--to", type=Path, required=True, help="folder for NAME.rst and NAME_energy.svg")
    parser.add_argument("--lef", type=Path, default=Path("lef"), help="folder of the LEF abstracts")
    parser.add_argument("--liberty", default="lib/glideramp_{corner}.lib", help="Liberty file, per corner")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice",
                        help="netlist to simulate, per cell; the kit's netlists are read from its folder")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help=f"folder of {STRAP}.gds")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file with the [[corner]] entries")
    parser.add_argument("--work", type=Path, default=Path("build/datasheet"), help="folder for the runs")
    parser.add_argument("--workers", type=int, help="ngspice runs side by side (default: the core count)")
    arguments = parser.parse_args(argv)

    try:
        corners = read_corners(arguments.limits)
        if missing := [name for name in CORNERS if name not in corners]:
            raise DatasheetError(f"{arguments.limits}: no corner {', '.join(missing)}")
        corners = {name: corners[name] for name in CORNERS}
        rules = load_rules()

        # read every input before the first run
        cells, jobs = [], []
        for path in arguments.specs:
            spec = load_spec(path, rules)
            if isinstance(spec, LOGICLESS):
                print(f"datasheet: {spec.name} has no logic and no datasheet")
                continue
            lef = read_lef(arguments.lef / f"{spec.name}.lef", spec)
            liberty = {name: read_liberty(Path(arguments.liberty.format(corner=name)), spec) for name in CORNERS}
            netlist = Path(arguments.netlist.format(cell=spec.name))
            if not netlist.is_file():
                raise DatasheetError(f"{netlist}: no extracted netlist of {spec.name} (make extract writes it)")
            if spec.name not in chain.KIT_PEERS:
                raise DatasheetError(f"{spec.name}: no kit gate is known to set beside it")
            peer = chain.KIT_PEERS[spec.name]
            extracted = Path(arguments.netlist).parent
            peer_netlists = chain.kit_netlists(peer, extracted)
            read_kit(peer_netlists[0], peer)
            for part in peer_netlists[1:]:
                read_kit(part, part.stem)
            driver = extracted / f"{chain.KIT_DRIVER}.spice"
            read_kit(driver, chain.KIT_DRIVER)
            kit_netlists = peer_netlists + [driver] * (driver not in peer_netlists)
            cells.append((path, spec, lef, liberty, netlist, kit_netlists))
            jobs += [Job(spec, corners[name], netlist, liberty[name].max_capacitance, tuple(peer_netlists), driver,
                         liberty[name].transition) for name in CORNERS]

        # take R_PCN from the strap cell's drawn squares and vias
        strap = arguments.gds / f"{STRAP}.gds"
        if not strap.is_file():
            raise DatasheetError(f"{strap}: no GDS of {STRAP} (make gds writes it)")
        r_pcn = max(strap_resistance(strap, rules, STRAP).values())
        print(f"datasheet: R_PCN of {STRAP} is {r_pcn:.2f} ohm")

        measured = measure(jobs, arguments.work, r_pcn, arguments.workers)
        pages = {}
        for path, spec, lef, liberty, netlist, kit_netlists in cells:
            sources = [path.as_posix(), lef.path.as_posix(), *[liberty[name].path.as_posix() for name in CORNERS],
                       arguments.limits.as_posix(), netlist.as_posix(),
                       *[shown(kit_netlist) for kit_netlist in kit_netlists], strap.as_posix()]
            figures = {name: measured[(spec.name, name)] for name in CORNERS}
            text = datasheet_text(spec, sources, corners, lef, liberty, figures, netlist.as_posix(),
                                  shown(kit_netlists[0]), strap.as_posix())
            pages[spec.name] = (text, energy_svg(*energy_series(spec, figures)))
    except ValueError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    arguments.to.mkdir(parents=True, exist_ok=True)
    for name, (text, plot) in pages.items():
        (arguments.to / f"{name}.rst").write_text(text)
        (arguments.to / f"{name}_energy.svg").write_text(plot)
        print(f"datasheet: wrote {arguments.to / f'{name}.rst'} and {arguments.to / f'{name}_energy.svg'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
