#!/usr/bin/env python3
"""Four-phase energy bench of one PFAL cell beside its kit gate"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from glideramp.sim import chain, characterise, report  # noqa: E402
from glideramp.sim.spice import Corner, SpiceError  # noqa: E402
from glideramp.libread import parse_liberty  # noqa: E402
from glideramp.rules import load_rules  # noqa: E402
from glideramp.spec import load_spec  # noqa: E402
from glideramp.strap import strap_resistance  # noqa: E402

STRAP = "pfal_pcstrap"


def setting(name: str) -> str:
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise SpiceError(f"SIGNOFF_{name} is not set; run this bench from signoff")
    return value


def max_capacitance(library: Path, cell: str) -> float:
    """The largest max_capacitance of the cell's outputs, in pF."""
    cells = parse_liberty(library.read_text()).find("cell", cell)
    if len(cells) != 1:
        raise SpiceError(f"{library}: no cell {cell}")
    loads = [float(pin.attributes["max_capacitance"]) for pin in cells[0].find("pin")
             if pin.attributes.get("direction") == "output" and "max_capacitance" in pin.attributes]
    if not loads:
        raise SpiceError(f"{library}: {cell} has no max_capacitance")
    return max(loads)


def main(argv: list[str]) -> int:
    if len(argv) != 1 or argv[0] not in chain.KIT_PEERS:
        print(f"usage: energy.py CELL, with CELL one of {', '.join(chain.KIT_PEERS)}", file=sys.stderr)
        return 2
    cell = argv[0]
    kit_cell = chain.KIT_PEERS[cell]
    try:
        corner = Corner(setting("CORNER"), setting("PROCESS"), float(setting("VDD")), float(setting("TEMP")))
        folder = Path(setting("DIR")) / "energy"
        header = f".include {setting('HEADER')}\n"
        netlist = Path(setting("NETLIST"))
        extracted = ROOT / "build" / "extracted"
        rules = load_rules()
        spec = load_spec(ROOT / "cells" / f"{cell}.toml", rules)
        r_pcn = max(strap_resistance(ROOT / "build" / "gds" / f"{STRAP}.gds", rules, STRAP).values())

        # start the sweep at the cell's shortest working ramp at the corner's largest load
        load = max_capacitance(ROOT / "lib" / f"glideramp_{corner.name}.lib", cell)
        first = characterise.shortest_working_ramp(spec, corner, netlist, load, folder / "first", header)
        print(f"energy: {cell} at {corner.name}, shortest working ramp {first:g} ns at {load * 1e3:g} fF")

        measured = chain.measure_cell(spec, corner.name, corner.vdd, first, netlist, header, folder, kit_cell,
                                      extracted / f"{kit_cell}.spice", extracted / f"{chain.KIT_DRIVER}.spice")
        summary = report.summarise(measured, r_pcn)
    except (ValueError, OSError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1

    for line in report.lines(measured, summary):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
