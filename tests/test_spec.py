"""Cell spec loader tests"""

import itertools
from pathlib import Path

import pytest

from glideramp.rules import load_rules
from glideramp.spec import SpecError, conducts, evaluate, load_spec

ROOT = Path(__file__).resolve().parent.parent
BUFFER = ROOT / "cells" / "pfal_buf.toml"
CASES = Path(__file__).resolve().parent / "cases"
RULES = load_rules()


def rejected(path, *words):
    with pytest.raises(SpecError) as caught:
        load_spec(path, RULES)
    message = str(caught.value)
    print(f"rejected: {message}")
    for word in (str(path),) + words:
        assert word in message
    return message


def buffer_variant(tmp_path, old, new):
    text = BUFFER.read_text()
    assert old in text
    path = tmp_path / "pfal_buf.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_load_buffer():
    spec = load_spec(BUFFER, RULES)
    print(f"loaded {spec.name}: f={spec.f} dual={spec.dual} widths={spec.widths}")
    assert spec.name == "pfal_buf"
    assert spec.function == "A"
    assert spec.inputs == [("A", "A_N")]
    assert spec.outputs == ("Y", "Y_N")
    assert spec.pins == ["A", "A_N", "Y", "Y_N", "PC", "VSS"]
    assert spec.f == [["A"]]
    assert spec.dual == [["A_N"]]
    assert spec.widths == {"eval": 0.8, "latch_n": 0.5, "latch_p": 0.5}


@pytest.mark.parametrize("name, products", [
    ("pfal_and2", [["A", "B"]]),
    ("pfal_xor2", [["A", "B_N"], ["A_N", "B"]]),
])
def test_load_two_inputs(name, products):
    spec = load_spec(CASES / f"{name}.toml", RULES)
    print(f"loaded {name}: f={spec.f} dual={spec.dual}")
    assert spec.f == products


@pytest.mark.parametrize("text, truth", [
    ("A", "0011"),
    ("!A", "1100"),
    ("A & B", "0001"),
    ("A | B", "0111"),
    ("A ^ B", "0110"),
    ("!(A & B)", "1110"),
    ("!A&B", "0100"),
    ("A | B & !A", "0111"),
    ("A ^ B & B", "0100"),
    ("((A))", "0011"),
])
def test_evaluate(text, truth):
    got = "".join(str(int(evaluate(text, {"A": a, "B": b})))
                  for a, b in itertools.product((False, True), repeat=2))
    print(f"{text!r}: {got}")
    assert got == truth


def test_evaluate_precedence():
    # Liberty binds ^ tighter than &, and & tighter than |
    for a, b, c in itertools.product((False, True), repeat=3):
        values = {"A": a, "B": b, "C": c}
        assert evaluate("A ^ B & C", values) == ((a ^ b) and c)
        assert evaluate("A | B & C", values) == (a or (b and c))
        assert evaluate("A & B | C", values) == ((a and b) or c)
    print("precedence of ^, & and | holds on all eight vectors")


@pytest.mark.parametrize("text", ["", "A &", "(A", "A)", "A B", "A + B", "&A", "A | 1"])
def test_evaluate_rejects(text):
    with pytest.raises(SpecError) as caught:
        evaluate(text, {"A": True, "B": False})
    print(f"{text!r}: {caught.value}")


def test_evaluate_unknown_signal():
    with pytest.raises(SpecError, match="C"):
        evaluate("A & C", {"A": True})
    print("unknown signal rejected")


def test_conducts():
    network = [["A", "B_N"], ["A_N", "B"]]
    for a, b in itertools.product((False, True), repeat=2):
        values = {"A": a, "A_N": not a, "B": b, "B_N": not b}
        assert conducts(network, values) == (a != b)
    print("xor network conducts exactly when A and B differ")


def test_missing_file(tmp_path):
    rejected(tmp_path / "absent.toml", "not found")


def test_garbled_file():
    rejected(CASES / "garbled.toml", "not valid TOML")


def test_missing_field():
    rejected(CASES / "missing_function.toml", "function", "missing")


@pytest.mark.parametrize("key", ["name", "inputs", "outputs", "ports", "network", "width"])
def test_missing_each_field(tmp_path, key):
    lines = BUFFER.read_text().splitlines()
    if key in ("network", "width"):
        start = lines.index(f"[{key}]")
        end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("[")), len(lines))
        lines = lines[:start] + lines[end:]
    elif key == "ports":
        start = lines.index("ports = [")
        lines = lines[:start] + lines[lines.index("]", start) + 1:]
    else:
        lines = [line for line in lines if not line.startswith(f"{key} =")]
    path = tmp_path / "pfal_buf.toml"
    path.write_text("\n".join(lines) + "\n")
    rejected(path, key, "missing")


def test_name_mismatch():
    rejected(CASES / "name_mismatch.toml", "name", "name_mismatch")


@pytest.mark.parametrize("case", ["pins_missing_vss", "pins_twice", "pins_extra"])
def test_bad_pins(case):
    rejected(CASES / f"{case}.toml", "ports", "each once")


@pytest.mark.parametrize("old, new, says", [
    ('name = "A", direction = "input"', 'name = "A", direction = "output"', "does not fit its role"),
    ('name = "Y", direction = "output", use = "signal", side = "core"',
     'name = "Y", direction = "output", use = "signal", side = "top"', "does not fit its role"),
    ('name = "PC", direction = "input", use = "clock"', 'name = "PC", direction = "input", use = "signal"',
     "does not fit its role"),
    ('name = "VSS", direction = "inout", use = "ground"', 'name = "VSS", direction = "inout", use = "power"',
     "is not one of"),
    ('name = "A_N", direction = "input"', 'name = "A_N", direction = "sideways"', "is not one of"),
    ('{ name = "A", direction = "input", use = "signal", side = "top" }', '{ name = "A", direction = "input" }',
     "is not a table"),
    ('{ name = "A", direction = "input", use = "signal", side = "top" }', '"A"', "is not a table"),
])
def test_bad_port_table(tmp_path, old, new, says):
    rejected(buffer_variant(tmp_path, old, new), "ports", says)


def test_port_table_of_the_buffer():
    spec = load_spec(BUFFER, RULES)
    table = [(port.name, port.direction, port.use, port.side) for port in spec.ports]
    print("ports", table)
    assert table[0] == ("A", "input", "signal", "top")
    assert spec.port("PC").use == "clock" and spec.port("VSS").side == "bottom"


def test_wrong_f():
    message = rejected(CASES / "wrong_f.toml", "network.f")
    assert "A=0" in message


def test_wrong_dual():
    message = rejected(CASES / "wrong_dual.toml", "network.dual")
    assert "A=0" in message


def test_wrong_f_two_inputs(tmp_path):
    text = (CASES / "pfal_and2.toml").read_text().replace('f = "A B"', 'f = "A + B"')
    path = tmp_path / "pfal_and2.toml"
    path.write_text(text)
    message = rejected(path, "network.f")
    assert "A=0 B=1" in message


def test_unknown_literal():
    rejected(CASES / "unknown_literal.toml", "network.f", "'B'", "not an input rail")


def test_network_unparsed():
    rejected(CASES / "network_unparsed.toml", "network.f", "empty product")


def test_function_unparsed():
    rejected(CASES / "function_unparsed.toml", "function")


@pytest.mark.parametrize("key", ["eval", "latch_n", "latch_p"])
def test_width_limits(tmp_path, key):
    old = {"eval": "eval = 0.8", "latch_n": "latch_n = 0.5", "latch_p": "latch_p = 0.5"}[key]
    rejected(buffer_variant(tmp_path, old, f"{key} = 0.145"), f"width.{key}", "below mos_width_min")
    rejected(buffer_variant(tmp_path, old, f"{key} = 0.1525"), f"width.{key}", "off the 0.005 um grid")
    rejected(buffer_variant(tmp_path, old, f'{key} = "0.5"'), f"width.{key}", "not a number")
    spec = load_spec(buffer_variant(tmp_path, old, f"{key} = 0.15"), RULES)
    assert spec.widths[key] == 0.15
    print(f"accepted: {key} = 0.15")
