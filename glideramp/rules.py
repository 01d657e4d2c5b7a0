"""Rule table loader"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KITS = {"ihp-sg13g2": "sg13g2"}
RULE_FOLDER = Path(__file__).resolve().parent.parent / "rules"
TOLERANCE = 1e-9

REQUIRED = (
    "activ_width", "activ_space", "activ_extension", "activ_area",
    "gate_length", "poly_space", "poly_endcap", "poly_activ_space", "poly_area",
    "cont_size", "cont_space", "cont_activ_enclosure", "cont_poly_enclosure",
    "poly_cont_activ_space", "cont_gate_space",
    "metal1_width", "metal1_space", "metal1_endcap", "metal1_area",
    "via1_size", "via1_space", "via1_metal1_enclosure", "via1_metal1_endcap",
    "metal2_width", "metal2_space", "via1_metal2_enclosure", "via1_metal2_endcap",
    "metal2_area", "via2_size", "via2_metal2_endcap",
    "nwell_width", "nwell_space_other_net", "nwell_pactiv_enclosure",
    "nwell_nactiv_space", "nwell_ntap_enclosure",
    "psd_width", "psd_space", "psd_pactiv_enclosure", "psd_ptap_enclosure",
    "psd_nactiv_space", "psd_ntap_space", "psd_pgate_enclosure", "psd_ngate_space", "psd_area",
    "mos_width_min", "site_width", "rail_width", "metal2_pitch", "metal3_pitch",
    "metal3_width", "metal3_space", "metal3_area", "via3_size", "via3_metal3_enclosure", "via3_metal3_endcap",
    "metal4_width", "metal4_space", "via3_metal4_enclosure", "via3_metal4_endcap", "metal4_area", "metal4_pitch",
    "metal3_sheet_ohm", "metal4_sheet_ohm", "via3_ohm",
)

REQUIRED_LAYERS = (
    "Activ", "GatPoly", "Cont", "Metal1", "Metal1_pin", "Metal1_label",
    "Metal2", "Metal2_pin", "Metal2_label", "pSD", "Via1", "NWell", "Substrate", "TEXT", "prBoundary",
    "Metal3", "Metal3_pin", "Metal3_label", "Via3", "Metal4", "Metal4_pin", "Metal4_label",
)


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    value: float
    rule: str


@dataclass(frozen=True)
class Rules:
    kit: str
    grid: float
    layers: dict[str, tuple[int, int]]
    rules: dict[str, Rule]

    def r(self, name: str) -> float:
        if name not in self.rules:
            raise RuleError(f"no rule {name!r} in the {self.kit} rule table")
        return self.rules[name].value

    def nm(self, name: str) -> int:
        return round(self.r(name) * 1000)

    def layer(self, name: str) -> tuple[int, int]:
        if name not in self.layers:
            raise RuleError(f"no layer {name!r} in the {self.kit} rule table")
        return self.layers[name]


def is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def on_grid(value: float, grid: float) -> bool:
    return abs(value - round(value / grid) * grid) <= TOLERANCE


def load_rules(kit: str = "ihp-sg13g2", path: Path | None = None) -> Rules:
    if kit not in KITS:
        raise RuleError(f"unknown kit {kit!r}; known kits: {', '.join(sorted(KITS))}")
    path = Path(path) if path is not None else RULE_FOLDER / f"{KITS[kit]}.toml"

    # read the table
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise RuleError(f"{path}: rule table for kit {kit!r} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: not valid TOML: {error}") from None

    # check the header
    for key in ("kit", "grid", "layers", "rules"):
        if key not in table:
            raise RuleError(f"{path}: missing {key!r}")
    if table["kit"] != kit:
        raise RuleError(f"{path}: kit is {table['kit']!r}, expected {kit!r}")
    grid = table["grid"]
    if not is_number(grid) or grid <= 0:
        raise RuleError(f"{path}: grid {grid!r} is not a positive number")
    if not isinstance(table["layers"], dict) or not isinstance(table["rules"], dict):
        raise RuleError(f"{path}: [layers] and [rules] must be tables")

    # check the layers
    layers = {}
    for name, pair in table["layers"].items():
        valid = (isinstance(pair, list) and len(pair) == 2
                 and all(isinstance(n, int) and not isinstance(n, bool) and n >= 0 for n in pair))
        if not valid:
            raise RuleError(f"{path}: layers.{name}: {pair!r} is not a pair of non-negative integers")
        layers[name] = (pair[0], pair[1])

    # check the rules
    rules = {}
    for name, entry in table["rules"].items():
        where = f"{path}: rules.{name}"
        if not name.strip():
            raise RuleError(f"{path}: rules: empty rule name")
        if not isinstance(entry, dict):
            raise RuleError(f"{where}: expected {{ value = ..., rule = ... }}")
        for key in ("value", "rule"):
            if key not in entry:
                raise RuleError(f"{where}: missing {key!r}")
        value, citation = entry["value"], entry["rule"]
        if not isinstance(citation, str) or not citation.strip():
            raise RuleError(f"{where}: empty rule name")
        if not is_number(value):
            raise RuleError(f"{where}: value {value!r} is not a number")
        if value <= 0:
            raise RuleError(f"{where}: value {value} must be above 0")
        # area rules are in um2 and resistances in ohms, so the length grid does not apply to them
        if not name.endswith(("_area", "_ohm")) and not on_grid(value, grid):
            raise RuleError(f"{where}: value {value} is off the {grid} um grid")
        rules[name] = Rule(float(value), citation)

    # check the required names
    missing = [name for name in REQUIRED if name not in rules]
    if missing:
        raise RuleError(f"{path}: rules: missing {', '.join(missing)}")
    missing = [name for name in REQUIRED_LAYERS if name not in layers]
    if missing:
        raise RuleError(f"{path}: layers: missing {', '.join(missing)}")

    return Rules(kit, float(grid), layers, rules)
