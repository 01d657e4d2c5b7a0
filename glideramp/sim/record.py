"""Measurement records"""

import hashlib
import json
import math
import re
from pathlib import Path

MEASURED = "glideramp measurement record"
ENERGY = "glideramp energy record"
# the energy record gained the kit runs of every pair of words, the static power and the channel losses
VERSIONS = {MEASURED: 1, ENERGY: 2}


# the columns of a summary of shortest working ramps, each under one cell and condition
SHORTEST_CONDITION = ("cell", "process", "vdd", "temp", "data")
SHORTEST_HEADER = SHORTEST_CONDITION + ("shortest_ns",)


class RecordError(ValueError):
    pass


class MissingRecord(RecordError):
    pass


class ForeignRecord(RecordError):
    """A record made from another netlist than the one given."""


def subcircuit_text(text: str, cell: str) -> str:
    """The lines of one .subckt, from its header to its .ends, with comments, blank lines and line
    continuations taken out, so that the same cell in another file's header digests the same."""
    joined = re.sub(r"\n\+", " ", text)
    lines, inside = [], False
    for line in joined.splitlines():
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            if inside or lines:
                raise RecordError(f"the netlist defines {cell} twice")
            inside = True
        if inside:
            lines.append(" ".join(words))
            if words[0].lower() == ".ends":
                inside = False
    if not lines:
        raise RecordError(f"the netlist has no .subckt {cell}")
    if inside:
        raise RecordError(f"the .subckt {cell} has no .ends")
    return "\n".join(lines) + "\n"


def digest(path: Path, cell: str) -> str:
    """The SHA-256 of one cell's subcircuit in a netlist file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot read the netlist ({error.strerror})") from None
    try:
        return hashlib.sha256(subcircuit_text(text, cell).encode()).hexdigest()
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from None


def netlist_entry(path: Path, cell: str) -> dict:
    return {"path": Path(path).as_posix(), "cell": cell, "sha256": digest(path, cell)}


def check_netlist(entry: dict, path: Path, where: str) -> None:
    """Refuse a record whose netlist is not the one given."""
    try:
        cell, made_from = entry["cell"], entry["sha256"]
    except (KeyError, TypeError):
        raise RecordError(f"{where}: the netlist entry {entry!r} has no cell and sha256") from None
    if digest(path, cell) != made_from:
        raise ForeignRecord(f"{where} was made from another netlist of {cell} than {Path(path).as_posix()} "
                          f"(sha256 {made_from[:12]}); run the step that writes it again")


def finite(value):
    """Refuse NaN and infinity anywhere in a record, which JSON would write as words no reader takes."""
    if isinstance(value, float) and not math.isfinite(value):
        raise RecordError(f"a record cannot hold {value!r}")
    if isinstance(value, dict):
        for item in value.values():
            finite(item)
    elif isinstance(value, (list, tuple)):
        for item in value:
            finite(item)
    return value


def write(path: Path, kind: str, body: dict) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    record = finite({"kind": kind, "version": VERSIONS[kind], **body})
    path.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")


def read(path: Path, kind: str, keys: tuple = ()) -> dict:
    """A record of the given kind, with each of keys present; anything else raises RecordError."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MissingRecord(f"{path}: no record (the build step that measures it writes it)") from None
    except OSError as error:
        raise RecordError(f"{path}: cannot read the record ({error.strerror})") from None
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: garbled record ({error.msg} at line {error.lineno})") from None
    if not isinstance(record, dict) or record.get("kind") != kind:
        raise RecordError(f"{path}: not a {kind}")
    if record.get("version") != VERSIONS[kind]:
        raise RecordError(f"{path}: record version {record.get('version')!r}, not {VERSIONS[kind]}")
    missing = [key for key in keys if key not in record]
    if missing:
        raise RecordError(f"{path}: the record has no {', '.join(missing)}")
    return record


def number(value, where: str) -> float:
    """A finite number of a record; anything else raises RecordError."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{where}: {value!r} is not a number")
    return float(value)


def field(entry: dict, key: str, where: str, kind=float):
    """One value of a record entry, of the given type; a missing or garbled value raises RecordError."""
    if not isinstance(entry, dict) or key not in entry:
        raise RecordError(f"{where}: no {key}")
    value = entry[key]
    if kind is float:
        return number(value, f"{where}, {key}")
    if not isinstance(value, kind) or (kind is int and isinstance(value, bool)):
        raise RecordError(f"{where}: {key} is {value!r}, not a {kind.__name__}")
    return value


def bits_tag(bits: tuple) -> str:
    return "".join(str(int(bit)) for bit in bits)


def tag_bits(tag: str, width: int, where: str) -> tuple:
    if len(tag) != width or set(tag) - {"0", "1"}:
        raise RecordError(f"{where}: {tag!r} is not a word of {width} bits")
    return tuple(bit == "1" for bit in tag)


def write_shortest(path: Path, shortest: list[dict], library: str, ramps: list[float]) -> None:
    """A summary of shortest working ramps, one line per cell and condition, with none where no ramp works."""
    lines = [f"# generated by studies/first_transition/pipeline.py from the ramps of {library} "
             f"({', '.join(f'{ramp:g}' for ramp in ramps)} ns); do not edit", ",".join(SHORTEST_HEADER)]
    for entry in shortest:
        found = "none" if entry["shortest_ns"] is None else f"{entry['shortest_ns']:g}"
        lines.append(",".join([entry["cell"], entry["process"], f"{entry['vdd']:g}", f"{entry['temp']:g}",
                               entry["data"], found]))
    path.write_text("\n".join(lines) + "\n")


def read_shortest(path: Path) -> dict:
    """The shortest working ramp in ns, or None, by cell, process, VDD, temperature and data."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MissingRecord(f"{path}: {error.strerror}") from None
    lines = [line for line in text.splitlines() if line and not line.startswith("#")]
    if not lines or lines[0].split(",") != list(SHORTEST_HEADER):
        raise RecordError(f"{path}: no header line {','.join(SHORTEST_HEADER)}")
    found = {}
    for line in lines[1:]:
        try:
            cell, process, vdd, temp, data, ramp = line.split(",")
            key = (cell, process, float(vdd), float(temp), data)
            value = None if ramp == "none" else float(ramp)
        except ValueError:
            raise RecordError(f"{path}: cannot read the line {line!r}") from None
        if key in found:
            raise RecordError(f"{path}: {line!r} repeats a cell and condition")
        found[key] = value
    return found
