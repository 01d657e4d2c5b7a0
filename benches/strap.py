#!/usr/bin/env python3
"""Strap bench of pfal_pcstrap"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from glideramp.sim import spice  # noqa: E402
from glideramp.rules import load_rules  # noqa: E402
from glideramp.spec import load_spec  # noqa: E402
from glideramp.strap import strap_resistance  # noqa: E402

CELL = "pfal_pcstrap"
LEAK_A = 1e-9


def setting(name: str) -> str:
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise spice.SpiceError(f"SIGNOFF_{name} is not set; run this bench from signoff")
    return value


def touching(spec, netlist: str, header: str, folder: Path) -> list[str]:
    """Pairs of phases joined at DC: drive one phase at 1 V with every other pin at 0 V, and read its current."""
    pins = spec.pins
    phases = [pin for pin in pins if pin.startswith("PC")]
    found = []
    for driven in phases:
        sources = [f"v{pin} {pin} 0 {1 if pin == driven else 0}" for pin in pins]
        deck = "\n".join([f"{CELL} with {driven} at 1 V", header, f".include {netlist}", *sources,
                          f"xdut {' '.join(pins)} {CELL}", ".control", "op",
                          f"let current = abs(i(v{driven}))", "print current", ".endc", ".end"]) + "\n"
        current = spice.run(folder / driven, deck, ["current"], spice.kit_init())["current"]
        print(f"strap: {driven} at 1 V draws {current:.3e} A")
        if current > LEAK_A:
            found.append(driven)
    return found


def main() -> int:
    try:
        rules = load_rules()
        spec = load_spec(ROOT / "cells" / f"{CELL}.toml", rules)
        folder = Path(setting("DIR")) / "strap"
        joined = touching(spec, setting("NETLIST"), f".include {setting('HEADER')}", folder)
        ohms = strap_resistance(ROOT / "build" / "gds" / f"{CELL}.gds", rules, CELL)
    except (ValueError, OSError) as error:
        print(f"strap: {error}", file=sys.stderr)
        return 1

    # report each strap and the phases that a DC path joins
    for pin, ohm in ohms.items():
        print(f"strap_ohm_{pin.lower()} = {ohm:.4g}")
    print(f"strap_ohm = {max(ohms.values()):.4g}")
    print(f"phases_touching = {len(joined)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
