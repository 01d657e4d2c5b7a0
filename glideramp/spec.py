"""Cell spec loader"""

import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from glideramp.rules import Rules, on_grid

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()]))")
WIDTHS = ("eval", "latch_n", "latch_p")
TOLERANCE = 1e-9
DIRECTIONS = ("input", "output", "inout")
USES = ("signal", "clock", "ground")
SIDES = ("top", "core", "bottom")
FILL_ROLES = ("spacer", "endcap")
FILL_SITES = 8


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    use: str
    side: str


class PortTable:
    """The pins of a spec in the order of its port table."""

    ports: list[Port]

    @property
    def pins(self) -> list[str]:
        return [port.name for port in self.ports]

    def port(self, name: str) -> Port:
        return next(port for port in self.ports if port.name == name)


def port_of(entry, fail) -> Port:
    if not isinstance(entry, dict) or sorted(entry) != ["direction", "name", "side", "use"]:
        fail("ports", f"{entry!r} is not a table of name, direction, use and side")
    return Port(entry["name"], entry["direction"], entry["use"], entry["side"])


def count_of(table: dict, key: str, largest: int, fail) -> int:
    value = table.get(key)
    if not isinstance(value, int) or isinstance(value, bool) or not 1 <= value <= largest:
        fail(key, f"{value!r} is not a count from 1 to {largest}")
    return value


@dataclass(frozen=True)
class CellSpec(PortTable):
    name: str
    function: str
    inputs: list[tuple[str, str]]
    outputs: tuple[str, str]
    ports: list[Port]
    f: list[list[str]]
    dual: list[list[str]]
    widths: dict[str, float]


def tokenize(text: str) -> list[str]:
    tokens, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise SpecError(f"unexpected {text[position:].strip()[:1]!r} in {text!r}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
    return tokens


def evaluate(function_text: str, values: dict[str, bool]) -> bool:
    tokens = tokenize(function_text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    # parse by Liberty precedence: ! then ^ then & then |
    def parse_or():
        result = parse_and()
        while peek() == "|":
            take()
            result = result | parse_and()
        return result

    def parse_and():
        result = parse_xor()
        while peek() == "&":
            take()
            result = result & parse_xor()
        return result

    def parse_xor():
        result = parse_not()
        while peek() == "^":
            take()
            result = result ^ parse_not()
        return result

    def parse_not():
        if peek() == "!":
            take()
            return not parse_not()
        return parse_atom()

    def parse_atom():
        token = peek()
        if token == "(":
            take()
            result = parse_or()
            if peek() != ")":
                raise SpecError(f"missing ')' in {function_text!r}")
            take()
            return result
        if token is None:
            raise SpecError(f"expression ends early in {function_text!r}")
        if not NAME.match(token):
            raise SpecError(f"expected a signal at {token!r} in {function_text!r}")
        take()
        if token not in values:
            raise SpecError(f"unknown signal {token!r} in {function_text!r}")
        return bool(values[token])

    result = parse_or()
    if peek() is not None:
        raise SpecError(f"unexpected {peek()!r} in {function_text!r}")
    return result


def parse_network(text: str) -> list[list[str]]:
    products = [term.split() for term in text.split("+")]
    for product in products:
        if not product:
            raise SpecError(f"empty product term in {text!r}")
        for literal in product:
            if not NAME.match(literal):
                raise SpecError(f"bad literal {literal!r} in {text!r}")
    return products


def conducts(network: list[list[str]], values: dict[str, bool]) -> bool:
    return any(all(values[literal] for literal in product) for product in network)


@dataclass(frozen=True)
class StrapSpec(PortTable):
    """A row cell with no logic: one power-clock strap per phase and a substrate tap."""

    name: str
    ports: list[Port]
    phases: int


def strap_from_table(table: dict, path: Path) -> StrapSpec:
    def fail(field, message):
        raise SpecError(f"{path}: {field}: {message}")

    if table.get("name") != path.stem:
        fail("name", f"{table.get('name')!r} differs from the file name {path.stem!r}")
    phases = count_of(table, "phases", 8, fail)
    roles = {f"PC{k}": ("input", "clock", "core") for k in range(1, phases + 1)}
    roles["VSS"] = ("inout", "ground", "bottom")
    ports = []
    for entry in table.get("ports", []):
        port = port_of(entry, fail)
        if roles.get(port.name) != (port.direction, port.use, port.side):
            fail("ports", f"{port.name}: {port.direction}, {port.use}, {port.side} is not a pin of a {phases}-phase strap cell")
        ports.append(port)
    if sorted(port.name for port in ports) != sorted(roles):
        fail("ports", f"{[port.name for port in ports]} must hold exactly {sorted(roles)}, each once")
    unknown = sorted(set(table) - {"name", "kind", "phases", "ports"})
    if unknown:
        fail("kind", f"a strap cell takes no {', '.join(unknown)}")
    return StrapSpec(table["name"], ports, phases)


@dataclass(frozen=True)
class FillSpec(PortTable):
    """A row cell with no logic that fills a row or closes its end: the VSS rail, and an endcap's own p+ tie."""

    name: str
    ports: list[Port]
    sites: int
    role: str

    @property
    def tie(self) -> bool:
        return self.role == "endcap"


def fill_from_table(table: dict, path: Path) -> FillSpec:
    def fail(field, message):
        raise SpecError(f"{path}: {field}: {message}")

    if table.get("name") != path.stem:
        fail("name", f"{table.get('name')!r} differs from the file name {path.stem!r}")
    sites = count_of(table, "sites", FILL_SITES, fail)
    role = table.get("role")
    if role not in FILL_ROLES:
        fail("role", f"{role!r} is not one of {', '.join(FILL_ROLES)}")
    ports = [port_of(entry, fail) for entry in table.get("ports", [])]
    if ports != [Port("VSS", "inout", "ground", "bottom")]:
        fail("ports", f"{[port.name for port in ports]} must be the one pin VSS, inout, ground, bottom")
    unknown = sorted(set(table) - {"name", "kind", "sites", "role", "ports"})
    if unknown:
        fail("kind", f"a fill cell takes no {', '.join(unknown)}")
    return FillSpec(table["name"], ports, sites, role)


# the spec kinds that carry no logic, and so get no timing, function or datasheet
LOGICLESS = (StrapSpec, FillSpec)


def load_spec(path: Path, rules: Rules) -> CellSpec | StrapSpec | FillSpec:
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise SpecError(f"{path}: cell spec not found") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML: {error}") from None
    kind = table.get("kind", "gate")
    if kind == "strap":
        return strap_from_table(table, path)
    if kind == "fill":
        return fill_from_table(table, path)
    if kind != "gate":
        raise SpecError(f"{path}: kind: {kind!r} is not gate, strap or fill")
    table = {key: value for key, value in table.items() if key != "kind"}
    return spec_from_table(table, rules, path)


def spec_from_table(table: dict, rules: Rules, path: Path) -> CellSpec:
    """Check a cell spec read from path, whose file name must be the cell's name."""
    path = Path(path)

    def fail(field, message):
        raise SpecError(f"{path}: {field}: {message}")

    def field(key, kind):
        if key not in table:
            fail(key, "missing")
        if not isinstance(table[key], kind):
            fail(key, f"expected a {kind.__name__}, got {table[key]!r}")
        return table[key]

    def names(key, value):
        if not all(isinstance(name, str) and NAME.match(name) for name in value):
            fail(key, f"{value!r} holds a name that is not a signal name")
        return value

    # check the names
    name = field("name", str)
    if name != path.stem:
        fail("name", f"{name!r} differs from the file name {path.stem!r}")
    function = field("function", str)
    inputs = []
    for pair in field("inputs", list):
        if not isinstance(pair, list) or len(pair) != 2:
            fail("inputs", f"{pair!r} is not a (true, complement) pair")
        inputs.append(tuple(names("inputs", pair)))
    if not inputs:
        fail("inputs", "empty")
    outputs = names("outputs", field("outputs", list))
    if len(outputs) != 2:
        fail("outputs", f"{outputs!r} is not a (true, complement) pair")
    rails = [rail for pair in inputs for rail in pair]
    signals = rails + outputs + ["PC", "VSS"]
    if len(set(signals)) != len(signals):
        fail("inputs", f"input, output and supply names must all differ: {signals}")

    # check the port table against the role of each signal
    roles = {rail: ("input", "signal", "top") for rail in rails}
    roles |= {output: ("output", "signal", "core") for output in outputs}
    roles |= {"PC": ("input", "clock", "core"), "VSS": ("inout", "ground", "bottom")}
    ports = []
    for entry in field("ports", list):
        port = port_of(entry, fail)
        names("ports", [port.name])
        for key, allowed in (("direction", DIRECTIONS), ("use", USES), ("side", SIDES)):
            if getattr(port, key) not in allowed:
                fail("ports", f"{port.name}: {key} {getattr(port, key)!r} is not one of {', '.join(allowed)}")
        if port.name in roles and (port.direction, port.use, port.side) != roles[port.name]:
            fail("ports", f"{port.name}: {port.direction}, {port.use}, {port.side} does not fit its role, "
                          f"which needs {', '.join(roles[port.name])}")
        ports.append(port)
    pins = [port.name for port in ports]
    if sorted(pins) != sorted(signals):
        fail("ports", f"{pins} must hold exactly {signals}, each once")

    # parse the networks
    network = field("network", dict)
    networks = {}
    for key in ("f", "dual"):
        if not isinstance(network.get(key), str):
            fail(f"network.{key}", "missing or not a string")
        try:
            networks[key] = parse_network(network[key])
        except SpecError as error:
            fail(f"network.{key}", str(error))
        for product in networks[key]:
            for literal in product:
                if literal not in rails:
                    fail(f"network.{key}", f"literal {literal!r} is not an input rail")

    # compare the networks with the function on every dual-rail vector
    for bits in itertools.product((False, True), repeat=len(inputs)):
        values = {}
        for (true, complement), bit in zip(inputs, bits):
            values[true], values[complement] = bit, not bit
        vector = " ".join(f"{true}={int(bit)}" for (true, _), bit in zip(inputs, bits))
        try:
            expected = evaluate(function, values)
        except SpecError as error:
            fail("function", str(error))
        if conducts(networks["f"], values) != expected:
            fail("network.f", f"conducts {int(not expected)} but function is {int(expected)} at {vector}")
        if conducts(networks["dual"], values) != (not expected):
            fail("network.dual", f"conducts {int(expected)} but !function is {int(not expected)} at {vector}")

    # check the widths
    width = field("width", dict)
    widths = {}
    minimum = rules.r("mos_width_min")
    for key in WIDTHS:
        value = width.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            fail(f"width.{key}", f"missing or not a number: {value!r}")
        if value < minimum - TOLERANCE:
            fail(f"width.{key}", f"{value} um is below mos_width_min {minimum} um")
        if not on_grid(value, rules.grid):
            fail(f"width.{key}", f"{value} um is off the {rules.grid} um grid")
        widths[key] = float(value)

    return CellSpec(name, function, inputs, tuple(outputs), ports,
                    networks["f"], networks["dual"], widths)
