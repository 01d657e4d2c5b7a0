#!/usr/bin/env python3
"""Fill bench of the spacer and endcap cells"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from glideramp import kitlvs  # noqa: E402

WIRING = ("C", "R")


class FillError(ValueError):
    pass


def setting(name: str) -> str:
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise FillError(f"SIGNOFF_{name} is not set; run this bench from signoff")
    return value


def devices(netlist_text: str, cell: str) -> list[str]:
    """Every element of the cell's extracted subcircuit but its wiring capacitors and resistors."""
    found, inside, seen = [], False, False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise FillError(f"a .subckt line names no cell: {line.strip()!r}")
            inside = words[1] == cell
            seen |= inside
        elif keyword == ".ends":
            inside = False
        elif inside and words[0][0].upper() not in WIRING:
            found.append(words[0])
    if not seen:
        raise FillError(f"the netlist has no subcircuit {cell}")
    return found


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="count the devices and taps of a spacer or endcap cell")
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds", help="folder of the built layouts")
    arguments = parser.parse_args(argv)
    cell = arguments.cell
    try:
        netlist = Path(setting("NETLIST"))
        if not netlist.is_file():
            raise FillError(f"no netlist {netlist}")
        parts = devices(netlist.read_text(), cell)
        print(f"fill: {cell} has {len(parts)} devices in {netlist}: {' '.join(parts) or 'none'}")

        # count the taps that the kit's own deck extracts from the drawn cell
        gds = arguments.gds / f"{cell}.gds"
        counts, _ = kitlvs.extract(gds, cell, Path(setting("DIR")) / "kit", "flat")
        print(f"fill: the kit deck extracts {dict(counts) or 'nothing'} from {gds}")
    except (ValueError, OSError, kitlvs.KitLvsError) as error:
        print(f"fill: {error}", file=sys.stderr)
        return 1

    print(f"devices = {len(parts)}")
    print(f"ptap1 = {counts['ptap1']}")
    print(f"ntap1 = {counts['ntap1']}")
    print(f"taps = {counts['ptap1'] + counts['ntap1']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
