#!/usr/bin/env python3
"""Sizing study of the energy floor of pfal_buf"""

import argparse
import dataclasses
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db

from glideramp import layout, library
from glideramp.rules import load_rules
from glideramp.sim import chain, characterise, spice
from glideramp.sim.characterise import RAMPS_NS
from glideramp.views.libread import parse_liberty
from glideramp.spec import load_spec
from glideramp.views.netlist import cdl_text

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "build" / "studies" / "floor"
CELL = "pfal_buf"
# each variant changes the widths of the cell spec, in um, and the gate length of every device
VARIANTS = {
    "as drawn": ({}, 0.13),
    "latch pMOS 1.0": ({"latch_p": 1.0}, 0.13),
    "latch pMOS 0.3": ({"latch_p": 0.3}, 0.13),
    "latch nMOS 1.0": ({"latch_n": 1.0}, 0.13),
    "latch nMOS 0.3": ({"latch_n": 0.3}, 0.13),
    "evaluation 1.2": ({"eval": 1.2}, 0.13),
    "evaluation 0.4": ({"eval": 0.4}, 0.13),
    "L 0.25": ({}, 0.25),
}


def max_capacitance(path: Path) -> float:
    """The largest max_capacitance of the cell's outputs in a Liberty file, in pF."""
    cell = parse_liberty(path.read_text()).find("cell", CELL)[0]
    return max(float(pin.attributes["max_capacitance"]) for pin in cell.find("pin")
               if "max_capacitance" in pin.attributes)


def schematic(spec, length: float, folder: Path) -> Path:
    text = cdl_text(spec)
    if length != 0.13:
        text = re.sub(r"\bl=130\.00n", f"l={length * 1000:.2f}n", text)
    path = folder / f"{CELL}.cdl"
    path.write_text(text)
    return path


def extracted(spec, folder: Path) -> Path:
    """The variant drawn by the layout generator with its widths and extracted by signoff in a copy of the
    project, as make extract does."""
    for name in ("cells", "rules", "signoff", "lef"):
        shutil.copytree(ROOT / name, folder / name, dirs_exist_ok=True)
    (folder / "cells" / f"{CELL}.cdl").write_text(cdl_text(spec))

    # draw into a layout of its own, since the PCell library keeps the widths of the first registration
    drawn = db.Layout()
    drawn.dbu = 0.001
    drawn.technology_name = library.TECHNOLOGY
    cell = drawn.create_cell(CELL)
    layout.draw(drawn, cell, load_rules(), spec, spec.widths)
    target = folder / "build" / "gds" / f"{CELL}.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    drawn.write(str(target), options)
    result = subprocess.run(["signoff", "extract", "signoff/glideramp.toml", CELL], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    if result.returncode != 0:
        raise chain.ChainError(f"signoff extract failed in {folder}: {result.stdout[-500:]}{result.stderr[-500:]}")
    return folder / "build" / "extracted" / f"{CELL}.spice"


def one_variant(name: str, kind: str, corner_name: str) -> dict:
    widths, length = VARIANTS[name]
    rules = load_rules()
    base = load_spec(ROOT / "cells" / f"{CELL}.toml", rules)
    spec = dataclasses.replace(base, widths=dict(base.widths, **widths))
    folder = OUTPUT / re.sub(r"\W+", "_", f"{name} {kind} {corner_name}")
    folder.mkdir(parents=True, exist_ok=True)
    if kind == "schematic":
        netlist = schematic(spec, length, folder)
    else:
        netlist = extracted(spec, folder / "project")
    corner = spice.read_corners(ROOT / "signoff" / "glideramp.limits.toml")[corner_name]
    header = spice.corner_header(corner.process, corner.temp)

    # take the characteriser's shortest working ramp at the Liberty's largest load, as make liberty does, and
    # then the first listed ramp from it at which random chains of both lengths work, as make energy does
    load = max_capacitance(ROOT / "lib" / f"glideramp_{corner_name}.lib")
    shortest = characterise.shortest_working_ramp(spec, corner, netlist, load, folder / "shortest", header,
                                                  spice.kit_init())
    first, failures = None, []
    for ramp_ns in sorted(ramp for ramp in RAMPS_NS if ramp >= shortest * (1 - 1e-9)):
        try:
            for stages in (chain.LONG_CHAIN, chain.SHORT_CHAIN):
                chain.simulate_chain(spec, netlist, header, corner.vdd, ramp_ns * 1e-9, stages, "random",
                                     folder / f"first_{ramp_ns:g}_{stages}", spice.kit_init())
        except chain.ChainError as error:
            failures.append(str(error))
            continue
        first = ramp_ns
        break
    if first is None:
        raise chain.ChainError(f"{name}, {kind}: no listed ramp works; {failures[-1]}")
    ramps = [ramp_ns * 1e-9 for ramp_ns in chain.sweep(first)]
    runs = {stages: chain.simulate_chains(spec, netlist, header, corner.vdd, ramps, stages, "random",
                                          folder / f"sweep_{stages}", spice.kit_init())
            for stages in (chain.SHORT_CHAIN, chain.LONG_CHAIN)}
    points = [(ramp, chain.per_gate(short, long))
              for ramp, short, long in zip(ramps, runs[chain.SHORT_CHAIN], runs[chain.LONG_CHAIN])]
    curve = chain.fit(points)
    span = chain.adiabatic_range(points, curve, first * 1e-9)
    ten = ramps.index(min(ramps, key=lambda ramp: abs(ramp - 1e-8)))
    residual = runs[chain.SHORT_CHAIN][ten].recovered
    return {"variant": name, "netlist": kind, "shortest_ns": shortest, "first_ns": first, "a_fj_ns": curve.a * 1e24, "b_fj": curve.b * 1e15,
            "ct_fj": curve.c * ramps[-1] * 1e15, "range_ns": [ramp * 1e9 for ramp in span.ramps],
            "decades": span.decades, "slope": span.slope, "e_10ns_fj": points[ten][1] * 1e15,
            "residual_recovery_10ns_v": max(level for level in residual if level is not None)}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="the energy fit of pfal_buf at several widths and gate lengths")
    parser.add_argument("--variants", nargs="+", default=list(VARIANTS))
    parser.add_argument("--netlists", nargs="+", default=["schematic", "extracted"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workers", type=int, default=spice.cores())
    arguments = parser.parse_args(argv)
    if unknown := [name for name in arguments.variants if name not in VARIANTS]:
        print(f"floor: no variant {unknown[0]!r}; the variants are {', '.join(VARIANTS)}", file=sys.stderr)
        return 2

    # the layout draws the kit's least gate length only, so a longer gate has no extracted netlist
    tasks, skipped = [], []
    for name in arguments.variants:
        for kind in arguments.netlists:
            if kind == "extracted" and VARIANTS[name][1] != 0.13:
                skipped.append(f"{name}, extracted: not run, because the layout generator draws L = 0.13 um only")
            else:
                tasks.append((name, kind))
    try:
        with ProcessPoolExecutor(max_workers=arguments.workers) as pool:
            jobs = {task: pool.submit(one_variant, *task, arguments.corner) for task in tasks}
            rows = [jobs[task].result() for task in tasks]
    except (ValueError, OSError) as error:
        print(f"floor: {error}", file=sys.stderr)
        return 1

    print(f"{'variant':>16} {'netlist':>10} {'shortest':>8} {'first ns':>8} {'a fJ ns':>8} {'b fJ':>7} {'cT fJ':>7} "
          f"{'range ns':>14} {'decades':>7} {'slope':>7} {'V_res':>6}")
    for row in rows:
        extent = f"{row['range_ns'][0]:g}-{row['range_ns'][-1]:g}" if row["range_ns"] else "none"
        slope = "none" if row["slope"] is None else f"{row['slope']:.3f}"
        print(f"{row['variant']:>16} {row['netlist']:>10} {row['shortest_ns']:>8g} {row['first_ns']:>8g} {row['a_fj_ns']:>8.3f} "
              f"{row['b_fj']:>7.3f} {row['ct_fj']:>7.3f} {extent:>14} {row['decades']:>7.2f} {slope:>7} "
              f"{row['residual_recovery_10ns_v']:>6.3f}")
    for line in skipped:
        print(f"floor: {line}")
    OUTPUT.mkdir(parents=True, exist_ok=True)
    (OUTPUT / "floor.json").write_text(json.dumps({"corner": arguments.corner, "rows": rows, "skipped": skipped},
                                                  indent=1) + "\n")
    print(f"floor: wrote {OUTPUT / 'floor.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
