#!/usr/bin/env python3
"""Pipeline check at the first Liberty transition"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from glideramp.sim import fourphase  # noqa: E402
from glideramp.views.libread import LibertyError, delay_index, parse_liberty  # noqa: E402
from glideramp.rules import load_rules  # noqa: E402
from glideramp.spec import load_spec  # noqa: E402


def setting(name: str) -> str:
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise fourphase.FourPhaseError(f"SIGNOFF_{name} is not set; run this bench from signoff")
    return value


def first_point(library_path: Path, cell: str) -> tuple[float, float]:
    library = parse_liberty(library_path.read_text())
    transitions, loads = delay_index(library, str(library_path))

    # take the largest load that the library allows on any output of the cell
    cells = library.find("cell", cell)
    if len(cells) != 1:
        raise LibertyError(f"{library_path}: no cell {cell}")
    for pin in cells[0].find("pin"):
        if pin.attributes.get("direction") == "output":
            if "max_capacitance" not in pin.attributes:
                raise LibertyError(f"{library_path}: output {pin.arguments[0]} of {cell} has no max_capacitance")
            loads.append(float(pin.attributes["max_capacitance"]))
    return min(transitions), max(loads)


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: first_ramp.py CELL", file=sys.stderr)
        return 2
    cell = argv[0]
    try:
        corner = setting("CORNER")
        vdd = float(setting("VDD"))
        folder = Path(setting("DIR")) / "first_ramp"
        library_path = ROOT / "lib" / f"glideramp_{corner}.lib"
        transition, load_pf = first_point(library_path, cell)
        ramp_ns, load_ff = fourphase.ramp_of(transition), load_pf * 1e3
        print(f"first_ramp: {cell} at {corner}, first transition {transition:g} ns from {library_path.name}, "
              f"ramp {ramp_ns:g} ns, load {load_ff:g} fF")

        # run the alternating pipeline on the netlist that signoff gives
        spec = load_spec(ROOT / "cells" / f"{cell}.toml", load_rules())
        header = f".include {setting('HEADER')}\n"
        run = fourphase.simulate(spec, Path(setting("NETLIST")), header, vdd, ramp_ns, load_ff, folder)
    except (ValueError, OSError) as error:
        print(f"first_ramp: {error}", file=sys.stderr)
        return 1

    # print the levels of every judged cycle
    wrong = run.wrong()
    y, y_n = spec.outputs
    for cycle in range(1, len(run.levels)):
        true_level, complement_level = run.levels[cycle]
        want = y if run.expected[cycle] else y_n
        verdict = "wrong" if cycle in wrong else "right"
        print(f"cycle {cycle} wants {want}: {y} {true_level:.4f} V, {y_n} {complement_level:.4f} V, {verdict}")
    print(f"first_ramp_ok = {0 if wrong else 1}")
    print(f"wrong_cycles = {len(wrong)}")
    print(f"ramp_ns = {ramp_ns:g}")
    print(f"load_ff = {load_ff:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
