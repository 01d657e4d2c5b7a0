#!/usr/bin/env python3
"""Shortest working ramp against output load"""

import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from glideramp.sim import fourphase, spice  # noqa: E402
from glideramp.rules import load_rules  # noqa: E402
from glideramp.spec import load_spec  # noqa: E402

SPEC = ROOT / "cells" / "pfal_buf.toml"
CELL = ROOT / "cells" / "pfal_buf.cdl"
LIMITS = ROOT / "signoff" / "glideramp.limits.toml"
OUTPUT = ROOT / "build" / "studies" / "ramp_vs_load"
RAMPS_NS = (0.05, 0.07, 0.1, 0.14, 0.2, 0.3, 0.5, 0.7, 1, 1.4, 2, 3, 5)
LOADS_FF = (2, 10)
STRICT = fourphase.STRICT
RELAXED = (0.8, 0.5)
MAX_JOBS = 4


def read_corner(name: str) -> dict:
    with open(LIMITS, "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    if name not in corners:
        sys.exit(f"{LIMITS}: no corner {name}")
    return corners[name]


def simulate(spec, netlist: Path, corner: dict, header: str, init: str, load_ff: float, ramp_ns: float) -> dict:
    folder = OUTPUT / netlist.parent.name / f"{corner['name']}_c{load_ff:g}f_t{ramp_ns:g}n"
    try:
        run = fourphase.simulate(spec, netlist, header, corner["vdd"], ramp_ns, load_ff, folder, init)
    except fourphase.FourPhaseError as error:
        return {"error": str(error)}
    return {"run": run, "strict": run.wrong(STRICT), "relaxed": run.wrong(RELAXED)}


def describe(run, cycle: int) -> str:
    y, y_n = run.levels[cycle]
    want = "Y" if run.expected[cycle] else "Y_N"
    winner, loser = (y, y_n) if want == "Y" else (y_n, y)
    verdict = "wrong way" if loser > winner else "right way, short of the bounds"
    return f"cycle {cycle} wants {want}: Y {y:.3f} V, Y_N {y_n:.3f} V, {verdict}"


def highest_loser(run) -> float:
    return max(y_n if want else y for (y, y_n), want in zip(run.levels[1:], run.expected[1:]))


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss", choices=("tt", "ss"))
    parser.add_argument("--loads", type=float, nargs="+", default=list(LOADS_FF), help="fF")
    parser.add_argument("--ramps", type=float, nargs="+", default=list(RAMPS_NS), help="ns")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--netlist", type=Path, default=CELL, help="netlist of pfal_buf, such as an extracted one")
    arguments = parser.parse_args()

    corner = read_corner(arguments.corner)
    vdd = corner["vdd"]
    try:
        header = spice.corner_header(corner["process"], corner["temp"])
        init = spice.kit_init()
    except spice.SpiceError as error:
        sys.exit(str(error))
    spec = load_spec(SPEC, load_rules())
    if not arguments.netlist.is_file():
        sys.exit(f"{arguments.netlist}: no such netlist")
    jobs = max(1, min(arguments.jobs, MAX_JOBS))
    points = [(load, ramp) for load in arguments.loads for ramp in arguments.ramps]
    print(f"corner {corner['name']}: VDD {vdd} V, {corner['temp']} C, {len(points)} runs on {jobs} processes")
    print(f"netlist {arguments.netlist}, runs under {OUTPUT / arguments.netlist.parent.name}")

    # run every point in its own folder
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, spec, arguments.netlist, corner, header, init, load, ramp): (load, ramp)
                   for load, ramp in points}
        for future in as_completed(futures):
            load, ramp = futures[future]
            result = results[(load, ramp)] = future.result()
            state = "no result" if "error" in result else ("fail" if result["strict"] else "pass")
            print(f"  done C {load:g} fF, T {ramp:g} ns: {state}")

    # print the table
    cycles = fourphase.CYCLES
    print()
    print(f"judged cycles 1 to {cycles - 1} at the end of hold; strict: winner > {STRICT[0]} VDD and "
          f"loser < {STRICT[1]} VDD; relaxed: winner > {RELAXED[0]} VDD and loser < {RELAXED[1]} VDD")
    print(f"{'C_load':>8} {'T ns':>6} {'strict':>7} {'relaxed':>8}  first wrong cycle (strict)")
    for load in arguments.loads:
        for ramp in arguments.ramps:
            result = results[(load, ramp)]
            if "error" in result:
                print(f"{load:>6g}fF {ramp:>6g} {'error':>7} {'error':>8}  {result['error']}")
                continue
            strict = "fail" if result["strict"] else "pass"
            relaxed = "fail" if result["relaxed"] else "pass"
            detail = describe(result["run"], result["strict"][0]) if result["strict"] else ""
            print(f"{load:>6g}fF {ramp:>6g} {strict:>7} {relaxed:>8}  {detail}")

    # summarise the shortest working ramp per load
    print()
    print(f"shortest working ramp, corner {corner['name']}")
    for key in ("strict", "relaxed"):
        for load in arguments.loads:
            by_ramp = {ramp: results[(load, ramp)] for ramp in arguments.ramps}
            works = {ramp: "error" not in result and not result[key] for ramp, result in by_ramp.items()}
            working = fourphase.shortest_working_ramp(arguments.ramps, works)
            failing = max((ramp for ramp in arguments.ramps if working is None or ramp < working), default=None)
            line = f"  {key:>7} C {load:g} fF: "
            line += f"works from T = {working:g} ns" if working is not None else "fails at every listed T"
            if failing is not None and "error" in by_ramp[failing]:
                line += f"; no result at T = {failing:g} ns"
            elif failing is not None:
                result = by_ramp[failing]
                line += f"; fails at T = {failing:g} ns, {describe(result['run'], result[key][0])}"
            print(line)
            lone = [ramp for ramp in arguments.ramps if working is not None and ramp < working and works[ramp]]
            if lone:
                print(f"          note: also works at the shorter T = {', '.join(f'{ramp:g}' for ramp in lone)} ns")

    # report how far the losing output rises in the runs that work
    passed = [(highest_loser(result["run"]), load, ramp) for (load, ramp), result in results.items()
              if "error" not in result and not result["strict"]]
    if passed:
        level, load, ramp = max(passed)
        print(f"highest losing output of a strict working run, cycles 1 to {cycles - 1}: "
              f"{level * 1e3:.1f} mV at C {load:g} fF, T {ramp:g} ns")

    # fail the study if any point gave no result
    errors = sum("error" in result for result in results.values())
    if errors:
        print(f"{errors} of {len(points)} runs gave no result", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
