"""Kit LVS runs and tap arrays"""

import collections
import dataclasses
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from glideramp.rules import load_rules

DECK = "libs.tech/klayout/tech/lvs/run_lvs.py"
MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SHARED = ("VSS", "sub!")


class KitLvsError(RuntimeError):
    pass


@dataclasses.dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict


@dataclasses.dataclass
class Tap:
    kind: str
    area: float
    perimeter: float


@dataclasses.dataclass
class Result:
    passed: bool
    counts: collections.Counter
    taps: list
    circuits: list
    messages: list
    folder: Path


def deck(kit="ihp-sg13g2"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitLvsError("PDK_ROOT is not set")
    path = Path(root) / kit / DECK
    if not path.is_file():
        raise KitLvsError(f"no kit LVS deck at {path}")
    return path


def python():
    executable = os.environ.get("PYTHON_EXE") or sys.executable
    probe = subprocess.run([executable, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode != 0:
        raise KitLvsError(f"{executable} cannot import klayout.db: {probe.stderr.strip()}")
    if not shutil.which("klayout"):
        raise KitLvsError("klayout is not on the path")
    return executable


def launch(gds, topcell, folder, mode, kit, switches):
    """Runs the kit deck on a layout in a fresh folder; returns the layout's resolved path."""
    if mode not in ("flat", "deep"):
        raise KitLvsError(f"unknown run mode {mode!r}")
    script, executable = deck(kit), python()
    gds, folder = Path(gds).resolve(), Path(folder).resolve()
    if not gds.is_file():
        raise KitLvsError(f"no file {gds}")
    if folder.exists() and any(folder.iterdir()):
        raise KitLvsError(f"run folder {folder} is not empty")
    folder.mkdir(parents=True, exist_ok=True)

    # Pass no thread or limit switch: the deck offers none, and without a
    # thread count KLayout's engine runs on one thread.
    command = [executable, str(script), f"--layout={gds}", f"--topcell={topcell}", f"--run_dir={folder}",
               f"--run_mode={mode}", *switches]
    with open(folder / "run_lvs.out", "w") as output:
        status = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode

    # Treat any exit status but 0 as a failed run; a plain mismatch exits 0.
    if status != 0:
        raise KitLvsError(f"run_lvs.py exited {status}; see {folder / 'run_lvs.out'}")
    return gds


def run(gds, cdl, topcell, folder, mode="flat", kit="ihp-sg13g2"):
    """Runs the kit deck in a fresh folder and returns its verdict and the extracted devices."""
    cdl = Path(cdl).resolve()
    if not cdl.is_file():
        raise KitLvsError(f"no file {cdl}")
    gds = launch(gds, topcell, folder, mode, kit, [f"--netlist={cdl}"])
    folder = Path(folder).resolve()
    base = gds.name.split(".")[0]
    passed = verdict(folder / f"{base}.log")
    circuits, messages = cross_reference(folder / f"{base}.lvsdb")
    if passed and any(state not in ("1", "W") for _, _, state in circuits):
        raise KitLvsError(f"the log says match but the cross reference has {circuits}")
    counts, taps = devices(folder / f"{base}_extracted.cir", topcell)
    return Result(passed, counts, taps, circuits, messages, folder)


def extract(gds, topcell, folder, mode="flat", kit="ihp-sg13g2"):
    """The devices that the kit deck extracts from a layout, with no comparison: (counts, taps).

    The deck writes no circuit at all for a layout with no device, and then
    cannot compare it with any schematic; such a netlist counts as empty.
    Parallel ties are kept apart, because the deck would otherwise merge the
    ties of one circuit that join the same two nets into one device."""
    gds = launch(gds, topcell, folder, mode, kit, ["--net_only", "--no_parallel_res"])
    netlist = Path(folder).resolve() / f"{gds.name.split('.')[0]}_extracted.cir"
    if not netlist.is_file():
        raise KitLvsError(f"no netlist {netlist}")
    text = netlist.read_text()
    if not text.startswith("* Extracted by KLayout"):
        raise KitLvsError(f"{netlist} was not written by the kit deck")
    if not logical_lines(text):
        return collections.Counter(), []
    return devices(netlist, topcell)


def verdict(log):
    if not Path(log).is_file():
        raise KitLvsError(f"no LVS log {log}")
    text = Path(log).read_text()
    found = (MATCH in text, MISMATCH in text)
    if found == (True, False):
        return True
    if found == (False, True):
        return False
    raise KitLvsError(f"no single verdict line in {log}")


def cross_reference(lvsdb):
    """(layout, schematic, status) of each circuit pair in the deck's report, and its error messages."""
    if not Path(lvsdb).is_file():
        raise KitLvsError(f"no LVS report {lvsdb}")
    text = Path(lvsdb).read_text()
    if "\nZ(" not in text:
        raise KitLvsError(f"no cross reference in {lvsdb}")
    section = text[text.index("\nZ("):]
    pairs = re.findall(r"^ X\((\S+) (\S+)(?: (\S))?", section, re.MULTILINE)
    if not pairs:
        raise KitLvsError(f"no circuit pair in the cross reference of {lvsdb}")
    escaped = re.findall(r"M\(E B\('((?:[^'\\]|\\.)*)'\)\)", section)
    messages = [re.sub(r"\\(.)", lambda m: " " if m.group(1) == "n" else m.group(1), each) for each in escaped]
    return [(layout, schematic, state or "?") for layout, schematic, state in pairs], messages


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf]?)", text.lower())
    if not match:
        raise KitLvsError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise KitLvsError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.strip() for line in lines if line.strip() and not line.lstrip().startswith("*")]


def circuits(text):
    """Devices and subcircuit calls of each .SUBCKT in a SPICE or CDL text."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if current or len(words) < 2:
                raise KitLvsError(f"unexpected line {line!r}")
            current = found[words[1]] = {"pins": words[2:], "devices": [], "calls": []}
        elif keyword == ".ENDS":
            if not current:
                raise KitLvsError(f"unexpected line {line!r}")
            current = None
        elif current is None:
            raise KitLvsError(f"unexpected line {line!r}")
        elif keyword[0] == "X":
            current["calls"].append((words[0], words[1:-1], words[-1]))
        else:
            current["devices"].append(device(words))
    if current or not found:
        raise KitLvsError("the netlist has no complete circuit")
    return found


def device(words):
    terminals = {"M": 4, "R": 2}.get(words[0][0].upper())
    names = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if terminals is None or len(names) != terminals + 1 or words[terminals + 1] != names[-1]:
        raise KitLvsError(f"unparsed device line {' '.join(words)!r}")
    return Device(words[0], names[:-1], names[-1], params)


def kind(found):
    if found.name[0].upper() == "M":
        return "MOS"
    if found.model in ("ntap1", "ptap1"):
        return found.model
    raise KitLvsError(f"unexpected device {found.name} of model {found.model}")


def tap(found):
    params = {key.upper(): value for key, value in found.params.items()}
    try:
        return Tap(found.model, round(number(params["A"]) * 1e12, 6), round(number(params["P"]) * 1e6, 6))
    except KeyError as missing:
        raise KitLvsError(f"tap {found.name} has no parameter {missing}") from None


def devices(netlist, topcell):
    """Counts by class and the taps of the circuit topcell, with every subcircuit expanded; reads CDL too."""
    if not Path(netlist).is_file():
        raise KitLvsError(f"no netlist {netlist}")
    found = circuits(Path(netlist).read_text())
    counts, taps = collections.Counter(), []

    def expand(name, depth):
        if name not in found:
            raise KitLvsError(f"no circuit {name} in {netlist}")
        if depth > len(found):
            raise KitLvsError(f"the circuit {name} in {netlist} calls itself")
        for each in found[name]["devices"]:
            counts[kind(each)] += 1
            if kind(each) != "MOS":
                taps.append(tap(each))
        for _, _, called in found[name]["calls"]:
            expand(called, depth + 1)

    expand(topcell, 0)
    return counts, taps


def write_array(gds, cdl, folder, form="substrate_pin"):
    """Six copies of a cell in two rows that share the VSS rail; returns (GDS, CDL, top cell)."""
    rules = load_rules()
    layout = db.Layout()
    layout.read(str(gds))
    if len(layout.top_cells()) != 1:
        raise KitLvsError(f"{gds} has not exactly one top cell")
    cell = layout.top_cell()
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*rules.layer("prBoundary")))).bbox()
    if boundary.empty() or boundary.p1 != db.Point(0, 0):
        raise KitLvsError(f"{cell.name} has no prBoundary from the origin")
    top = layout.create_cell(f"{cell.name}_array")

    # place one row upright and one mirrored below the shared rail
    places = [db.Trans(db.Trans.R0, k * boundary.width(), 0) for k in range(3)]
    places += [db.Trans(db.Trans.M0, k * boundary.width(), 0) for k in range(3)]
    for place in places:
        top.insert(db.CellInstArray(cell.cell_index(), place))

    # label each copy's pins in the top cell
    for label in ("Metal1_label", "Metal2_label"):
        layer = layout.layer(*rules.layer(label))
        for shape in cell.shapes(layer).each():
            if shape.is_text():
                for k, place in enumerate(places):
                    text = shape.text.transformed(place)
                    text.string = port(text.string, k)
                    top.shapes(layer).insert(text)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target, netlist = folder / f"{top.name}.gds", folder / f"{top.name}.cdl"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(target), options)
    netlist.write_text(array_cdl(Path(cdl).read_text(), cell.name, len(places), form))
    return target, netlist, top.name


def port(name, k):
    return name if name in SHARED else f"{name}_{k}"


def array_cdl(text, cell, count, form):
    """The schematic of count copies of a cell: flat, or calls of the cell with its substrate as a pin."""
    found = circuits(text)
    if cell not in found or found[cell]["calls"]:
        raise KitLvsError(f"no flat circuit {cell} in the cell's CDL")
    pins, body = found[cell]["pins"], found[cell]["devices"]
    if body and not any("sub!" in each.nets for each in body):
        raise KitLvsError(f"the CDL of {cell} has no sub! net")
    ports = [pin for pin in pins if pin in SHARED] + [port(pin, k) for k in range(count) for pin in pins if pin not in SHARED]

    def line(each, name, nets):
        params = " ".join(f"{key}={value}" for key, value in each.params.items())
        return f"{name} {' '.join(nets)} {each.model} {params}"

    lines = [f"* {cell}_array: {count} copies of {cell}, {form}"]
    if form == "flat":
        # Expand every copy, with sub! one net under all of them and a well of
        # its own in each; the deck's align step then flattens the layout's cell.
        lines.append(f".SUBCKT {cell}_array {' '.join(ports)}")
        for k in range(count):
            lines += [line(each, f"{each.name}_{k}", [port(net, k) for net in each.nets]) for each in body]
    elif form == "substrate_pin":
        # The p substrate joins every copy, so the extracted cell has it as a
        # pin; the cell here gets the same pin, which the cell's own CDL lacks.
        lines.append(f".SUBCKT {cell} {' '.join(pins)} sub!")
        lines += [line(each, each.name, each.nets) for each in body]
        lines += [".ENDS", f".SUBCKT {cell}_array {' '.join(ports)}"]
        lines += [f"X{k} {' '.join(port(pin, k) for pin in pins)} sub! {cell}" for k in range(count)]
    else:
        raise KitLvsError(f"unknown array form {form!r}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


@dataclasses.dataclass
class Module:
    name: str
    ports: list
    instances: list  # (cell, instance, {pin: net})


IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*"


def structural(text):
    """The one module of a structural Verilog netlist, with declared nets and named connections only."""
    text = re.sub(r"//[^\n]*", " ", re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL))
    *statements, tail = [" ".join(each.split()) for each in text.split(";")]
    if tail != "endmodule" or not statements:
        raise KitLvsError("the netlist does not end with one endmodule")
    opening = re.fullmatch(rf"module ({IDENTIFIER}) ?\(([^()]*)\)", statements[0])
    if not opening:
        raise KitLvsError(f"unparsed module line {statements[0]!r}")
    ports = [port.strip() for port in opening.group(2).split(",")]
    module, declared, directions = Module(opening.group(1), ports, []), set(), set()

    for statement in statements[1:]:
        declaration = re.fullmatch(rf"(input|output|inout|wire) ({IDENTIFIER}(?: ?, ?{IDENTIFIER})*)", statement)
        call = re.fullmatch(rf"({IDENTIFIER}) ({IDENTIFIER}) ?\((.*)\)", statement)
        if declaration:
            names = [name.strip() for name in declaration.group(2).split(",")]
            if declared & set(names):
                raise KitLvsError(f"{sorted(declared & set(names))} declared twice")
            declared |= set(names)
            if declaration.group(1) != "wire":
                directions |= set(names)
        elif call and call.group(1) not in ("module", "assign"):
            pairs = [pair.strip() for pair in call.group(3).split(",")]
            connections = [re.fullmatch(rf"\.({IDENTIFIER}) ?\( ?({IDENTIFIER}) ?\)", pair) for pair in pairs]
            if not all(connections):
                raise KitLvsError(f"unparsed connection in {statement!r}")
            pins = {each.group(1): each.group(2) for each in connections}
            if len(pins) != len(connections):
                raise KitLvsError(f"a pin connected twice in {call.group(2)}")
            module.instances.append((call.group(1), call.group(2), pins))
        else:
            raise KitLvsError(f"unparsed statement {statement!r}")

    # check the names against the declarations
    if set(ports) != directions or len(set(ports)) != len(ports):
        raise KitLvsError(f"ports {ports} and declared directions {sorted(directions)} differ")
    undeclared = {net for _, _, pins in module.instances for net in pins.values()} - declared
    if undeclared:
        raise KitLvsError(f"undeclared nets {sorted(undeclared)}")
    names = [name for _, name, _ in module.instances]
    if not names or len(set(names)) != len(names):
        raise KitLvsError(f"no instance or an instance name used twice in {module.name}")
    return module


def placed_module(module, placed, schematics):
    """The module with the cells that placement added, such as endcaps and spacers, each pin on the port of its name.

    placed gives the master of every instance in the routed block."""
    for _, name, _ in module.instances:
        if name not in placed:
            raise KitLvsError(f"the instance {name} of {module.name} is not placed")
    masters = {name: cell for cell, name, _ in module.instances}
    if changed := sorted(name for name, cell in masters.items() if placed[name] != cell):
        raise KitLvsError(f"placed as another cell: {changed}")
    added = []
    for name in sorted(set(placed) - set(masters)):
        cell = placed[name]
        if cell not in schematics:
            raise KitLvsError(f"no CDL of {cell}, which placement added as {name}")
        found = circuits(schematics[cell])
        if cell not in found:
            raise KitLvsError(f"no circuit {cell} in the cell's CDL")
        if strangers := [pin for pin in found[cell]["pins"] if pin not in module.ports]:
            raise KitLvsError(f"{name} of {cell} has pins {strangers}, which are no ports of {module.name}")
        added.append((cell, name, {pin: pin for pin in found[cell]["pins"]}))
    return Module(module.name, module.ports, module.instances + added)


def block_cdl(module, schematics):
    """The schematic of a block for the deck's deep mode: each cell with its substrate as an extra pin."""
    lines = [f"* {module.name}: written by glideramp.kitlvs from the block's Verilog and the cells' CDL, with sub! as a cell pin"]
    pins, empty = {}, set()
    for cell in sorted({cell for cell, _, _ in module.instances}):
        if cell not in schematics:
            raise KitLvsError(f"no CDL of {cell}")
        found = circuits(schematics[cell])
        if cell not in found or found[cell]["calls"]:
            raise KitLvsError(f"no flat circuit {cell} in the cell's CDL")
        pins[cell], body = found[cell]["pins"], found[cell]["devices"]
        if not body:
            # the deck extracts no circuit from a cell with no device, and its metal joins the block's
            empty.add(cell)
            continue
        if not any("sub!" in each.nets for each in body) or "sub!" in pins[cell]:
            raise KitLvsError(f"the CDL of {cell} has no internal sub! net")
        lines.append(f".SUBCKT {cell} {' '.join(pins[cell])} sub!")
        for each in body:
            params = " ".join(f"{key}={value}" for key, value in each.params.items())
            lines.append(f"{each.name} {' '.join(each.nets)} {each.model} {params}")
        lines.append(".ENDS")

    # call each instance with the substrate as its last pin
    lines.append(f".SUBCKT {module.name} {' '.join(module.ports)}")
    for cell, name, connections in module.instances:
        if set(connections) != set(pins[cell]):
            raise KitLvsError(f"{name} connects {sorted(connections)}, but {cell} has pins {pins[cell]}")
        if cell in empty:
            continue
        lines.append(f"X{name} {' '.join(connections[pin] for pin in pins[cell])} sub! {cell}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"
