"""Liberty writer for PFAL cells"""

import argparse
import itertools
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from glideramp import fourphase, lef
from glideramp.rules import load_rules
from glideramp.spec import CellSpec, evaluate, load_spec

LIMITS = Path("signoff/glideramp.limits.toml")
LIBRARY = "glideramp"
LOADS_PF = (0.001, 0.004, 0.016)
RAMPS_NS = (0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0)
LONGEST_TRANSITION_NS = 8.0
BISECTION_STEPS = 8
INPUT_PCT = 50
OUTPUT_RISE_PCT = 90
OUTPUT_FALL_PCT = 10
SLEW_LOWER_PCT = 10
SLEW_UPPER_PCT = 90


class LibertyError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Tables:
    transitions: tuple
    loads: tuple
    capacitance: dict = field(default_factory=dict)
    arcs: dict = field(default_factory=dict)
    constraints: dict = field(default_factory=dict)


def read_spec(path: Path) -> CellSpec:
    return load_spec(path, load_rules())


def read_corners(path: Path = LIMITS) -> dict[str, Corner]:
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise LibertyError(f"{path}: limits file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise LibertyError(f"{path}: not valid TOML: {error}") from None
    corners = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise LibertyError(f"{path}: corner {entry!r} needs name, process, vdd and temp") from None
        corners[corner.name] = corner
    if not corners:
        raise LibertyError(f"{path}: no [[corner]] entries")
    return corners


def cell_area(name: str, lef_folder: Path) -> float:
    path = lef_folder / f"{name}.lef"
    if not path.exists():
        raise LibertyError(f"{path}: no LEF of {name} to take its area from")
    width, height = lef.read_macro(path.read_text())["size"]
    return width * height


class Simulator:
    def __init__(self, spec: CellSpec, corner: Corner, netlist: str, folder: Path):
        self.spec, self.corner, self.folder = spec, corner, folder
        (folder / ".spiceinit").write_text(fourphase.kit_init())
        (folder / "cell.spice").write_text(fourphase.subcircuit(netlist))
        self.header = fourphase.corner_header(corner.process, corner.temp) + ".include cell.spice\n"
        self.count = 0

    def run(self, sources: list[str], loads: dict, stop_ns: float, step_ns: float, measures: list[str]) -> dict:
        self.count += 1
        deck = self.folder / f"run{self.count}.sp"
        instance = f"xdut {' '.join(self.spec.pins)} {self.spec.name}"
        lines = [f"{self.spec.name} quick run {self.count}", self.header, "vss VSS 0 0", *sources, instance]
        lines += [f"cload_{pin} {pin} 0 {value}p" for pin, value in loads.items()]
        # gear integration keeps the PSP models from a vanishing timestep at the stop time
        lines += [".option method=gear", ".control", "set num_threads=1",
                  f"tran {step_ns / 10}n {stop_ns}n 0 {step_ns}n",
                  *measures, ".endc", ".end"]
        deck.write_text("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True,
                                text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
        output = result.stdout + result.stderr
        if result.returncode != 0 or fourphase.FAILURE.search(output):
            raise LibertyError(f"ngspice failed on {deck}: " + " | ".join(output.strip().splitlines()[-5:]))

        # every measurement asked for must come back as a finite number
        found = {}
        for line in measures:
            name = line.split()[2]
            match = re.search(rf"^\s*{name}\s*=\s*(\S+)", result.stdout, re.MULTILINE | re.IGNORECASE)
            try:
                value = float(match.group(1)) if match else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise LibertyError(f"ngspice gave no {name} in {deck}")
            found[name] = value
        return found


def pulse(start_ns, ramp_ns, high_ns, low, high):
    up = start_ns + ramp_ns
    down = up + high_ns
    return f"pwl(0 {low} {start_ns}n {low} {up}n {high} {down}n {high} {down + ramp_ns}n {low})"


def output_of(spec: CellSpec, bits: tuple) -> bool:
    return evaluate(spec.function, fourphase.rail_levels(spec, bits))


def vectors(spec: CellSpec) -> list[tuple]:
    return list(itertools.product((False, True), repeat=len(spec.inputs)))


def data_sources(spec: CellSpec, bits: tuple, vdd: float, moving: int | None = None,
                 change_ns: float = 0, ramp_ns: float = 0) -> list[str]:
    # hold every pair at bits, and swap the rails of pair moving at change_ns
    lines = []
    for index, (true, complement) in enumerate(spec.inputs):
        for pin, level in ((true, bits[index]), (complement, not bits[index])):
            before = vdd if level else 0
            if index != moving:
                lines.append(f"v{pin} {pin} 0 {before}")
                continue
            begin = change_ns - ramp_ns / 2
            lines.append(f"v{pin} {pin} 0 pwl(0 {before} {begin}n {before} "
                         f"{begin + ramp_ns}n {vdd - before})")
    return lines


def ramp_of(transition_ns: float) -> float:
    return transition_ns * 100 / (SLEW_UPPER_PCT - SLEW_LOWER_PCT)


def slew_of(ramp_ns: float) -> float:
    return round(ramp_ns * (SLEW_UPPER_PCT - SLEW_LOWER_PCT) / 100, 6)


def transition_index(first_ns: float) -> tuple:
    if first_ns >= 4.0:
        raise LibertyError(f"the first transition {first_ns:g} ns leaves no room below {LONGEST_TRANSITION_NS:g} ns")
    middle = 2.0 if first_ns < 2.0 else 4.0
    return (first_ns, middle, LONGEST_TRANSITION_NS)


def shortest_working_ramp(spec: CellSpec, corner: Corner, netlist: Path, load_pf: float, folder: Path) -> float:
    # search with alternating data at the given load, from the longest listed ramp down
    header = fourphase.corner_header(corner.process, corner.temp)
    init = fourphase.kit_init()
    load_ff = load_pf * 1e3

    def works(ramp_ns):
        run = fourphase.simulate(spec, netlist, header, corner.vdd, ramp_ns, load_ff,
                                 folder / f"ramp_{ramp_ns:g}ns", init)
        wrong = run.wrong()
        print(f"liberty: {spec.name} at {corner.name}, {load_ff:g} fF, T = {ramp_ns:g} ns: "
              + (f"wrong in cycles {', '.join(map(str, wrong))}" if wrong else "works"))
        return not wrong

    ramp = fourphase.shortest_working_ramp(RAMPS_NS, works)
    if ramp is None:
        raise LibertyError(f"{spec.name} {corner.name}: no listed ramp up to {max(RAMPS_NS):g} ns works "
                           f"with alternating data at {load_ff:g} fF")
    return ramp


def measure_delays(sim: Simulator, transition: float, load: float) -> dict:
    vdd = sim.corner.vdd
    ramp = ramp_of(transition)
    start, high = 0.5, max(2.0, ramp)
    stop = start + 2 * ramp + high + ramp + 1.0
    y, y_n = sim.spec.outputs
    half, rise, fall = vdd * INPUT_PCT / 100, vdd * OUTPUT_RISE_PCT / 100, vdd * OUTPUT_FALL_PCT / 100
    lower, upper = vdd * SLEW_LOWER_PCT / 100, vdd * SLEW_UPPER_PCT / 100
    results = {}
    for value, output in ((True, y), (False, y_n)):
        bits = next(bits for bits in vectors(sim.spec) if output_of(sim.spec, bits) == value)
        sources = data_sources(sim.spec, bits, vdd) + [f"vpc PC 0 {pulse(start, ramp, high, 0, vdd)}"]
        out = f"v({output})"
        measures = [
            f"meas tran delay_rise trig v(PC) val={half} rise=1 targ {out} val={rise} rise=1",
            f"meas tran slew_rise trig {out} val={lower} rise=1 targ {out} val={upper} rise=1",
            f"meas tran delay_fall trig v(PC) val={half} fall=1 targ {out} val={fall} fall=1",
            f"meas tran slew_fall trig {out} val={upper} fall=1 targ {out} val={lower} fall=1",
        ]
        found = sim.run(sources, {output: load}, stop, ramp / 50, measures)
        results[output] = {key: found[key] * 1e9 for key in found}
    return results


def sensitising(spec: CellSpec, pair: int, new: bool) -> tuple:
    for bits in vectors(spec):
        if bits[pair] == (not new):
            flipped = bits[:pair] + (new,) + bits[pair + 1:]
            if output_of(spec, bits) != output_of(spec, flipped):
                return bits
    raise LibertyError(f"{spec.name}: the output never depends on {spec.inputs[pair][0]}")


def sampled(sim: Simulator, transition: float, pair: int, new: bool, change_ns: float) -> bool:
    vdd = sim.corner.vdd
    ramp = ramp_of(transition)
    start, high = 1.0, max(2.0, ramp)
    edge = start + ramp / 2
    bits = sensitising(sim.spec, pair, new)
    flipped = bits[:pair] + (new,) + bits[pair + 1:]
    y, _ = sim.spec.outputs
    # give the data the slew of PC, as the template has no axis for it
    sources = data_sources(sim.spec, bits, vdd, pair, edge + change_ns, ramp)
    sources.append(f"vpc PC 0 {pulse(start, ramp, high, 0, vdd)}")
    found = sim.run(sources, {}, start + ramp + high * 0.95, ramp / 50,
                    [f"meas tran level find v({y}) at={start + ramp + high * 0.9}n"])
    return (found["level"] > vdd / 2) == output_of(sim.spec, flipped)


def measure_window(sim: Simulator, transition: float, pair: int, new: bool) -> float:
    # bisect the latest data change, after the PC edge at 50 %, that the latch still takes
    early, late = -ramp_of(transition), ramp_of(transition)
    if not sampled(sim, transition, pair, new, early) or sampled(sim, transition, pair, new, late):
        raise LibertyError(f"{sim.spec.name} {sim.corner.name}: no sampling point within one ramp "
                           f"of the PC edge at transition {transition} ns")
    for _ in range(BISECTION_STEPS):
        middle = (early + late) / 2
        if sampled(sim, transition, pair, new, middle):
            early = middle
        else:
            late = middle
    return (early + late) / 2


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
    found = sim.run(sources, {}, down + high / 2, 0.005, measures)
    return -found["charge_rise"] / vdd * 1e12, found["charge_fall"] / vdd * 1e12


def characterise(spec: CellSpec, corner: Corner, netlist: str, transitions: tuple) -> Tables:
    tables = Tables(transitions, LOADS_PF)
    with tempfile.TemporaryDirectory(prefix=f"liberty_{spec.name}_{corner.name}_") as scratch:
        def simulator(tag):
            folder = Path(scratch) / tag
            folder.mkdir()
            return Simulator(spec, corner, netlist, folder)

        # run every point side by side, one ngspice thread each
        steps = range(len(transitions))
        points = [(i, j) for i in steps for j in range(len(LOADS_PF))]
        rails = [rail for pair in spec.inputs for rail in pair] + ["PC"]
        windows = [(i, pair, new) for i in steps for pair in range(len(spec.inputs)) for new in (True, False)]
        with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
            delays = {point: pool.submit(measure_delays, simulator(f"delay_{point[0]}_{point[1]}"),
                                         transitions[point[0]], LOADS_PF[point[1]])
                      for point in points}
            charges = {pin: pool.submit(measure_capacitance, simulator(f"charge_{pin}"), pin) for pin in rails}
            bounds = {key: pool.submit(measure_window, simulator(f"window_{key[0]}_{key[1]}_{int(key[2])}"),
                                       transitions[key[0]], key[1], key[2])
                      for key in windows}
            delays = {key: value.result() for key, value in delays.items()}
            charges = {key: value.result() for key, value in charges.items()}
            bounds = {key: value.result() for key, value in bounds.items()}

    # gather the tables
    def grid(output, key):
        return [[delays[(i, j)][output][key] for j in range(len(LOADS_PF))] for i in steps]

    for output in spec.outputs:
        tables.arcs[output] = {key: grid(output, key)
                               for key in ("delay_rise", "slew_rise", "delay_fall", "slew_fall")}
    tables.capacitance = charges

    # the latch takes new data up to the bound, so setup and hold meet there
    for pair, (true, complement) in enumerate(spec.inputs):
        rise = [bounds[(i, pair, True)] for i in steps]
        fall = [bounds[(i, pair, False)] for i in steps]
        for rail, rising, falling in ((true, rise, fall), (complement, fall, rise)):
            tables.constraints[rail] = {
                "setup_rising": {"rise": [-value for value in rising], "fall": [-value for value in falling]},
                "hold_rising": {"rise": rising, "fall": falling},
            }
    return tables


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list:
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.arguments[:1] == [name])]


TOKEN = re.compile(r'\s+|\\\n|/\*.*?\*/|("[^"]*")|([^\s(){}:;,"]+)|([(){}:;,])', re.S)


def parse_liberty(text: str) -> Group:
    tokens, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"unexpected {text[position]!r} at offset {position}")
        if match.group(1):
            tokens.append(("word", match.group(1)[1:-1]))
        elif match.group(2):
            tokens.append(("word", match.group(2)))
        elif match.group(3):
            tokens.append((match.group(3), match.group(3)))
        position = match.end()
    index = 0

    def take(kind=None):
        nonlocal index
        if index >= len(tokens):
            raise LibertyError("the file ends inside a group")
        token = tokens[index]
        if kind and token[0] != kind:
            raise LibertyError(f"expected {kind!r} but found {token[1]!r} (token {index})")
        index += 1
        return token[1]

    def arguments():
        values = []
        while tokens[index][0] != ")":
            values.append(take("word"))
            if tokens[index][0] == ",":
                take(",")
        take(")")
        return values

    def body(group):
        while True:
            if tokens[index][0] == "}":
                take("}")
                return group
            name = take("word")
            if tokens[index][0] == ":":
                take(":")
                words = [take("word")]
                while tokens[index][0] == "word":
                    words.append(take("word"))
                group.attributes[name] = " ".join(words)
                take(";")
                continue
            take("(")
            values = arguments()
            if index < len(tokens) and tokens[index][0] == "{":
                take("{")
                group.groups.append(body(Group(name, values)))
            else:
                group.attributes.setdefault(name, []).append(values)
                take(";")

    try:
        kind = take("word")
        take("(")
        library = Group(kind, arguments())
        take("{")
        body(library)
    except IndexError:
        raise LibertyError("the file ends inside a group") from None
    if kind != "library":
        raise LibertyError(f"expected a library group, found {kind!r}")
    if index != len(tokens):
        raise LibertyError(f"text after the library group (token {index})")
    return library


def table_values(group: Group) -> list[list[float]]:
    return [[float(value) for value in row.split(",")] for row in group.attributes["values"][0]]


def number(value: float, digits: int = 5) -> str:
    text = f"{value:.{digits}g}"
    return "0" if text in ("-0", "0") else text


def values_text(rows: list, indent: str) -> list[str]:
    lines = [f"{indent}values ( \\"]
    for index, row in enumerate(rows):
        tail = ", \\" if index < len(rows) - 1 else " \\"
        lines.append(f'{indent}  "{", ".join(number(value) for value in row)}"{tail}')
    lines.append(f"{indent});")
    return lines


def table_text(kind: str, template: str, rows: list, indent: str) -> list[str]:
    return [f"{indent}{kind} ({template}) {{", *values_text(rows, indent + "  "), f"{indent}}}"]


def header_text(name: str, corner: Corner, tables: Tables, sources: list[str]) -> list[str]:
    transitions = ", ".join(number(value) for value in tables.transitions)
    loads = ", ".join(number(value) for value in tables.loads)
    return [
        f"/* {name}: generated by glideramp.liberty from {', '.join(sources)}; do not edit */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1pW\";",
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  input_threshold_pct_rise : {INPUT_PCT};",
        f"  input_threshold_pct_fall : {INPUT_PCT};",
        f"  output_threshold_pct_rise : {OUTPUT_RISE_PCT};",
        f"  output_threshold_pct_fall : {OUTPUT_FALL_PCT};",
        f"  slew_lower_threshold_pct_rise : {SLEW_LOWER_PCT};",
        f"  slew_lower_threshold_pct_fall : {SLEW_LOWER_PCT};",
        f"  slew_upper_threshold_pct_rise : {SLEW_UPPER_PCT};",
        f"  slew_upper_threshold_pct_fall : {SLEW_UPPER_PCT};",
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
        f"  default_max_transition : {number(max(tables.transitions))};",
        f"  default_max_capacitance : {number(max(tables.loads))};",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "    tree_type : balanced_tree;",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        "  lu_table_template (delay_template) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 (\"{transitions}\");",
        f"    index_2 (\"{loads}\");",
        "  }",
        "  lu_table_template (constraint_template) {",
        "    variable_1 : related_pin_transition;",
        f"    index_1 (\"{transitions}\");",
        "  }",
    ]


def arc_text(related: str, timing_type: str, sense: str | None, parts: list, indent: str) -> list[str]:
    lines = [f"{indent}timing () {{", f"{indent}  related_pin : \"{related}\";",
             f"{indent}  timing_type : {timing_type};"]
    if sense:
        lines.append(f"{indent}  timing_sense : {sense};")
    for kind, rows in parts:
        lines += table_text(kind, "delay_template", rows, indent + "  ")
    return lines + [f"{indent}}}"]


def cell_text(spec: CellSpec, tables: Tables, area: float) -> list[str]:
    y, y_n = spec.outputs
    lines = [
        f"  cell ({spec.name}) {{",
        f"    area : {number(area, 8)};",
        "    pg_pin (VSS) {",
        "      voltage_name : VSS;",
        "      pg_type : primary_ground;",
        "    }",
        "    ff (IQ, IQN) {",
        "      clocked_on : \"PC\";",
        f"      next_state : \"{spec.function}\";",
        "      clear : \"!PC\";",
        "    }",
    ]

    # write the pins in the schematic order
    for port in spec.ports:
        pin = port.name
        if port.use == "ground":
            continue
        lines.append(f"    pin ({pin}) {{")
        if port.direction == "input":
            rise, fall = tables.capacitance[pin]
            lines += ["      direction : input;", "      related_ground_pin : VSS;",
                      f"      capacitance : {number((rise + fall) / 2)};",
                      f"      rise_capacitance : {number(rise)};",
                      f"      fall_capacitance : {number(fall)};"]
        if port.use == "clock":
            lines += ["      clock : true;", f"      max_transition : {number(max(tables.transitions))};"]
        elif port.direction == "input":
            lines.append("      nextstate_type : data;")
            for kind, rows in tables.constraints[pin].items():
                lines += ["      timing () {", "        related_pin : \"PC\";", f"        timing_type : {kind};"]
                lines += table_text("rise_constraint", "constraint_template", [rows["rise"]], "        ")
                lines += table_text("fall_constraint", "constraint_template", [rows["fall"]], "        ")
                lines.append("      }")
        else:
            arcs = tables.arcs[pin]
            rising = [("cell_rise", arcs["delay_rise"]), ("rise_transition", arcs["slew_rise"])]
            falling = [("cell_fall", arcs["delay_fall"]), ("fall_transition", arcs["slew_fall"])]
            lines += ["      direction : output;", "      related_ground_pin : VSS;",
                      f"      function : \"{'IQ' if pin == y else 'IQN & PC'}\";",
                      f"      max_capacitance : {number(max(tables.loads))};"]
            lines += arc_text("PC", "rising_edge", None, rising, "      ")
            if pin == y:
                lines += arc_text("PC", "clear", "positive_unate", falling, "      ")
            else:
                lines += arc_text("PC", "combinational", "positive_unate", falling, "      ")
        lines.append("    }")
    return lines + ["  }"]


def library_text(name: str, corner: Corner, cells: list, sources: list[str]) -> str:
    lines = header_text(name, corner, cells[0][1], sources)
    for spec, tables, area in cells:
        lines += cell_text(spec, tables, area)
    return "\n".join(lines + ["}"]) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="write the Liberty file of PFAL cells at one corner")
    parser.add_argument("specs", type=Path, nargs="+", help="cell specs, cells/NAME.toml")
    parser.add_argument("--corner", required=True, help="corner name from the limits file")
    parser.add_argument("-o", "--output", type=Path, required=True, help="Liberty file to write")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file with the [[corner]] entries")
    parser.add_argument("--netlist", default="cells/{cell}.cdl", help="netlist to simulate, per cell")
    parser.add_argument("--lef", type=Path, default=Path("lef"), help="folder of the LEF abstracts")
    arguments = parser.parse_args(argv)

    try:
        corners = read_corners(arguments.limits)
        if arguments.corner not in corners:
            raise LibertyError(f"corner {arguments.corner!r} is not in {arguments.limits}: "
                               f"{', '.join(corners)}")
        corner = corners[arguments.corner]
        found = []
        for path in arguments.specs:
            spec = read_spec(path)
            netlist = Path(arguments.netlist.format(cell=spec.name))
            if not netlist.exists():
                raise LibertyError(f"{netlist}: netlist of {spec.name} not found")
            found.append((spec, netlist))

        # start the shared transition index at the slowest cell's shortest working ramp
        ramps = {}
        with tempfile.TemporaryDirectory(prefix=f"liberty_ramp_{corner.name}_") as scratch:
            for spec, netlist in found:
                ramps[spec.name] = shortest_working_ramp(spec, corner, netlist, max(LOADS_PF),
                                                         Path(scratch) / spec.name)
                print(f"liberty: {spec.name} at {corner.name} works from T = {ramps[spec.name]:g} ns "
                      f"at {max(LOADS_PF) * 1e3:g} fF")
        transitions = transition_index(slew_of(max(ramps.values())))
        print(f"liberty: transition index at {corner.name}: {', '.join(f'{value:g}' for value in transitions)} ns")

        cells = []
        for spec, netlist in found:
            print(f"liberty: simulating {spec.name} at {corner.name} from {netlist}")
            tables = characterise(spec, corner, netlist.read_text(), transitions)
            cells.append((spec, tables, cell_area(spec.name, arguments.lef)))
        sources = [", ".join(str(path) for path in arguments.specs) + f" and the netlists {arguments.netlist}"]
        text = library_text(f"{LIBRARY}_{corner.name}", corner, cells, sources)
    except ValueError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"liberty: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
