"""ngspice runs shared by the characteriser and the benches"""

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/glideramp.limits.toml")
TAPS = ("ntap1", "ptap1")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.MULTILINE)
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
                     r"no such command|too (few|many) parameters|is not a valid .* line",
                     re.IGNORECASE | re.MULTILINE)


class SpiceError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_corners(path: Path = LIMITS) -> dict[str, Corner]:
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise SpiceError(f"{path}: limits file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: not valid TOML: {error}") from None
    corners = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise SpiceError(f"{path}: corner {entry!r} needs name, process, vdd and temp") from None
        corners[corner.name] = corner
    if not corners:
        raise SpiceError(f"{path}: no [[corner]] entries")
    return corners


def cores() -> int:
    """The cores that this process may run on, one ngspice run each."""
    return len(os.sched_getaffinity(0))


def model_folder() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").exists():
        raise SpiceError(f"{folder}: no ngspice models of ihp-sg13g2")
    return folder


def corner_header(process: str, temp: float) -> str:
    return f".lib {model_folder() / 'models' / 'cornerMOSlv.lib'} mos_{process}\n.temp {temp}\n"


def kit_init() -> str:
    libraries = sorted((model_folder() / "osdi").glob("*.osdi"))
    return "set num_threads=1\nset rndseed=1\n" + "".join(f"osdi '{path}'\n" for path in libraries)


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


def values(text: str, names) -> dict[str, float]:
    """The named figures that a run printed as 'name = number', each once and finite."""
    found = {}
    for name, value in VALUE.findall(text):
        name = name.lower()
        if name not in names:
            continue
        try:
            number = float(value)
        except ValueError:
            raise SpiceError(f"ngspice printed {name} = {value!r}, which is not a number") from None
        if not math.isfinite(number):
            raise SpiceError(f"ngspice printed {name} = {value!r}, which is not finite")
        if name in found and found[name] != number:
            raise SpiceError(f"ngspice printed {name} twice, {found[name]} and {number}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}")
    return found


def run(folder: Path, deck: str, names, init: str | None = None, stem: str = "run") -> dict[str, float]:
    """Run one deck in batch mode, one thread, in its own folder, which keeps the deck and output.

    A non-zero exit, any failure line or a missing, garbled or infinite figure raises SpiceError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{stem}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")

    # keep the environment's start-up file unless one is given
    if init is not None:
        (folder / ".spiceinit").write_text(init)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    try:
        result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise SpiceError(f"ngspice could not start: {error}") from None
    output = result.stdout + result.stderr
    (folder / f"{stem}.out").write_text(output)
    where = folder / f"{stem}.out"
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} (see {where})")
    failure = FAILURE.search(output)
    if failure:
        raise SpiceError(f"ngspice reported {failure.group(0).strip()!r} (see {where})")
    try:
        return values(result.stdout, [name.lower() for name in names])
    except SpiceError as error:
        raise SpiceError(f"{error} (see {where})") from None
