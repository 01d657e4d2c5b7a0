#!/usr/bin/env python3
"""Pipeline of real cells across supply, temperature and process"""

import argparse
import itertools
import json
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from glideramp.rules import load_rules
from glideramp.sim import chain, fourphase, record, spice
from glideramp.spec import CellSpec, load_spec
from glideramp.views.libread import delay_index, parse_liberty
from glideramp.views.netlist import cdl_text, chains

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "build" / "studies" / "first_transition"
DRIVER = "pfal_buf"
LOAD_FF = 16.0
PC_OHMS = 200.0
PROCESSES = ("tt", "ss", "ff")
SUPPLIES = (1.08, 1.2)
TEMPERATURES = (25.0, 125.0)
# the kit's resistor and capacitor corner that goes with each transistor corner
PARASITIC_CORNER = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
# ideal is the arrangement of benches/first_ramp.py: ideal sources and 16 fF, with alternating data
DATA = ("alternating", "pairs", "ideal")
CONDITION = record.SHORTEST_CONDITION
LOGIC_CELLS = ("pfal_buf", "pfal_and2", "pfal_xor2", "pfal_or2", "pfal_and3", "pfal_maj3", "pfal_mux2")


class PipelineError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    cell: str
    process: str
    vdd: float
    temp: float
    ramp_ns: float
    data: str


def header(process: str, vdd: float, temp: float) -> str:
    if process not in PARASITIC_CORNER:
        raise PipelineError(f"no transistor corner {process!r}; the corners are {', '.join(PARASITIC_CORNER)}")
    models = spice.model_folder() / "models"
    parasitic = PARASITIC_CORNER[process]
    return spice.corner_header(process, temp) + "\n".join([f".lib {models / 'cornerRES.lib'} res_{parasitic}",
                                                           f".lib {models / 'cornerCAP.lib'} cap_{parasitic}",
                                                           f".param vdd={vdd:g}"]) + "\n"


def words_of(spec: CellSpec, data: str) -> list[tuple]:
    """The input words of the cell under test, cycle by cycle."""
    if data in ("alternating", "ideal"):
        return fourphase.alternating_vectors(spec, 2 * fourphase.CYCLES)
    if data == "pairs":
        return chain.de_bruijn(len(spec.inputs))
    raise PipelineError(f"no data {data!r}; the data are {', '.join(DATA)}")


def input_capacitance(library: Path, cell: str, pin: str) -> float:
    """The capacitance of one input pin in the Liberty file, in fF."""
    try:
        cells = parse_liberty(library.read_text()).find("cell", cell)
    except OSError as error:
        raise PipelineError(f"{library}: {error.strerror}") from None
    pins = [found for entry in cells for found in entry.find("pin") if found.arguments[0] == pin]
    if len(pins) != 1 or "capacitance" not in pins[0].attributes:
        raise PipelineError(f"{library}: no capacitance of {cell} pin {pin}")
    return float(pins[0].attributes["capacitance"]) * 1e3


def deck(spec: CellSpec, driver: CellSpec, orders: dict, includes: list[str], point: Point, words: list[tuple],
         input_ff: float) -> str:
    """Drivers on the phase before the cell, a second copy of the cell on the phase after, each PC pin behind
    its own resistor."""
    ramp = point.ramp_ns * 1e-9
    vdd = point.vdd
    y, y_n = spec.outputs
    lines = [f"{spec.name} between {driver.name} drivers and its own copy, {point.data} data, ramp {ramp:.4e} s",
             header(point.process, point.vdd, point.temp).rstrip("\n")]
    lines += [f".include {include}" for include in includes]
    lines.append("vss vss 0 0")

    # clock the drivers, the cell and its copy on three successive phases
    for phase in range(3):
        lines.append(f"vpc{phase} pc{phase} 0 pulse(0 {vdd:g} {(phase + 1) * ramp:.9e} {ramp:.9e} {ramp:.9e} "
                     f"{ramp:.9e} {4 * ramp:.9e})")

    def instance(name: str, cell: CellSpec, nets: dict, phase: int) -> None:
        lines.append(f"r{name} pc{phase} {name}_pc {PC_OHMS:g}")
        nets = dict(nets, PC=f"{name}_pc", VSS="vss")
        lines.append(f"x{name} {' '.join(nets[pin] for pin in orders[cell.name])} {cell.name}")

    # drive each input pair of the cell through a buffer
    (driver_true, driver_complement), (driver_y, driver_y_n) = driver.inputs[0], driver.outputs
    nets = {y: "y", y_n: "yn"}
    for index, (true, complement) in enumerate(spec.inputs):
        bits = [word[index] for word in words]
        lines.append(fourphase.rail_source(f"d{index}t", bits, vdd, ramp))
        lines.append(fourphase.rail_source(f"d{index}c", [not bit for bit in bits], vdd, ramp))
        instance(f"drive{index}", driver, {driver_true: f"d{index}t", driver_complement: f"d{index}c",
                                           driver_y: f"i{index}t", driver_y_n: f"i{index}c"}, 0)
        nets[true], nets[complement] = f"i{index}t", f"i{index}c"
    instance("dut", spec, nets, 1)

    # load the outputs with the copy's first pair, its other pairs held high, and the rest of the load
    copy = {y: "cy", y_n: "cyn"}
    (true, complement), sides = spec.inputs[0], spec.inputs[1:]
    copy[true], copy[complement] = "y", "yn"
    for index, (side_true, side_complement) in enumerate(sides):
        lines.append(fourphase.rail_source(f"s{index}t", [True] * len(words), vdd, ramp, ramp))
        lines.append(fourphase.rail_source(f"s{index}c", [False] * len(words), vdd, ramp, ramp))
        copy[side_true], copy[side_complement] = f"s{index}t", f"s{index}c"
    instance("copy", spec, copy, 2)
    rest = max(LOAD_FF - input_ff, 0.0)
    lines += [f"cload_y y 0 {rest:.4g}f", f"cload_yn yn 0 {rest:.4g}f"]

    # sample both outputs of the cell at the end of every hold
    stop = fourphase.end_of_hold(len(words) - 1, ramp) + 2 * ramp
    control = [".option method=gear", ".control", "set num_threads=1",
               f"tran {ramp / fourphase.STEPS_PER_RAMP:.6e} {stop:.6e} 0 {ramp / fourphase.MAX_STEPS_PER_RAMP:.6e}"]
    for cycle in range(len(words)):
        at = fourphase.end_of_hold(cycle, ramp) + ramp
        control.append(f"meas tran y_{cycle} find v(y) at={at:.6e}")
        control.append(f"meas tran yn_{cycle} find v(yn) at={at:.6e}")

    # sample each driver at the end of its own hold
    for index in range(len(spec.inputs)):
        for cycle in range(len(words)):
            at = fourphase.end_of_hold(cycle, ramp)
            control.append(f"meas tran d{index}_{cycle} find v(i{index}t) at={at:.6e}")
            control.append(f"meas tran d{index}n_{cycle} find v(i{index}c) at={at:.6e}")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def simulate_ideal(spec: CellSpec, point: Point, netlists: str, folder: Path) -> dict:
    netlist = Path(netlists.format(cell=spec.name))
    run = fourphase.simulate(spec, netlist, header(point.process, point.vdd, point.temp), point.vdd, point.ramp_ns,
                             LOAD_FF, folder, spice.kit_init())
    return outcome(point, run.levels, run.expected, run.wrong(), set())


def outcome(point: Point, levels: tuple, expected: tuple, wrong: list[int], driver_wrong: set) -> dict:
    """The row of one run: the cell's own wrong cycles, the cycles a driver got wrong, and the worst winning and
    losing levels of the judged cycles as fractions of VDD."""
    judged = list(zip(levels[1:], expected[1:]))
    return {"point": point.__dict__, "judged": len(judged),
            "wrong": [cycle for cycle in wrong if cycle not in driver_wrong], "driver_wrong": sorted(driver_wrong),
            "worst_winner": min((a if want else b) for (a, b), want in judged) / point.vdd,
            "worst_loser": max((b if want else a) for (a, b), want in judged) / point.vdd}


def simulate(point: Point, netlists: str, library: Path, folder: Path) -> dict:
    rules = load_rules()
    spec = load_spec(ROOT / "cells" / f"{point.cell}.toml", rules)
    if point.data == "ideal":
        return simulate_ideal(spec, point, netlists, folder)
    driver = load_spec(ROOT / "cells" / f"{DRIVER}.toml", rules)
    folder.mkdir(parents=True, exist_ok=True)
    orders, includes = {}, []
    for cell in {cell.name: cell for cell in (driver, spec)}.values():
        text, include = chain.prepare(Path(netlists.format(cell=cell.name)), folder, f"{cell.name}.spice")
        orders[cell.name] = chain.port_order(cell, text)
        includes.append(include)
    words = words_of(spec, point.data)
    input_ff = input_capacitance(library, spec.name, spec.inputs[0][0])
    text = deck(spec, driver, orders, includes, point, words, input_ff)
    cycles = len(words)
    drivers = [[name for cycle in range(cycles) for name in (f"d{index}_{cycle}", f"d{index}n_{cycle}")]
               for index in range(len(spec.inputs))]
    found = spice.run(folder, text, fourphase.level_names(cycles) + sum(drivers, []), spice.kit_init())
    levels = fourphase.levels_of(found, cycles)
    expected = tuple(fourphase.output_of(spec, word) for word in words)
    wrong = fourphase.judge(levels, expected, point.vdd)

    # a cycle in which a driver was wrong says nothing of the cell, so it is counted apart
    inputs_wrong = set()
    for index in range(len(spec.inputs)):
        driven = tuple((found[f"d{index}_{cycle}"], found[f"d{index}n_{cycle}"]) for cycle in range(cycles))
        inputs_wrong.update(fourphase.judge(driven, tuple(word[index] for word in words), point.vdd))
    return outcome(point, levels, expected, wrong, inputs_wrong)


def run_point(arguments: tuple) -> dict:
    point, netlists, library = arguments
    folder = OUTPUT / "runs" / f"{point.cell}_{point.process}_{point.vdd:g}_{point.temp:g}_{point.ramp_ns:g}_{point.data}"
    return simulate(point, netlists, library, folder)


def shortest_ramps(rows: list[dict]) -> list[dict]:
    """For each cell and condition, the shortest listed ramp from which every longer one works, with neither the
    cell nor a driver wrong."""
    outcomes = {}
    for row in rows:
        point = row["point"]
        key = tuple(point[name] for name in CONDITION)
        outcomes.setdefault(key, {})[point["ramp_ns"]] = not (row["wrong"] or row["driver_wrong"])
    return [dict(zip(CONDITION, key), shortest_ns=fourphase.shortest_working_ramp(list(works), works))
            for key, works in outcomes.items()]


def discharged_cdl(spec: CellSpec, width: float) -> str:
    """The schematic with a copy of each network from the other output to VSS, so that the inputs which make one
    output win also empty the other one, from the wait before the evaluation on."""
    rules = load_rules()
    lines = cdl_text(spec, rules).splitlines()
    y, y_n = spec.outputs
    length = rules.r("gate_length")
    added = chains(spec.dual, "MXY", "xy", y, width, length) + chains(spec.f, "MXN", "xn", y_n, width, length)

    # chains() starts every series chain at PC, and these start at VSS
    added = [re.sub(r"^(\S+) PC ", r"\1 VSS ", line) for line in added]
    end = lines.index(".ENDS")
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def write_discharged(cells: list[str], width: float, folder: Path) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    rules = load_rules()
    for cell in dict.fromkeys([DRIVER, *cells]):
        spec = load_spec(ROOT / "cells" / f"{cell}.toml", rules)
        (folder / f"{cell}.cdl").write_text(discharged_cdl(spec, width))
    return str(folder / "{cell}.cdl")


def ramps_of(library: Path) -> list[float]:
    """The ramp of every transition of the Liberty file's delay tables, in ns."""
    try:
        transitions, _ = delay_index(parse_liberty(library.read_text()), str(library))
    except OSError as error:
        raise PipelineError(f"{library}: {error.strerror}") from None
    return [fourphase.ramp_of(transition) for transition in transitions]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="a pipeline of real cells at each crossing of supply, "
                                                 "temperature and transistor corner")
    parser.add_argument("--cells", nargs="+", default=list(LOGIC_CELLS))
    parser.add_argument("--library", type=Path, default=ROOT / "lib" / "glideramp_ss.lib",
                        help="the Liberty file whose transitions give the ramps")
    parser.add_argument("--ramps", type=int, default=0, help="only the first N transitions (0: all)")
    parser.add_argument("--processes", nargs="+", default=list(PROCESSES))
    parser.add_argument("--supplies", nargs="+", type=float, default=list(SUPPLIES))
    parser.add_argument("--temperatures", nargs="+", type=float, default=list(TEMPERATURES))
    parser.add_argument("--data", nargs="+", default=list(DATA))
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted" / "{cell}.spice"))
    parser.add_argument("--workers", type=int, default=spice.cores())
    parser.add_argument("--out", type=Path, default=OUTPUT / "pipeline.json")
    parser.add_argument("--summary", type=Path, help="CSV of the shortest working ramps, to commit")
    parser.add_argument("--discharge", type=float, metavar="WIDTH",
                        help="run the schematics with discharge networks of this width in um in place of --netlists")
    arguments = parser.parse_args(argv)

    try:
        if arguments.discharge:
            arguments.netlists = write_discharged(arguments.cells, arguments.discharge, OUTPUT / "discharged")
            print(f"pipeline: schematics with {arguments.discharge:g} um discharge networks in {OUTPUT / 'discharged'}")
        ramps = ramps_of(arguments.library)
        ramps = ramps[:arguments.ramps] if arguments.ramps else ramps
        points = [Point(*values) for values in itertools.product(arguments.cells, arguments.processes,
                                                                  arguments.supplies, arguments.temperatures,
                                                                  ramps, arguments.data)]
        print(f"pipeline: {len(points)} runs, ramps {', '.join(f'{ramp:g}' for ramp in ramps)} ns", flush=True)
        rows = []
        with ProcessPoolExecutor(max_workers=arguments.workers) as pool:
            for row in pool.map(run_point, [(point, arguments.netlists, arguments.library) for point in points]):
                point = row["point"]
                verdict = f"wrong in {len(row['wrong'])} of {row['judged']}" if row["wrong"] else "works"
                if row["driver_wrong"]:
                    verdict += f", drivers wrong in {len(row['driver_wrong'])}"
                print(f"pipeline: {point['cell']} {point['process']} {point['vdd']:g} V {point['temp']:g} C "
                      f"T = {point['ramp_ns']:g} ns {point['data']}: {verdict} (winner {row['worst_winner']:.3f}, "
                      f"loser {row['worst_loser']:.3f} of VDD)", flush=True)
                rows.append(row)
    except (ValueError, OSError) as error:
        print(f"pipeline: {error}", file=sys.stderr)
        return 1
    failing = [row for row in rows if row["wrong"] or row["driver_wrong"]]

    shortest = shortest_ramps(rows)
    for entry in shortest:
        found = "none" if entry["shortest_ns"] is None else f"{entry['shortest_ns']:g} ns"
        print(f"pipeline: shortest working ramp of {entry['cell']} {entry['process']} {entry['vdd']:g} V "
              f"{entry['temp']:g} C {entry['data']}: {found}")
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(json.dumps({"library": str(arguments.library), "rows": rows, "shortest": shortest}, indent=1) + "\n")
    print(f"pipeline: {len(failing)} of {len(rows)} runs wrong; wrote {arguments.out}")
    if arguments.summary:
        record.write_shortest(arguments.summary, shortest, arguments.library.name, ramps)
        print(f"pipeline: wrote {arguments.summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
