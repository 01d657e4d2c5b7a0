"""Four-phase pipeline runs"""

import itertools
import math
import os
import re
import subprocess
from collections.abc import Callable, Mapping
from dataclasses import dataclass
from pathlib import Path

from glideramp.spec import CellSpec, evaluate

CYCLES = 8
STRICT = (0.9, 0.1)
STEPS_PER_RAMP = 200
MAX_STEPS_PER_RAMP = 50
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.MULTILINE)
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
                     r"no such command|too (few|many) parameters|is not a valid .* line",
                     re.IGNORECASE | re.MULTILINE)


class FourPhaseError(ValueError):
    pass


@dataclass(frozen=True)
class Run:
    ramp_ns: float
    load_ff: float
    vdd: float
    expected: tuple
    levels: tuple
    folder: Path

    def wrong(self, bounds: tuple = STRICT) -> list[int]:
        return judge(self.levels, self.expected, self.vdd, bounds)

    @property
    def works(self) -> bool:
        return not self.wrong()


def model_folder() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FourPhaseError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").exists():
        raise FourPhaseError(f"{folder}: no ngspice models of ihp-sg13g2")
    return folder


def corner_header(process: str, temp: float) -> str:
    return f".lib {model_folder() / 'models' / 'cornerMOSlv.lib'} mos_{process}\n.temp {temp}\n"


def kit_init() -> str:
    libraries = sorted((model_folder() / "osdi").glob("*.osdi"))
    return "set num_threads=1\nset rndseed=1\n" + "".join(f"osdi '{path}'\n" for path in libraries)


def rail_levels(spec: CellSpec, bits: tuple) -> dict[str, bool]:
    levels = {}
    for (true, complement), bit in zip(spec.inputs, bits):
        levels[true], levels[complement] = bool(bit), not bit
    return levels


def alternating_vectors(spec: CellSpec, cycles: int = CYCLES) -> list[tuple]:
    # take a vector with output 1 in even cycles and one with output 0 in odd ones
    vectors = list(itertools.product((True, False), repeat=len(spec.inputs)))
    ones = [bits for bits in vectors if evaluate(spec.function, rail_levels(spec, bits))]
    zeros = [bits for bits in vectors if not evaluate(spec.function, rail_levels(spec, bits))]
    if not ones or not zeros:
        raise FourPhaseError(f"{spec.name}: the function {spec.function!r} never changes its output")
    return [ones[(cycle // 2) % len(ones)] if cycle % 2 == 0 else zeros[(cycle // 2) % len(zeros)]
            for cycle in range(cycles)]


def end_of_hold(cycle: int, ramp_ns: float) -> float:
    return (4 * cycle + 3) * ramp_ns


def rail_source(pin: str, highs: list[bool], vdd: float, ramp: float) -> str:
    # run the rail one phase ahead of PC: rise, hold, fall, wait
    points = [(0.0, 0.0)]
    for cycle, high in enumerate(highs):
        if not high:
            continue
        start = 4 * cycle * ramp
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


TAPS = ("ntap1", "ptap1")


def subcircuit(netlist: str) -> str:
    lines = []
    for line in netlist.splitlines():
        words = line.split()

        # the kit's MOS models are subcircuits, so CDL M devices become X instances
        if line[:1] and line[:1] in "Mm":
            line = "X" + line

        # a tap has no model in ngspice; it joins its tie and well as a 0 V source
        elif line[:1] in "Rr" and len(words) >= 4 and words[3].lower() in TAPS:
            line = f"V{words[0]} {words[1]} {words[2]} 0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck_text(spec: CellSpec, header: str, include: str, vdd: float, ramp_ns: float, load_ff: float,
              cycles: int = CYCLES, order: list[str] | None = None) -> str:
    ramp = ramp_ns * 1e-9
    order = order or spec.pins
    vectors = alternating_vectors(spec, cycles)
    y, y_n = spec.outputs
    lines = [f"{spec.name} four-phase pipeline, ramp {ramp_ns:g} ns, load {load_ff:g} fF",
             header.rstrip("\n"), f".include {include}", "vss VSS 0 0",
             f"vpc PC 0 pulse(0 {vdd} {ramp:.6e} {ramp:.6e} {ramp:.6e} {ramp:.6e} {4 * ramp:.6e})"]

    # drive every rail from its own ideal source
    for pin in [rail for pair in spec.inputs for rail in pair]:
        highs = [rail_levels(spec, bits)[pin] for bits in vectors]
        lines.append(rail_source(pin, highs, vdd, ramp))
    lines += [f"xdut {' '.join(order)} {spec.name}", f"cload_y {y} 0 {load_ff:g}f",
              f"cload_yn {y_n} 0 {load_ff:g}f"]

    # sample both outputs at the end of every hold
    stop = end_of_hold(cycles - 1, ramp) + ramp
    lines += [".option method=gear", ".control", "set num_threads=1",
              f"tran {ramp / STEPS_PER_RAMP:.6e} {stop:.6e} 0 {ramp / MAX_STEPS_PER_RAMP:.6e}"]
    for cycle in range(cycles):
        at = end_of_hold(cycle, ramp)
        lines.append(f"meas tran y_{cycle} find v({y}) at={at:.6e}")
        lines.append(f"meas tran yn_{cycle} find v({y_n}) at={at:.6e}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def expected_outputs(spec: CellSpec, cycles: int = CYCLES) -> tuple:
    return tuple(evaluate(spec.function, rail_levels(spec, bits)) for bits in alternating_vectors(spec, cycles))


def parse_levels(text: str, cycles: int = CYCLES) -> tuple:
    found = {}
    for name, value in VALUE.findall(text):
        name = name.lower()
        if not re.fullmatch(r"yn?_\d+", name):
            continue
        try:
            number = float(value)
        except ValueError:
            raise FourPhaseError(f"ngspice printed {name} = {value!r}, which is not a number") from None
        if not math.isfinite(number):
            raise FourPhaseError(f"ngspice printed {name} = {value!r}, which is not finite")
        if name in found and found[name] != number:
            raise FourPhaseError(f"ngspice printed {name} twice, {found[name]} and {number}")
        found[name] = number
    missing = [name for cycle in range(cycles) for name in (f"y_{cycle}", f"yn_{cycle}") if name not in found]
    if missing:
        raise FourPhaseError(f"ngspice printed no {', '.join(missing)}")
    return tuple((found[f"y_{cycle}"], found[f"yn_{cycle}"]) for cycle in range(cycles))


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
             folder: Path, init: str | None = None, cycles: int = CYCLES) -> Run:
    folder = Path(folder)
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
    (folder / "run.sp").write_text(deck_text(spec, header, include, vdd, ramp_ns, load_ff, cycles, order))

    # keep the environment's start-up file unless one is given
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    if init is not None:
        (folder / ".spiceinit").write_text(init)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise FourPhaseError(f"ngspice could not start: {error}") from None
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    if result.returncode != 0:
        raise FourPhaseError(f"ngspice exited with {result.returncode} (see {folder / 'run.out'})")
    failure = FAILURE.search(output)
    if failure:
        raise FourPhaseError(f"ngspice reported {failure.group(0).strip()!r} (see {folder / 'run.out'})")
    try:
        levels = parse_levels(result.stdout, cycles)
    except FourPhaseError as error:
        raise FourPhaseError(f"{error} (see {folder / 'run.out'})") from None
    return Run(ramp_ns, load_ff, vdd, expected_outputs(spec, cycles), levels, folder)


def shortest_working_ramp(ramps, works: Callable | Mapping):
    # walk down from the longest ramp and stop at the first failure
    check = works.__getitem__ if isinstance(works, Mapping) else works
    shortest = None
    for ramp in sorted(ramps, reverse=True):
        if not check(ramp):
            break
        shortest = ramp
    return shortest
