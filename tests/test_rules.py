"""Rule table loader tests"""

import tomllib
from pathlib import Path

import pytest

from glideramp.rules import REQUIRED, REQUIRED_LAYERS, RuleError, load_rules

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "rules" / "sg13g2.toml"
CASES = Path(__file__).resolve().parent / "cases"


def variant(tmp_path, old, new):
    text = TABLE.read_text()
    assert old in text, f"{old!r} not in the rule table"
    path = tmp_path / "sg13g2.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def rejected(path, *words):
    with pytest.raises(RuleError) as caught:
        load_rules("ihp-sg13g2", path)
    message = str(caught.value)
    print(f"rejected: {message}")
    for word in (str(path),) + words:
        assert word in message
    return message


def test_load_table():
    rules = load_rules()
    print(f"loaded {rules.kit}: {len(rules.rules)} rules, {len(rules.layers)} layers")
    assert rules.kit == "ihp-sg13g2"
    assert rules.grid == 0.005
    assert rules.r("gate_length") == 0.13
    assert rules.nm("gate_length") == 130
    assert rules.nm("via1_metal2_enclosure") == 5
    assert rules.layer("Metal1_pin") == (8, 2)
    assert rules.rules["activ_width"].rule == "Act.a"


def test_required_names_match_table():
    table = tomllib.loads(TABLE.read_text())
    print(f"required: {len(REQUIRED)} rules, {len(REQUIRED_LAYERS)} layers")
    assert set(REQUIRED) == set(table["rules"])
    assert set(REQUIRED_LAYERS) == set(table["layers"])


def test_unknown_kit():
    with pytest.raises(RuleError) as caught:
        load_rules("nokit")
    print(f"rejected: {caught.value}")
    assert "nokit" in str(caught.value)
    assert "ihp-sg13g2" in str(caught.value)


def test_unknown_name():
    rules = load_rules()
    with pytest.raises(RuleError, match="no_such_rule"):
        rules.r("no_such_rule")
    with pytest.raises(RuleError, match="Metal9"):
        rules.layer("Metal9")
    print("unknown rule and layer names raise RuleError")


def test_missing_table(tmp_path):
    rejected(tmp_path / "absent.toml", "not found")


def test_garbled_table():
    rejected(CASES / "garbled.toml", "not valid TOML")


def test_kit_mismatch(tmp_path):
    rejected(variant(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"'), "nokit", "ihp-sg13g2")


@pytest.mark.parametrize("line", ['kit = "ihp-sg13g2"', "grid = 0.005", "[layers]", "[rules]"])
def test_missing_header(tmp_path, line):
    path = tmp_path / "sg13g2.toml"
    text = TABLE.read_text()
    if line.startswith("["):
        # drop the whole table, not just its header
        start = text.index(line)
        end = text.find("\n[", start + 1)
        text = text[:start] + (text[end + 1:] if end >= 0 else "")
    else:
        text = text.replace(line, "")
    path.write_text(text)
    rejected(path, line.split()[0].strip("[]"))


@pytest.mark.parametrize("value", ["0", "-0.01", "0.0"])
def test_value_not_positive(tmp_path, value):
    path = variant(tmp_path, "metal1_endcap = { value = 0.05,", f"metal1_endcap = {{ value = {value},")
    rejected(path, "rules.metal1_endcap", "above 0")


def test_grid_limit(tmp_path):
    path = variant(tmp_path, "value = 0.005,", "value = 0.0049,")
    rejected(path, "rules.via1_metal2_enclosure", "off the 0.005 um grid")
    path = variant(tmp_path, "value = 0.005,", "value = 0.005,")
    assert load_rules("ihp-sg13g2", path).r("via1_metal2_enclosure") == 0.005
    print("accepted: 0.005 on the grid")


def test_grid_float_error(tmp_path):
    path = variant(tmp_path, "metal2_width = { value = 0.20,", "metal2_width = { value = 0.20000000001,")
    assert load_rules("ihp-sg13g2", path).nm("metal2_width") == 200
    print("accepted: 0.20000000001 within float error of the grid")


@pytest.mark.parametrize("old, new, words", [
    ('value = 0.15, rule = "Act.a" }', 'rule = "Act.a" }', ("rules.activ_width", "value")),
    ('value = 0.15, rule = "Act.a" }', "value = 0.15 }", ("rules.activ_width", "rule")),
    ('value = 0.15, rule = "Act.a" }', 'value = "0.15", rule = "Act.a" }', ("rules.activ_width", "not a number")),
    ('value = 0.15, rule = "Act.a" }', 'value = true, rule = "Act.a" }', ("rules.activ_width", "not a number")),
    ('value = 0.15, rule = "Act.a" }', 'value = 0.15, rule = "" }', ("rules.activ_width", "empty rule name")),
    ("activ_width = {", '"" = {', ("empty rule name",)),
])
def test_bad_entry(tmp_path, old, new, words):
    rejected(variant(tmp_path, old, new), *words)


def test_bare_value(tmp_path):
    rejected(variant(tmp_path, 'activ_width = { value = 0.15, rule = "Act.a" }', "activ_width = 0.15"),
             "rules.activ_width")


def test_missing_entry(tmp_path):
    rejected(variant(tmp_path, 'metal3_width = { value = 0.20, rule = "M3.a" }', ""), "missing", "metal3_width")


def test_missing_layer(tmp_path):
    rejected(variant(tmp_path, "prBoundary = [189, 4]", ""), "missing", "prBoundary")


@pytest.mark.parametrize("pair", ["[-1, 0]", "[1]", "[1, 0, 0]", "[1.0, 0]", '["1", 0]', "1"])
def test_bad_layer(tmp_path, pair):
    rejected(variant(tmp_path, "Activ = [1, 0]", f"Activ = {pair}"), "layers.Activ", "non-negative")
