"""Cell datasheets"""

import argparse
import os
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from glideramp import characterise, fourphase, spice
from glideramp.characterise import RAMPS_NS
from glideramp.lef import AbstractError, read_macro
from glideramp.libread import Group, LibertyError, parse_liberty, table_values
from glideramp.rules import load_rules
from glideramp.spec import CellSpec, StrapSpec, load_spec
from glideramp.spice import LIMITS, Corner, read_corners

CORNERS = ("tt", "ss")
DELAY_LOAD_PF = 0.004
PIPELINE_LOAD_FF = 4.0
ENERGY_RAMPS_NS = (1.0, 10.0)
RESIDUAL_RAMP_NS = 10.0
INDEX_TOLERANCE = 1e-9
WIDTH = 79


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


@dataclass
class LefFigures:
    path: Path
    width: float
    height: float
    site: str


@dataclass
class Measured:
    ramp_ns: float
    load_ff: float
    energy: dict = field(default_factory=dict)
    residual: float | None = None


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
        for output, fall_type in ((y, "clear"), (y_n, "combinational")):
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
    except LibertyError as error:
        raise DatasheetError(f"{path}: {error}") from None
    except (KeyError, IndexError, ValueError) as error:
        raise DatasheetError(f"{path}: garbled Liberty near {error}") from None
    return LibertyFigures(path, capacitance, max(loads), first, load_pf, delays, thresholds)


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
    return LefFigures(path, width, height, macro["site"])


def pipeline(spec: CellSpec, corner: Corner, netlist: Path, ramp_ns: float, load_ff: float, folder: Path,
             figures: bool = False) -> fourphase.Run:
    header = spice.corner_header(corner.process, corner.temp)
    run = fourphase.simulate(spec, netlist, header, corner.vdd, ramp_ns, load_ff, folder, spice.kit_init(),
                             energy=figures, rests=figures)
    wrong = run.wrong()
    print(f"datasheet: {spec.name} at {corner.name}, {load_ff:g} fF, T = {ramp_ns:g} ns: "
          + (f"wrong in cycles {', '.join(map(str, wrong))}" if wrong else "works"), flush=True)
    return run


def shortest_ramp(spec: CellSpec, corner: Corner, netlist: Path, load_ff: float, folder: Path) -> float:
    try:
        return characterise.shortest_working_ramp(spec, corner, netlist, load_ff / 1e3, folder)
    except LibertyError as error:
        raise DatasheetError(str(error)) from None


def pipeline_figures(spec: CellSpec, corner: Corner, netlist: Path, ramp_ns: float, load_ff: float,
                     folder: Path) -> tuple[float, float]:
    """Energy per cycle in J and the residual in V of a working alternating-data pipeline."""
    run = pipeline(spec, corner, netlist, ramp_ns, load_ff, folder, figures=True)
    if not run.works:
        raise DatasheetError(f"{spec.name} at {corner.name}: the pipeline at T = {ramp_ns:g} ns and {load_ff:g} fF "
                             f"is wrong in cycles {', '.join(map(str, run.wrong()))} (see {folder})")
    return run.energy, run.residual()


def measure(jobs: list, work: Path, workers: int | None = None) -> dict:
    """Run the ramp search and the pipelines of every (spec, corner, netlist, max_capacitance) side by side."""
    searches, figures = {}, {}
    with ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        for spec, corner, netlist, max_capacitance in jobs:
            key = (spec.name, corner.name)
            folder = Path(work) / corner.name / spec.name
            searches[key] = pool.submit(shortest_ramp, spec, corner, netlist, max_capacitance * 1e3, folder)
            for ramp in ENERGY_RAMPS_NS:
                figures[key + (ramp,)] = pool.submit(pipeline_figures, spec, corner, netlist, ramp, PIPELINE_LOAD_FF,
                                                     folder / f"pipeline_{ramp:g}ns")
        measured = {}
        for spec, corner, _, max_capacitance in jobs:
            key = (spec.name, corner.name)
            entry = Measured(searches[key].result(), max_capacitance * 1e3)
            for ramp in ENERGY_RAMPS_NS:
                energy, residual = figures[key + (ramp,)].result()
                entry.energy[ramp] = energy
                if ramp == RESIDUAL_RAMP_NS:
                    entry.residual = residual
            measured[key] = entry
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


def datasheet_text(spec: CellSpec, sources: list[str], corners: dict, lef: LefFigures, liberty: dict,
                   measured: dict, netlist: str) -> str:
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
                       f"``{typical.path.as_posix()}`` (``make liberty``).")
    rows = []
    for port in spec.ports:
        value = typical.capacitance.get(port.name)
        rows.append([port.name, port.direction, port.use, port.side,
                     "" if value is None else f"{number(value * 1e3)} fF"])
    lines += table(["Pin", "Direction", "Use", "Side", "Capacitance (tt)"], rows) + [""]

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
                       f"and a fall is the clear arc of {y} or the combinational arc of {y_n} (cell_fall). They "
                       f"run from PC at {number(percent[0])} % to the output at {number(percent[1])} % rising or "
                       f"{number(percent[2])} % falling.")
    rows = [[f"PC to {output}", edge] + [f"{number(liberty[name].delays[(output, edge)])} ns" for name in CORNERS]
            for output in (y, y_n) for edge in ("rise", "fall")]
    lines += table(["Arc", "Edge", *CORNERS], rows) + [""]
    lines += paragraph(f"The clear arc of {y} is characterised with the input held through recovery, so the "
                       f"output falls to {number(percent[2])} %. In a pipeline it rests at the residual given "
                       f"below instead.")

    # write the energy per cycle
    lines += heading("Energy per cycle", "-") + [""]
    cycles = fourphase.CYCLES - 1
    lines += paragraph(f"The energy per cycle is the energy drawn from PC in the alternating-data pipeline on "
                       f"``{netlist}`` with {number(PIPELINE_LOAD_FF)} fF on each output (``make datasheets``). "
                       f"The power that the PC source delivers is integrated with its sign, so the charge "
                       f"recovered into PC counts. It is integrated over the {cycles} whole four-phase cycles "
                       f"after the first and divided by {cycles}. The first cycle starts from a fresh latch and "
                       f"is left out.")
    rows = [[f"{ramp:g} ns"] + [f"{number(measured[name].energy[ramp] * 1e15)} fJ" for name in CORNERS]
            for ramp in ENERGY_RAMPS_NS]
    lines += table(["T", *CORNERS], rows) + [""]
    lines += paragraph("The internal power in the Liberty files follows the sign-off definition, which counts PC "
                       "as the input that charges the load, so it reads 0. Use the energy per cycle above "
                       "instead.")

    # write the pipeline residual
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
    parser.add_argument("--to", type=Path, required=True, help="folder for NAME.rst")
    parser.add_argument("--lef", type=Path, default=Path("lef"), help="folder of the LEF abstracts")
    parser.add_argument("--liberty", default="lib/glideramp_{corner}.lib", help="Liberty file, per corner")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice", help="netlist to simulate, per cell")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file with the [[corner]] entries")
    parser.add_argument("--work", type=Path, default=Path("build/datasheet"), help="folder for the runs")
    parser.add_argument("--workers", type=int, help="ngspice runs side by side (default: the core count)")
    arguments = parser.parse_args(argv)

    try:
        corners = read_corners(arguments.limits)
        if missing := [name for name in CORNERS if name not in corners]:
            raise DatasheetError(f"{arguments.limits}: no corner {', '.join(missing)}")
        corners = {name: corners[name] for name in CORNERS}

        # read every input before the first run
        cells, jobs = [], []
        for path in arguments.specs:
            spec = load_spec(path, load_rules())
            if isinstance(spec, StrapSpec):
                print(f"datasheet: {spec.name} has no logic and no datasheet")
                continue
            lef = read_lef(arguments.lef / f"{spec.name}.lef", spec)
            liberty = {name: read_liberty(Path(arguments.liberty.format(corner=name)), spec) for name in CORNERS}
            netlist = Path(arguments.netlist.format(cell=spec.name))
            if not netlist.is_file():
                raise DatasheetError(f"{netlist}: no extracted netlist of {spec.name} (make extract writes it)")
            cells.append((path, spec, lef, liberty, netlist))
            jobs += [(spec, corners[name], netlist, liberty[name].max_capacitance) for name in CORNERS]

        measured = measure(jobs, arguments.work, arguments.workers)
        pages = {}
        for path, spec, lef, liberty, netlist in cells:
            sources = [path.as_posix(), lef.path.as_posix(), *[liberty[name].path.as_posix() for name in CORNERS],
                       arguments.limits.as_posix(), netlist.as_posix()]
            figures = {name: measured[(spec.name, name)] for name in CORNERS}
            pages[spec.name] = datasheet_text(spec, sources, corners, lef, liberty, figures, netlist.as_posix())
    except ValueError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    arguments.to.mkdir(parents=True, exist_ok=True)
    for name, text in pages.items():
        (arguments.to / f"{name}.rst").write_text(text)
        print(f"datasheet: wrote {arguments.to / f'{name}.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
