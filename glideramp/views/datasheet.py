"""Cell datasheets"""

import argparse
import math
import re
import sys
import textwrap
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path
from xml.sax.saxutils import escape

from glideramp.frame import frame
from glideramp.sim import chain, characterise, constraint, fourphase, record, report, spice, sweep
from glideramp.sim.characterise import RAMPS_NS
from glideramp.views.lef import AbstractError, read_macro
from glideramp.views.libread import Group, LibertyError, parse_liberty, table_values
from glideramp.library import ROOT
from glideramp.rules import load_rules
from glideramp.spec import LOGICLESS, CellSpec, StrapSpec, load_spec
from glideramp.sim.spice import LIMITS, Corner, read_corners
from glideramp.strap import strap_resistance

CORNERS = ("tt", "ss")
DELAY_LOAD_PF = 0.004
ENERGY_POINTS_NS = chain.KIT_RAMPS_NS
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
ARRANGEMENTS = {"ideal": "ideal sources", "alternating": "pipeline, alternating data",
                "pairs": "pipeline, every pair of words"}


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
    straps: dict = field(default_factory=dict)


@dataclass
class Measured:
    """The recorded figures of one cell at one corner: the characteriser's ramp search, vector delays and
    residual pipeline, and the energy sweep."""
    ramp_ns: float
    load_ff: float
    residual: float
    recovered: float
    pipeline_ramp_ns: float
    pipeline_load_ff: float
    bench: chain.CellEnergy | None = None
    summary: report.Summary | None = None
    vector_delays: dict = field(default_factory=dict)
    chain_failures: list = field(default_factory=list)
    measured_path: str = ""
    energy_path: str = ""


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

    # take the Metal2 track of each signal pin and the Metal4 strap of each PC pin, as x of its centre
    tracks, straps = {}, {}
    for name, pin in macro["pins"].items():
        for layer, found in (("Metal2", tracks), ("Metal4", straps)):
            centres = sorted({round((box[0] + box[2]) / 2, 3) for shape, box in pin["rects"] if shape == layer})
            if centres:
                found[name] = centres
    return LefFigures(path, width, height, macro["site"], tracks, straps)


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


def read_measured(path: Path, spec: CellSpec, netlist: Path, corner: Corner) -> Measured:
    """The characteriser's record of one cell at one corner, refused when it was made from another netlist."""
    try:
        found = record.read(path, record.MEASURED, ("corner", "cells"))
        where = f"{path} ({spec.name})"
        if record.field(found["corner"], "name", str(path), str) != corner.name:
            raise record.RecordError(f"{path}: a record of the corner {found['corner'].get('name')!r}, "
                                     f"not {corner.name}")
        entry = found["cells"].get(spec.name) if isinstance(found["cells"], dict) else None
        if entry is None:
            raise record.RecordError(f"{path}: no cell {spec.name}")
        record.check_netlist(record.field(entry, "netlist", where, dict), netlist, where)
        first = record.field(entry, "first_ramp", where, dict)
        pipeline = record.field(entry, "pipeline", where, dict)
        vectors = record.field(entry, "vector_delays", where, dict)
        delays = {record.tag_bits(tag, len(spec.inputs), where): record.number(value, f"{where}, {tag}")
                  for tag, value in record.field(vectors, "delays_ns", where, dict).items()}
        if len(spec.inputs) > 1 and sorted(delays) != sorted(characterise.vectors(spec)):
            raise record.RecordError(f"{where}: the vector delays do not hold every input vector")
        return Measured(record.field(first, "ramp_ns", where), record.field(first, "load_ff", where),
                        record.field(pipeline, "residual_end_of_wait_v", where),
                        record.field(pipeline, "residual_end_of_recovery_v", where),
                        record.field(pipeline, "ramp_ns", where), record.field(pipeline, "load_ff", where),
                        vector_delays=delays, measured_path=shown(path))
    except record.RecordError as error:
        raise DatasheetError(str(error)) from None


def read_energy(path: Path, spec: CellSpec, netlist: Path, kit_paths: list[Path], entry: Measured,
                r_pcn: float) -> None:
    """Add the energy sweep of one cell at one corner to its measured figures."""
    try:
        entry.bench, found = sweep.load(path, spec, netlist, kit_paths)
        entry.chain_failures = sweep.chain_failures(found, str(path))
        entry.summary = report.summarise(entry.bench, r_pcn)
    except (record.RecordError, chain.ChainError) as error:
        raise DatasheetError(str(error)) from None
    entry.energy_path = shown(path)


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
    toggled = summary.ranges.get("alternating")
    return [f"{number(curve.a * FEMTO * NANO)} fJ ns", f"{number(curve.b * FEMTO)} fJ",
            f"{number(curve.c * longest * FEMTO)} fJ", extent, number(found.decades),
            "none" if found.slope is None else number(found.slope),
            "none" if toggled is None or toggled.slope is None else number(toggled.slope),
            f"{number(summary.capacitance * FEMTO)} fF", f"{number(summary.r_gate / 1e3)} kOhm"]


def energy_lines(spec: CellSpec, measured: dict, netlist: str, kit_netlist: str, strap: str,
                 image: str) -> list[str]:
    """The energy section of a page, from the bench of each corner."""
    benches, summaries, kit = corner_benches(spec, measured)
    y, y_n = spec.outputs
    short, long = chain.SHORT_CHAIN, chain.LONG_CHAIN
    window = chain.WINDOW_CYCLES
    (chained, _), sides = spec.inputs[0], [true for true, _ in spec.inputs[1:]]
    lines = heading("Energy per cycle", "-") + [""]
    wiring = (f"Each gate takes the outputs of the gate before it crossed ({y_n} on {chained} and {y} on its "
              f"complement), because with random side inputs the plain chain's {chained} would settle to a "
              f"constant. " if chain.crossed(spec) else "")
    side_text = (f"The side inputs ({listing(sides)}) of every gate are independent random words. " if sides else "")
    lines += paragraph(f"The energy per cycle of one gate is measured in uniform chains of {short} and {long} "
                       f"gates of {spec.name}, with each gate on the next phase (PC1 to PC4 in turn) and on its "
                       f"own PC source. Every source of a chain is integrated with its sign (reltol "
                       f"{exponent(chain.RELTOL)}), so the charge that flows back into a source counts. The energy "
                       f"of one gate is (E({long}) - E({short})) / {long - short}, in which the ends of the chains "
                       f"cancel. {wiring}{side_text}The random words have a fixed seed ({chain.SEED}) and repeat "
                       f"every {window} cycles, and the energy is integrated over one such period, so each node "
                       f"stores the same energy at both ends of it. The difference between the energies of the "
                       f"two halves of the period is given as the uncertainty of the figure. The runs use "
                       f"``{netlist}`` (``make energy``, recorded in "
                       f"{listing([f'``{measured[name].energy_path}``' for name in CORNERS])}).")
    lines += paragraph(f"The kit's {kit} is measured as one gate with buffered inputs ({chain.KIT_DRIVER}) and one "
                       f"{kit} as its load, with one new word per four ramps, and only its own VDD is integrated "
                       f"(``{kit_netlist}``). Its words follow a de Bruijn sequence, in which every ordered pair of "
                       f"words occurs once, and the energy of each word is taken with the word before it. Its "
                       f"figure on the same data is the mean of these energies, each pair weighted by how often "
                       f"the measured gates of {spec.name} saw it. The mean over every pair, which is the exact "
                       f"average over uniformly random words, is given beside it. The kit runs only at the ramps of "
                       f"the ratios, because its energy hardly changes with T.")
    if kit in chain.COMPOSITES:
        words = {1: "one", 2: "two", 3: "three", 4: "four"}
        parts = listing([f"{words[count]} {part}" for part, count in chain.COMPOSITES[kit].items()])
        lines += paragraph(f"The kit has no gate of this function, so {kit} is made of {parts} "
                           f"(``benches/{kit}.spice``).")

    # set the gate beside the kit's at each ramp of the ratios
    rows, gaps = [], []
    for ramp_ns in ENERGY_POINTS_NS:
        for name in CORNERS:
            bench = benches[name]
            run = bench.kit_run(ramp_ns)
            if run is None:
                raise DatasheetError(f"{spec.name} at {name}: no run of {kit} at T = {ramp_ns:g} ns")
            same, uniform = run.weighted(bench.pairs), run.uniform()
            if same <= 0 or uniform <= 0:
                raise DatasheetError(f"{kit} at {name} draws {same!r} J at T = {ramp_ns:g} ns")
            kit_cells = [f"{number(same * FEMTO)} fJ", f"{number(uniform * FEMTO)} fJ"]
            ramp = bench.ramp(ramp_ns)
            if ramp is None:
                rows.append([f"{ramp_ns:g} ns", name, "not run", *kit_cells, "", ""])
                gaps.append(f"At {name}, T = {ramp_ns:g} ns is shorter than the first ramp of the sweep "
                            f"({bench.first_ns:g} ns), so {spec.name} is not run there.")
                continue
            gate = report.at(bench.per_gate("random"), ramp_ns)
            spread = bench.uncertainty("random", ramp)
            rows.append([f"{ramp_ns:g} ns", name, f"{number(gate * FEMTO)} +- {number(spread * FEMTO, 2)} fJ",
                         *kit_cells, number(gate / same), number(gate / uniform)])
    lines += table(["T", "Corner", spec.name, f"{kit}, same data", f"{kit}, uniform", "Ratio", "Ratio, uniform"],
                   rows) + [""]
    if gaps:
        lines += paragraph(" ".join(gaps))

    # give the change rates of the measured gates, which the data fixes at every corner and ramp
    bench = benches[CORNERS[0]]
    pins = list(next(iter(bench.rates.values())))
    rows = [[f"{stage + 1} of {long}"] + [number(rates[pin]) for pin in pins]
            for stage, rates in sorted(bench.rates.items())]
    lines += paragraph(f"The measured gates are gates {listing([str(stage + 1) for stage in sorted(bench.rates)])} "
                       f"of the chain of {long}. The table gives the fraction of the {window} cycles in which each "
                       f"of their inputs and their output {pins[-1]} change.")
    lines += table(["Gate", *pins], rows) + [""]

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
                       f"and its slope is that of log E over log T between the energies at its two ends. The "
                       f"alternating data (every input of the chain toggling, the side inputs held where the "
                       f"output follows) is run at the two ends of that range only. The spec rows want a slope "
                       f"between {number(SLOPE_LIMITS[0])} and {number(SLOPE_LIMITS[1])}. Note that even an ideal "
                       f"a/T + b, over a range that ends where a/T = b, reaches {number(shallow)} only over "
                       f"{number(ideal_decades(shallow))} decades or more. c is a coefficient of the fit and not the "
                       f"leakage. C is the charge that the tested gate draws from its own PC during its evaluations "
                       f"at T = {number(chain.LONGEST_NS)} ns, divided by VDD. R_GATE is a/(2 C^2 VDD^2), with a "
                       f"fitted to the energy of that PC source alone.")
    columns = {name: fit_column(benches[name], summaries[name]) for name in CORNERS}
    labels = ["a", "b", f"cT at T = {duration(longest)}", "Adiabatic range", "Decades", "Slope",
              "Slope, alternating", "C", "R_GATE"]
    rows = [[label] + [columns[name][index] for name in CORNERS] for index, label in enumerate(labels)]
    lines += table(["Figure", *CORNERS], rows) + [""]
    lines += paragraph(f"The bench drives each PC pin from an ideal source, so R_GATE is the gate's own. The strap "
                       f"of {STRAP} adds R_PCN = {number(summaries[CORNERS[0]].r_pcn)} ohm in series (``{strap}``, "
                       f"``make gds``).")

    # give the static energy beside the rise of E at long ramps
    short_ns, long_ns = report.LEAKAGE_NS
    rows = []
    for name in CORNERS:
        bench = benches[name]
        rise, given = report.static_rise(bench, summaries[name].fits["random"])
        if rise is None:
            raise DatasheetError(f"{spec.name} at {name}: the sweep has no ramp of {short_ns:g} ns or {long_ns:g} ns")
        rows.append([name, f"{number(bench.leakage(long_ns / NANO) * FEMTO)} fJ", f"{number(rise * FEMTO)} fJ",
                     f"{number(given * FEMTO)} fJ"])
    lines += paragraph(f"The static energy is taken from the static power of the gate, summed over every "
                       f"source, with PC and the input rails held at {len(chain.LEAKAGE_LEVELS)} points of each "
                       f"phase. The inputs lead the gate by one phase, so they are high while PC rises, fall while "
                       f"PC holds, stay low while PC falls and rise while PC waits. The mean over the points of a "
                       f"phase (Simpson's rule) lasts T, and the words are weighted as the measured gates saw "
                       f"them. The table sets the rise of the measured E from {duration(short_ns)} to "
                       f"{duration(long_ns)} beside the rise that the static energy and the fit's a/T give. The "
                       f"measured rise is the smaller one where the residual part of b falls as T grows.")
    lines += table(["Corner", f"Static energy at {duration(long_ns)}", "Rise of E",
                    "Static rise and a/T"], rows) + [""]

    # set the floor beside the dump of the residual, and split it by device and phase
    lines += paragraph(f"The floor b can be set beside the energy C V_res^2 / 2 of a residual V_res that is not "
                       f"recovered. V_res is the higher of the levels of {y} and {y_n} after a cycle that the output "
                       f"won, taken on the first gate of the chain of {short} gates at T = {number(FLOOR_RAMP_NS)} "
                       f"ns at the end of the recovery and at the end of the wait, and C is the capacitance above.")
    rows = []
    for name in CORNERS:
        summary = summaries[name]
        comparison = summary.phases.get(FLOOR_RAMP_NS)
        if comparison is None:
            raise DatasheetError(f"{spec.name} at {name}: the bench has no fan-out run at T = {FLOOR_RAMP_NS:g} ns")
        row = [name, f"{number(summary.fits['random'].b * FEMTO)} fJ"]
        for when, levels in (("recovery", comparison.recovered), ("wait", comparison.residuals)):
            known = [level for level in levels if level is not None]
            if not known:
                raise DatasheetError(f"{spec.name} at {name}: the fan-out run at T = {FLOOR_RAMP_NS:g} ns has no "
                                     f"level at the end of the {when} after a won cycle")
            rest = max(known)
            row += [f"{number(rest)} V", f"{number(summary.capacitance * rest ** 2 / 2 * FEMTO)} fJ"]
        rows.append(row)
    lines += table(["Corner", "b", "V_res, recovery", "C V_res^2 / 2", "V_res, wait", "C V_res^2 / 2"], rows) + [""]
    lines += loss_lines(spec, benches)

    # place the plot
    lines += paragraph(f"The plot gives the energy per cycle over T at both corners, from the shortest working ramp "
                       f"to {duration(longest)}. The markers are the random-data energies of {spec.name}, the solid "
                       f"lines their fit, and the dashed lines the energies of {kit} on the same data "
                       f"(``make energy``).")
    lines += [f".. image:: {image}", ""]
    return lines


DEVICE_NAMES = {"evaluate": "evaluation nMOS", "latch_n": "latch nMOS", "latch_p": "latch pMOS"}


def loss_lines(spec: CellSpec, benches: dict) -> list[str]:
    """The channel loss of each kind of device in each phase at the ramps of the split, and the largest parts."""
    lines = paragraph(f"The channel loss of every device, the integral of ``|ids vds|``, is taken in each phase of its "
                      f"own gate at {listing([duration(ramp_ns) for ramp_ns in chain.LOSS_RAMPS_NS])}, per gate "
                      f"as the difference of the two chains, and set beside the energy from every source. At "
                      f"{duration(max(chain.LOSS_RAMPS_NS))} a/T is small, so the split there names the parts of b.")
    rows, named = [], []
    for name in CORNERS:
        if benches[name].devices == 0:
            named.append(f"At {name} the netlist holds no MOS device, so its loss is not split.")
            continue
        for ramp_ns in chain.LOSS_RAMPS_NS:
            try:
                split = benches[name].losses(ramp_ns)
            except chain.ChainError as error:
                raise DatasheetError(f"{spec.name} at {name}: {error}") from None
            gate = report.at(benches[name].per_gate("random"), ramp_ns)
            for kind in chain.DEVICE_KINDS:
                shares = [split[(kind, phase)] for phase in range(4)]
                rows.append([name, duration(ramp_ns), DEVICE_NAMES[kind],
                             *[number(share * FEMTO) for share in shares], number(sum(shares) * FEMTO)])
            total = sum(split.values())
            rows.append([name, duration(ramp_ns), "all devices",
                         *[number(sum(split[(kind, phase)] for kind in chain.DEVICE_KINDS) * FEMTO)
                           for phase in range(4)], number(total * FEMTO)])
            rows.append([name, duration(ramp_ns), "every source", "", "", "", "", number(gate * FEMTO)])
            if ramp_ns == max(chain.LOSS_RAMPS_NS):
                largest = sorted(split.items(), key=lambda item: -item[1])[:3]
                parts = listing([f"the {DEVICE_NAMES[kind]} in the {chain.PHASES[phase]} phase "
                                 f"({number(value * FEMTO)} fJ)" for (kind, phase), value in largest])
                named.append(f"At {name} the largest parts are {parts}, of {number(total * FEMTO)} fJ in all.")
    if rows:
        lines += table(["Corner", "T", "Devices", *[f"{phase} (fJ)" for phase in chain.PHASES], "cycle (fJ)"],
                       rows) + [""]
    return lines + paragraph(" ".join(named))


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
        bench = benches[name]
        line = tuple((ramp * NANO, run.weighted(bench.pairs) * FEMTO) for ramp, run in sorted(bench.kit.items()))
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
             "<!-- generated by glideramp.views.datasheet (make datasheets); do not edit -->",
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
                       f"each corner and {number(DELAY_LOAD_PF * 1e3)} fF, from the characteriser's runs on "
                       f"``{netlist}`` (``make liberty``, recorded in "
                       f"{listing([f'``{measured[name].measured_path}``' for name in CORNERS])}).")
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

    return lines


def constraint_lines(spec: CellSpec, liberty: dict) -> list[str]:
    """Setup and hold of each true rail at the first transition of each corner, per side state."""
    lines = heading("Setup and hold", "-") + [""]
    keys = list(liberty[CORNERS[0]].constraints)
    if not keys:
        raise DatasheetError(f"{spec.name}: the Liberty files give no setup or hold")
    for corner in CORNERS[1:]:
        if sorted(liberty[corner].constraints) != sorted(keys):
            raise DatasheetError(f"{spec.name}: the corners give setup and hold for different side states")
    sides = len(spec.inputs) > 1
    text = ("Setup and hold are taken against the rising edge of PC at 50 %, as the setup_rising and hold_rising "
            "arcs of the Liberty files give them. The table gives the larger of the rise and fall constraint of "
            "each true rail at the first transition of each corner. Each trial swaps both rails of the pin over "
            "one ramp of PC, on a latch whose outputs start at 0 V with "
            f"{number(constraint.LOAD_PF * 1e3)} fF on each output. It passes when the output that should win "
            f"ends above {number(constraint.FINAL_PCT)} % of VDD and the other moves by less than "
            f"{number(constraint.STAND_PCT)} % of VDD. A pair that swaps while PC is high lifts the low output "
            "without flipping the latch, so read a hold by that criterion and not by the Liberty's output "
            "thresholds.")
    if sides:
        text += (" Each setup and hold table is that of one side state, the levels of the other input pairs under "
                 "which the pin decides the output, and carries it as its ``when``. OpenSTA checks every side "
                 "state and so takes the largest.")
    lines += paragraph(text)
    rows = []
    for pin, when in keys:
        rows.append([pin] + ([when or "any"] if sides else [])
                    + [f"{number(liberty[corner].constraints[(pin, when)][kind])} ns"
                       for corner in CORNERS for kind in ("setup", "hold")])
    lines += table(["Pin", *(["Side state"] if sides else []),
                    *[f"{kind} {corner}" for corner in CORNERS for kind in ("Setup", "Hold")]], rows) + [""]

    # name the side state of the largest setup and hold at each corner
    if sides:
        for corner in CORNERS:
            figures = liberty[corner].constraints
            largest = {kind: max(keys, key=lambda key: figures[key][kind]) for kind in ("setup", "hold")}
            lines += paragraph(f"At {corner} the largest setup is that of {largest['setup'][0]} with "
                               f"{largest['setup'][1] or 'any side state'} "
                               f"({number(figures[largest['setup']]['setup'])} ns), and the largest hold that of "
                               f"{largest['hold'][0]} with {largest['hold'][1] or 'any side state'} "
                               f"({number(figures[largest['hold']]['hold'])} ns).")
    return lines


def first_transition_lines(spec: CellSpec, liberty: dict, shortest: dict) -> list[str]:
    """The crossings of supply, temperature and transistors at which the cell misses its file's first
    transition, from the pipeline study of each corner's Liberty file."""
    misses, paths, crossings = [], [], []
    for name in CORNERS:
        path, found = shortest[name]
        paths.append(f"``{path}``")
        entries = {key: value for key, value in found.items() if key[0] == spec.name}
        if not entries:
            raise DatasheetError(f"{path}: no entry of {spec.name}")

        # name the crossings that the study ran for this file
        processes, supplies, temperatures = ([key[index] for key in sorted(entries, key=lambda key: key[index])]
                                             for index in (1, 2, 3))
        crossings.append(f"{listing(list(dict.fromkeys(processes)))} transistors at "
                         f"{listing([f'{number(vdd)} V' for vdd in dict.fromkeys(supplies)])}, at "
                         f"{listing([f'{number(temp)} °C' for temp in dict.fromkeys(temperatures)])}, "
                         f"for the {name} file")
        first = fourphase.ramp_of(liberty[name].transition)
        for (_, process, vdd, temp, data), ramp in sorted(entries.items()):
            if ramp is None or ramp > first * (1 + INDEX_TOLERANCE):
                works = "none of the file's ramps" if ramp is None else f"{number(ramp)} ns"
                misses.append([name, process, f"{number(vdd)} V", f"{number(temp)} °C", ARRANGEMENTS[data], works])
    lines = paragraph(f"``studies/first_transition`` runs the extracted cell at every ramp of each Liberty file, "
                      f"with {'; with '.join(crossings)}, in three arrangements: ideal sources with "
                      f"16 fF on each output as above, and a pipeline of real cells (pfal_buf drivers on the phase "
                      f"before, a copy of the cell on the phase after, 16 fF in all on each output and 200 ohm in "
                      f"series with each PC pin) with alternating data and with every ordered pair of input words. "
                      f"A cycle in which a driver is wrong counts against the ramp. The figures are in "
                      f"{listing(paths)}.")
    if not misses:
        return lines + paragraph("The cell works at the first transition of each file and every longer ramp in "
                                 "every case.")
    lines += paragraph("The cell works at the first transition of each file and every longer ramp in every case "
                       "but those below, where it works from the ramp given. Run it there at that ramp or longer.")
    return lines + table(["File", "Transistors", "VDD", "Temperature", "Arrangement", "Works from T"], misses) + [""]


def datasheet_text(spec: CellSpec, sources: list[str], corners: dict, lef: LefFigures, liberty: dict,
                   measured: dict, netlist: str, kit_netlist: str, strap: str, shortest: dict) -> str:
    """The page of one cell, from its LEF, its Liberty figures and its runs of each corner."""
    y, y_n = spec.outputs
    typical, slow = (liberty[name] for name in CORNERS)
    if typical.thresholds != slow.thresholds:
        raise DatasheetError(f"{typical.path} and {slow.path} have different delay thresholds")
    lines = [f".. generated by glideramp.views.datasheet from {listing(sources)}; do not edit", ""]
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
                       f"max_capacitance of the corner's Liberty file, and the ramps come from the characteriser's "
                       f"runs on ``{netlist}`` (``make liberty``, recorded in "
                       f"{listing([f'``{measured[name].measured_path}``' for name in CORNERS])}). The cells are "
                       f"characterised and checked at 25 °C and 125 °C. With slow transistors at 1.08 V, logic cells "
                       f"fail the ss file's first transition at 25 °C and below, and some still fail it between "
                       f"25 °C and 125 °C.")
    rows = [[name, f"{number(corners[name].vdd)} V", f"{number(corners[name].temp)} °C",
             f"{number(liberty[name].max_capacitance * 1e3)} fF", f"{measured[name].ramp_ns:g} ns"]
            for name in CORNERS]
    lines += table(["Corner", "VDD", "Temperature", "max_capacitance", "Shortest working T"], rows) + [""]
    lines += first_transition_lines(spec, liberty, shortest)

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
                       f"instead. The rises are characterised on a latch whose outputs both start at 0 V, with the "
                       f"inputs held and only the rising output loaded. In a pipeline, where the other output "
                       f"starts at the residual, the rise is slower than the table.")

    # write the input states, then setup and hold
    if len(spec.inputs) > 1:
        lines += state_lines(spec, liberty, measured, netlist)
    lines += constraint_lines(spec, liberty)

    # write the energy per cycle
    lines += energy_lines(spec, measured, netlist, kit_netlist, strap, f"{spec.name}_energy.svg")
    lines += paragraph("The internal power in the Liberty files follows the sign-off definition, which counts PC "
                       "as the input that charges the load, so it reads 0. Use the energy per cycle above "
                       "instead.")

    # write the pipeline residual at the end of the recovery and of the wait
    cycles = fourphase.CYCLES - 1
    lines += heading("Pipeline residual", "-") + [""]
    loads = {(measured[name].pipeline_ramp_ns, measured[name].pipeline_load_ff) for name in CORNERS}
    if len(loads) != 1:
        raise DatasheetError(f"{spec.name}: the corners ran their pipelines at different ramps or loads")
    ramp_ns, load_ff = loads.pop()
    lines += paragraph("In a pipeline the input of a gate falls before the gate recovers, so the high output "
                       "follows PC down only through its pMOS and stops near the pMOS threshold. The table gives "
                       "the level of the output that was high at the end of its recovery, and at the end of the "
                       "following wait just before PC rises again, each as the largest over the "
                       f"{cycles} judged cycles of an alternating-data pipeline at T = {number(ramp_ns)} ns with "
                       f"{number(load_ff)} fF on each output. In the wait the next input moves, which can lower "
                       "the level through the evaluation devices or lift it through their overlap (``make "
                       f"liberty``, recorded in {listing([f'``{measured[name].measured_path}``' for name in CORNERS])}).")
    rows = [[name, f"{number(measured[name].recovered)} V", f"{number(measured[name].residual)} V"]
            for name in CORNERS]
    lines += table(["Corner", "End of recovery", "End of wait"], rows)
    return "\n".join(lines) + "\n"


TAP = re.compile(r"^(R\S*)\s+(\S+)\s+(\S+)\s+(ptap1|ntap1)\s+A=(\S+)\s+P=(\S+)\s*$", re.IGNORECASE)
ROLES = {"spacer": "{name} fills {sites} of a row and carries no logic. It holds the VSS rail and nothing else, so "
                   "it can stand beside any row cell in any flip.",
         "endcap": "{name} closes either end of a row in any flip and carries no logic. It takes the VSS rail to the "
                   "row's end, and its own ptap1 joins the substrate to the rail. The tie is kept inside every edge "
                   "of the cell, so it never merges with a neighbour's tie."}


def read_taps(path: Path, name: str) -> list[tuple[str, str, str, str, str, str]]:
    """The ptap1 and ntap1 devices of a cell's CDL: name, terminals, device, area and perimeter."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no CDL of {name} (make cdl writes it)") from None
    if not re.search(rf"^\.SUBCKT\s+{re.escape(name)}\b", text, re.IGNORECASE | re.MULTILINE):
        raise DatasheetError(f"{path}: no .SUBCKT {name}")
    taps = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][:1] in "Rr" and words[3].lower() in ("ptap1", "ntap1"):
            match = TAP.match(line.strip())
            if not match:
                raise DatasheetError(f"{path}: cannot read the tap line {line.strip()!r}")
            taps.append(match.groups())
    return taps


def read_cell_liberty(path: Path, name: str) -> tuple[float, list[str]]:
    """The area of a cell with no logic in a Liberty file, and which of dont_use and dont_touch it carries."""
    try:
        library = parse_liberty(Path(path).read_text())
        cell = single(library.find("cell", name), f"cell {name}")
        flags = [flag for flag in ("dont_use", "dont_touch") if cell.attributes.get(flag) == "true"]
        return float(cell.attributes["area"]), flags
    except FileNotFoundError:
        raise DatasheetError(f"{path}: Liberty file not found (make liberty writes it)") from None
    except (LibertyError, KeyError, ValueError) as error:
        raise DatasheetError(f"{path}: {name}: {error}") from None


def logicless_text(spec, sources: list[str], lef: LefFigures, site_width: float, taps: list, liberty: dict,
                   cdl: Path, resistances: dict | None = None, gds: Path | None = None) -> str:
    """The page of a cell with no logic: its pins, size, taps, Liberty cell and, for the strap, each phase's
    resistance."""
    lines = [f".. generated by glideramp.views.datasheet from {listing(sources)}; do not edit", ""]
    lines += heading(spec.name, "=") + [""]
    sites = lef.width / site_width
    if abs(sites - round(sites)) > 1e-6:
        raise DatasheetError(f"{lef.path}: {spec.name} is {lef.width:g} um wide, not a whole number of sites")
    sites = round(sites)
    if isinstance(spec, StrapSpec):
        lines += paragraph(f"{spec.name} is the library's tap and power-clock strap cell, and carries no logic. Each "
                           f"of its {spec.phases} Metal4 straps lands on the Metal3 PC track of one phase, so that "
                           f"all rows of a phase can share one strap, and its ptap1 joins the substrate to the VSS "
                           f"rail. An OpenROAD block places one in each row.")
    else:
        count = {1: "one site", 2: "two sites"}.get(sites, f"{sites} sites")
        lines += paragraph(ROLES[spec.role].format(name=spec.name, sites=count))

    # write the pins
    lines += heading("Pins", "-") + [""]
    rows = []
    for port in spec.ports:
        place = "rail" if port.use == "ground" else ", ".join(f"Metal4 at {centre:g} um"
                                                               for centre in lef.straps.get(port.name, []))
        rows.append([port.name, port.direction, port.use, place])
    lines += table(["Pin", "Direction", "Use", "Where"], rows) + [""]

    # write the size
    lines += heading("Size", "-") + [""]
    lines += paragraph(f"The cell is {lef.width:g} um wide and {lef.height:g} um high, {sites} "
                       f"site{'s' if sites > 1 else ''} of {lef.site} ({site_width:g} um each), an area of "
                       f"{lef.width * lef.height:.3f} um2 (``{lef.path.as_posix()}``, ``make lef``).")

    # write the taps
    lines += heading("Taps", "-") + [""]
    if taps:
        lines += paragraph(f"The kit's KLayout LVS extracts each tap below as a device, with the area and "
                           f"perimeter of its drawn tie, which ``{cdl.as_posix()}`` gives (``make cdl``).")
        lines += table(["Device", "Model", "Terminals", "Area", "Perimeter"],
                       [[name, model, f"{first} {second}", area, perimeter]
                        for name, first, second, model, area, perimeter in taps]) + [""]
    else:
        lines += paragraph(f"The cell has no tap device (``{cdl.as_posix()}``, ``make cdl``), so its rows take "
                           f"their substrate ties from the cells beside it.")

    # write the resistance of each strap
    if resistances is not None:
        lines += heading("Strap resistance", "-") + [""]
        lines += paragraph(f"Each resistance runs from a PC pin's label on its Metal4 strap, through the strap's "
                           f"Via3 cuts, to the far end of its Metal3 track, counted in squares of the drawn shapes "
                           f"and the kit's resistance per square and per cut (``{gds.as_posix()}``, ``make gds``). "
                           f"It is only a part of R_PCN. The energy gate will take R_PCN of the worst gate of each "
                           f"phase from an assembled slice.")
        lines += table(["Pin", "Resistance"], [[pin, f"{number(value)} ohm"]
                                                for pin, value in sorted(resistances.items())]) + [""]

    # write the Liberty cell
    lines += heading("Liberty", "-") + [""]
    areas = {area for area, _ in liberty.values()}
    flags = {tuple(found) for _, found in liberty.values()}
    if len(areas) != 1 or len(flags) != 1:
        raise DatasheetError(f"{spec.name}: the corners give different areas or flags")
    marks = flags.pop()
    lines += paragraph(f"Both Liberty files hold {spec.name} with an area of {number(areas.pop(), 5)} um2 and its "
                       f"pins, so that OpenSTA, OpenROAD and Yosys do not black-box it"
                       + (f". It is marked {listing(list(marks))}, so that no tool places or resizes it on its own"
                          if marks else "")
                       + f" ({listing([f'``{shown(path)}``' for path in liberty])}, ``make liberty``).")
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="write the datasheet of each PFAL cell from its views and records")
    parser.add_argument("specs", type=Path, nargs="+", help="cell specs, cells/NAME.toml")
    parser.add_argument("--to", type=Path, required=True, help="folder for NAME.rst and NAME_energy.svg")
    parser.add_argument("--lef", type=Path, default=Path("lef"), help="folder of the LEF abstracts")
    parser.add_argument("--cdl", type=Path, default=Path("cells"), help="folder of the CDL schematics")
    parser.add_argument("--liberty", default="lib/glideramp_{corner}.lib", help="Liberty file, per corner")
    parser.add_argument("--measured", default="build/lib/measured_{corner}.json",
                        help="measurement record of the characteriser, per corner")
    parser.add_argument("--energy", default="build/energy/{cell}_{corner}.json",
                        help="energy record of make energy, per cell and corner")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice",
                        help="netlist that the records must have been made from, per cell; the kit's netlists "
                             "are read from its folder")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help=f"folder of {STRAP}.gds")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file with the [[corner]] entries")
    parser.add_argument("--first-transition", default=str(ROOT / "studies" / "first_transition" / "shortest_{corner}.csv"),
                        help="shortest working ramps of the pipeline study, per corner's Liberty file")
    arguments = parser.parse_args(argv)

    try:
        corners = read_corners(arguments.limits)
        if missing := [name for name in CORNERS if name not in corners]:
            raise DatasheetError(f"{arguments.limits}: no corner {', '.join(missing)}")
        corners = {name: corners[name] for name in CORNERS}
        rules = load_rules()
        site_width = frame(rules).site_width / 1e3

        # take R_PCN from the strap cell's drawn squares and vias
        strap = arguments.gds / f"{STRAP}.gds"
        if not strap.is_file():
            raise DatasheetError(f"{strap}: no GDS of {STRAP} (make gds writes it)")
        resistances = strap_resistance(strap, rules, STRAP)
        r_pcn = max(resistances.values())
        shortest = {}
        for name in CORNERS:
            path = Path(arguments.first_transition.format(corner=name))
            shortest[name] = (shown(path), record.read_shortest(path))

        pages = {}
        for path in arguments.specs:
            spec = load_spec(path, rules)
            lef = read_lef(arguments.lef / f"{spec.name}.lef", spec)
            libraries = [Path(arguments.liberty.format(corner=name)) for name in CORNERS]
            if isinstance(spec, LOGICLESS):
                cdl = arguments.cdl / f"{spec.name}.cdl"
                sources = [path.as_posix(), lef.path.as_posix(), cdl.as_posix(),
                           *[library.as_posix() for library in libraries]]
                extra = {}
                if isinstance(spec, StrapSpec):
                    sources.append(strap.as_posix())
                    extra = {"resistances": resistances, "gds": strap}
                text = logicless_text(spec, sources, lef, site_width, read_taps(cdl, spec.name),
                                      {library: read_cell_liberty(library, spec.name) for library in libraries},
                                      cdl, **extra)
                pages[spec.name] = (text, None)
                continue
            liberty = {name: read_liberty(library, spec) for name, library in zip(CORNERS, libraries)}
            netlist = Path(arguments.netlist.format(cell=spec.name))
            if not netlist.is_file():
                raise DatasheetError(f"{netlist}: no extracted netlist of {spec.name} (make extract writes it)")
            kit, kit_paths, driver = sweep.kit_netlists(spec, netlist.parent)
            for kit_path in kit_paths + [driver]:
                read_kit(kit_path, sweep.kit_cell_name(kit_path, kit, kit_paths))
            kit_netlists = kit_paths + [driver] * (driver not in kit_paths)

            # read both records of each corner, made from this netlist
            figures = {}
            for name in CORNERS:
                figures[name] = read_measured(Path(arguments.measured.format(corner=name)), spec, netlist,
                                              corners[name])
                read_energy(Path(arguments.energy.format(cell=spec.name, corner=name)), spec, netlist, kit_paths,
                            figures[name], r_pcn)
            sources = [path.as_posix(), lef.path.as_posix(), *[library.as_posix() for library in libraries],
                       arguments.limits.as_posix(), netlist.as_posix(),
                       *[shown(kit_netlist) for kit_netlist in kit_netlists], strap.as_posix(),
                       *[figures[name].measured_path for name in CORNERS],
                       *[figures[name].energy_path for name in CORNERS],
                       *[shortest[name][0] for name in CORNERS]]
            text = datasheet_text(spec, sources, corners, lef, liberty, figures, netlist.as_posix(),
                                  shown(kit_netlists[0]), strap.as_posix(), shortest)
            pages[spec.name] = (text, energy_svg(*energy_series(spec, figures)))
    except ValueError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    arguments.to.mkdir(parents=True, exist_ok=True)
    for name, (text, plot) in pages.items():
        (arguments.to / f"{name}.rst").write_text(text)
        written = [arguments.to / f"{name}.rst"]
        if plot is not None:
            (arguments.to / f"{name}_energy.svg").write_text(plot)
            written.append(arguments.to / f"{name}_energy.svg")
        print(f"datasheet: wrote {' and '.join(map(str, written))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
