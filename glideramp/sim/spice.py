"""ngspice runs shared by the characteriser and the benches"""

import math
import os
import re
import subprocess
import threading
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


def environment(folder: Path, init: str | None) -> dict:
    """The environment of one ngspice process: one thread, the kit named, and the start-up file if given."""
    settings = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")

    # keep the environment's start-up file unless one is given
    if init is not None:
        (folder / ".spiceinit").write_text(init)
        settings["SPICE_USERINIT_DIR"] = str(folder)
    return settings


@dataclass(frozen=True)
class DeckParts:
    """A deck split into what stays the same across the runs of a search and what changes.

    circuit holds the title, models, subcircuits, instances, loads and options, sources the independent
    sources and control the lines of the .control block.
    """
    circuit: tuple
    sources: tuple
    control: tuple

    def text(self) -> str:
        lines = [*self.circuit, *self.sources, ".control", *self.control, ".endc", ".end"]
        return "\n".join(lines) + "\n"


SOURCE = re.compile(r"^\s*(v\S*)\s+(\S+)\s+(\S+)\s+(.*?)\s*$", re.IGNORECASE)
WAVE = re.compile(r"^(pwl|pulse)\s*\((.*)\)$", re.IGNORECASE)


def source_shape(line: str) -> tuple[str, str, str, str]:
    """The name, nodes and kind (dc, pwl or pulse) of a source line."""
    match = SOURCE.match(line)
    if not match:
        raise SpiceError(f"not a voltage source line: {line!r}")
    name, plus, minus, value = match.groups()
    wave = WAVE.match(value)
    return name.lower(), plus, minus, wave.group(1).lower() if wave else "dc"


def alter_command(line: str) -> str:
    """The alter command that gives a loaded source the value of this line."""
    name, _, _, kind = source_shape(line)
    value = SOURCE.match(line).group(4)
    if kind == "dc":
        words = value.split()
        if words and words[0].lower() == "dc":
            words = words[1:]
        if len(words) != 1:
            raise SpiceError(f"cannot alter the source {name} to {value!r}")
        return f"alter @{name}[dc] = {words[0]}"
    points = WAVE.match(value).group(2).split()
    return f"alter @{name}[{kind}] = [ {' '.join(points)} ]"


MEASURE = re.compile(r"^(meas\s+\w+\s+)(\w+)(.*)$", re.IGNORECASE)


def series_name(name: str, index: int) -> str:
    """The name of a measurement of the index-th deck of a series."""
    return name if index == 0 else f"{name}__{index}"


def series(decks: list[str]) -> str:
    """One batch deck that runs decks of the same circuit in turn, which saves the loading of the models and
    subcircuits for every deck after the first.

    The first deck stands whole; each other one adds 'destroy all', an alter command for every source that
    differs, and its own control lines, with each measurement renamed as series_name gives.
    """
    def split(text):
        lines = text.splitlines()
        try:
            begin, end = lines.index(".control"), lines.index(".endc")
        except ValueError:
            raise SpiceError("a deck of a series has no .control block") from None
        return lines[:begin], lines[begin + 1:end]

    body, control = split(decks[0])
    sources = {source_shape(line)[0]: line for line in body[1:] if SOURCE.match(line)}
    circuit = [line for line in body[1:] if not SOURCE.match(line)]
    lines = [*body, ".control", *control]
    for index, deck in enumerate(decks[1:], start=1):
        own, own_control = split(deck)
        if [line for line in own[1:] if not SOURCE.match(line)] != circuit:
            raise SpiceError(f"deck {index} of a series differs from the first in more than its sources")
        own_sources = {source_shape(line)[0]: line for line in own[1:] if SOURCE.match(line)}
        if sorted(own_sources) != sorted(sources):
            raise SpiceError(f"deck {index} of a series has other sources than the first")
        lines.append("destroy all")
        lines += [alter_command(line) for name, line in own_sources.items() if line != sources[name]]
        sources = own_sources
        for line in own_control:
            match = MEASURE.match(line)
            lines.append(f"{match[1]}{series_name(match[2], index)}{match[3]}" if match else line)
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


class Session:
    """One ngspice process in pipe mode that keeps its circuit loaded and changes only its sources.

    Every run also writes the plain deck that a batch run of the same step would take, and its part of
    the output, as STEMN.sp and STEMN.out, so that a failed step can be rerun on its own.
    """

    def __init__(self, folder: Path, init: str | None = None, stem: str = "run"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.init, self.stem = init, stem
        self.process = None
        self.shape = None
        self.loaded = {}
        self.count = 0
        self.exchanges = 0

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()

    def start(self, parts: DeckParts) -> None:
        self.close()
        deck = f"{self.stem}_session{self.count + 1}.sp"
        (self.folder / deck).write_text("\n".join([*parts.circuit, *parts.sources, ".end"]) + "\n")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=self.folder,
                                            env=environment(self.folder, self.init), stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                            bufsize=1)
        except OSError as error:
            raise SpiceError(f"ngspice could not start: {error}") from None
        self.transcript = open(self.folder / f"{self.stem}_session{self.count + 1}.out", "w")
        self.shape = (parts.circuit, tuple(source_shape(line) for line in parts.sources))
        self.loaded = {source_shape(line)[0]: line for line in parts.sources}

        # read what the deck printed while it loaded
        failure = FAILURE.search(self.exchange([]))
        if failure:
            raise SpiceError(f"ngspice reported {failure.group(0).strip()!r} while loading "
                             f"(see {self.folder / deck})")

    def exchange(self, commands: list[str]) -> str:
        """Send commands, then read the output up to a marker that follows them."""
        self.exchanges += 1
        marker = f"glideramp exchange {self.exchanges} done"
        text = "".join(f"{command}\n" for command in [*commands, f"echo {marker}"])

        # write from a thread, so that a long output cannot block the commands still to be sent
        writer = threading.Thread(target=self.write, args=(text,))
        writer.start()
        lines = []
        for line in self.process.stdout:
            self.transcript.write(line)
            if line.rstrip("\n") == marker:
                break
            lines.append(line)
        else:
            writer.join()
            code = self.process.wait()
            self.transcript.close()
            self.process = None
            raise SpiceError(f"ngspice stopped with {code} in the middle of a run "
                             f"(see {self.folder / self.stem}_session*.out)")
        writer.join()
        self.transcript.flush()
        return "".join(lines)

    def write(self, text: str) -> None:
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            pass

    def run(self, parts: DeckParts, names) -> dict[str, float]:
        """One run of the deck: a new process when its circuit or source kinds differ from the loaded one,
        else alter commands for the sources that changed."""
        shape = (parts.circuit, tuple(source_shape(line) for line in parts.sources))
        if self.process is None or shape != self.shape:
            self.start(parts)
            commands = []
        else:
            commands = ["destroy all"] + [alter_command(line) for line in parts.sources
                                          if self.loaded[source_shape(line)[0]] != line]
        self.loaded = {source_shape(line)[0]: line for line in parts.sources}
        self.count += 1
        stem = f"{self.stem}{self.count}"
        (self.folder / f"{stem}.sp").write_text(parts.text())
        output = self.exchange(commands + list(parts.control))
        (self.folder / f"{stem}.out").write_text(output)
        where = self.folder / f"{stem}.out"
        failure = FAILURE.search(output)
        if failure:
            raise SpiceError(f"ngspice reported {failure.group(0).strip()!r} (see {where})")
        try:
            return values(output, [name.lower() for name in names])
        except SpiceError as error:
            raise SpiceError(f"{error} (see {where})") from None

    def close(self) -> None:
        if self.process is None:
            return
        self.write("quit\n")
        try:
            self.process.stdin.close()
        except OSError:
            pass
        for line in self.process.stdout:
            self.transcript.write(line)
        self.process.wait()
        self.transcript.close()
        self.process = None


def run(folder: Path, deck: str, names, init: str | None = None, stem: str = "run") -> dict[str, float]:
    """Run one deck in batch mode, one thread, in its own folder, which keeps the deck and output.

    A non-zero exit, any failure line or a missing, garbled or infinite figure raises SpiceError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{stem}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, env=environment(folder, init),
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
