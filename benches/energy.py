#!/usr/bin/env python3
"""Four-phase energy bench of one PFAL cell beside its kit gate"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from glideramp.sim import chain, characterise, record, report, spice, sweep  # noqa: E402
from glideramp.sim.spice import Corner, SpiceError  # noqa: E402
from glideramp.views.libread import LibertyError, parse_liberty  # noqa: E402
from glideramp.rules import load_rules  # noqa: E402
from glideramp.spec import load_spec  # noqa: E402
from glideramp.strap import strap_resistance  # noqa: E402

STRAP = "pfal_pcstrap"
RECORDS = ROOT / "build" / "energy"
EXTRACTED = ROOT / "build" / "extracted"
GDS = ROOT / "build" / "gds"
LIBERTY = ROOT / "lib"


def setting(name: str) -> str:
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise SpiceError(f"SIGNOFF_{name} is not set; run this bench from signoff")
    return value


def max_capacitance(library: Path, cell: str) -> float:
    """The largest max_capacitance of the cell's outputs, in pF."""
    try:
        cells = parse_liberty(library.read_text()).find("cell", cell)
        if len(cells) != 1:
            raise SpiceError(f"{library}: no cell {cell}")
        loads = [float(pin.attributes["max_capacitance"]) for pin in cells[0].find("pin")
                 if pin.attributes.get("direction") == "output" and "max_capacitance" in pin.attributes]
    except (LibertyError, IndexError, TypeError, ValueError) as error:
        raise SpiceError(f"{library}: garbled max_capacitance of {cell} ({error})") from None
    if not loads:
        raise SpiceError(f"{library}: {cell} has no max_capacitance")
    return max(loads)


def full_sweep(spec, corner, netlist, header, folder, kit_cell, kit_paths, driver, r_pcn) -> list[str]:
    """The whole sweep from the cell's own shortest working ramp at the corner's largest load."""
    load = max_capacitance(LIBERTY / f"glideramp_{corner.name}.lib", spec.name)
    first = characterise.shortest_working_ramp(spec, corner, netlist, load, folder / "first", header)
    print(f"energy: {spec.name} at {corner.name}, shortest working ramp {first:g} ns at {load * 1e3:g} fF")
    measured = chain.measure_cell(spec, corner.name, corner.vdd, first, netlist, header, folder, kit_cell,
                                  kit_paths, driver)
    return report.lines(measured, report.summarise(measured, r_pcn))


def judged_points(spec, corner, netlist, header, folder, measured, r_pcn, kit_paths, driver) -> list[str]:
    """The record's figures as recorded_NAME, and the figures of the spec rows from a second simulation."""
    summary = report.summarise(measured, r_pcn)
    recorded = report.figures(measured, summary)
    again = sweep.recheck(spec, measured, summary.ranges, netlist, header, None, folder, kit_paths, driver)
    text = report.tables(measured, summary)
    figures = {name: value for name, value in recorded.items()
               if not name.startswith(("slope", "e_", "kit_", "ratio_", "unc_"))}
    slopes = {}
    for pattern in measured.patterns:
        suffix = "" if pattern == "random" else f"_{pattern}"
        slope = again.slope(summary.ranges[pattern], pattern)
        if slope is not None:
            figures[f"slope{suffix}"] = slope
        slopes[pattern] = chain.Range(summary.ranges[pattern].ramps, slope)
    for ramp, kit in again.kit.items():
        figures.update(report.point_figures(ramp * sweep.NANO, again.gates[("random", ramp)],
                                            kit.weighted(measured.pairs), kit.uniform()))
    text += report.verdicts(slopes)

    # set each figure of a second simulation beside its recorded value
    for name in sorted(set(figures) & set(recorded)):
        if figures[name] != recorded[name]:
            text.append(f"energy: {name} {figures[name]:.6g} again, {recorded[name]:.6g} recorded")
    text += [f"{name} = {report.number(value)}" for name, value in figures.items()]
    return text + [f"recorded_{name} = {report.number(value)}" for name, value in recorded.items()]


def main(argv: list[str]) -> int:
    if len(argv) != 1 or argv[0] not in chain.KIT_PEERS:
        print(f"usage: energy.py CELL, with CELL one of {', '.join(chain.KIT_PEERS)}", file=sys.stderr)
        return 2
    cell = argv[0]
    try:
        corner = Corner(setting("CORNER"), setting("PROCESS"), float(setting("VDD")), float(setting("TEMP")))
        folder = Path(setting("DIR")) / "energy"
        header = f".include {setting('HEADER')}\n"
        netlist = Path(setting("NETLIST"))
        rules = load_rules()
        spec = load_spec(ROOT / "cells" / f"{cell}.toml", rules)
        kit_cell, kit_paths, driver = sweep.kit_netlists(spec, EXTRACTED)
        r_pcn = max(strap_resistance(GDS / f"{STRAP}.gds", rules, STRAP).values())

        # take the sweep of make energy when it was made from this netlist, and sweep here otherwise
        path = RECORDS / f"{cell}_{corner.name}.json"
        try:
            measured, _ = sweep.load(path, spec, netlist, kit_paths)
        except (record.MissingRecord, record.ForeignRecord) as error:
            print(f"energy: {error}; the bench sweeps for itself")
            text = full_sweep(spec, corner, netlist, header, folder, kit_cell, kit_paths, driver, r_pcn)
        else:
            if measured.corner != corner.name or measured.vdd != corner.vdd:
                raise record.RecordError(f"{path}: a record of {measured.corner} at {measured.vdd:g} V, not of "
                                         f"{corner.name} at {corner.vdd:g} V")
            print(f"energy: {cell} at {corner.name} from {path}, made from this netlist; the judged points run again")
            text = judged_points(spec, corner, netlist, header, folder, measured, r_pcn, kit_paths, driver)
    except (ValueError, OSError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1

    for line in text:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
