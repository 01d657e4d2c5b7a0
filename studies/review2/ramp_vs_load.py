#!/usr/bin/env python3
"""Shortest working ramp against output load"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELL = ROOT / "cells" / "pfal_buf.cdl"
LIMITS = ROOT / "signoff" / "glideramp.limits.toml"
OUTPUT = ROOT / "build" / "studies" / "ramp_vs_load"
RAMPS_NS = (0.05, 0.07, 0.1, 0.14, 0.2, 0.3, 0.5, 0.7, 1, 1.4, 2, 3, 5)
LOADS_FF = (2, 10)
CYCLES = 8
STRICT = (0.9, 0.1)
RELAXED = (0.8, 0.5)
MAX_JOBS = 4
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def read_corner(name: str) -> dict:
    with open(LIMITS, "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    if name not in corners:
        sys.exit(f"{LIMITS}: no corner {name}")
    return corners[name]


def model_folder() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").exists():
        sys.exit(f"{folder}: no ngspice models of ihp-sg13g2")
    return folder


def subcircuit(cdl: str) -> str:
    # the kit's MOS models are subcircuits, so CDL M devices become X instances
    return "\n".join("X" + line if line[:1] in "Mm" else line for line in cdl.splitlines()) + "\n"


def end_of_hold(cycle: int, ramp: float) -> float:
    return (4 * cycle + 3) * ramp


def deck(corner: dict, load_ff: float, ramp_ns: float, models: Path) -> str:
    vdd, ramp = corner["vdd"], ramp_ns * 1e-9
    lines = [
        f"pfal_buf ramp {ramp_ns} ns load {load_ff} fF corner {corner['name']}",
        f".lib {models / 'models' / 'cornerMOSlv.lib'} mos_{corner['process']}",
        ".include cell.spice",
        f".temp {corner['temp']}",
        "vss VSS 0 0",
    ]

    # drive PC and the data rails one phase earlier, A in even cycles and A_N in odd ones
    lines += [
        f"vpc PC 0 pulse(0 {vdd} {ramp:.6e} {ramp:.6e} {ramp:.6e} {ramp:.6e} {4 * ramp:.6e})",
        f"va A 0 pulse(0 {vdd} 0 {ramp:.6e} {ramp:.6e} {ramp:.6e} {8 * ramp:.6e})",
        f"van A_N 0 pulse(0 {vdd} {4 * ramp:.6e} {ramp:.6e} {ramp:.6e} {ramp:.6e} {8 * ramp:.6e})",
        "xdut A A_N Y Y_N PC VSS pfal_buf",
        f"cy Y 0 {load_ff}f",
        f"cyn Y_N 0 {load_ff}f",
    ]

    # sample both outputs at the end of every hold phase
    stop = end_of_hold(CYCLES - 1, ramp) + ramp
    lines += [".control", "set num_threads=1", f"tran {ramp / 200:.6e} {stop:.6e} 0 {ramp / 50:.6e}"]
    for cycle in range(CYCLES):
        at = end_of_hold(cycle, ramp)
        lines.append(f"meas tran y_{cycle} find v(Y) at={at:.6e}")
        lines.append(f"meas tran yn_{cycle} find v(Y_N) at={at:.6e}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(corner: dict, load_ff: float, ramp_ns: float, models: Path) -> dict:
    folder = OUTPUT / f"{corner['name']}_c{load_ff:g}f_t{ramp_ns:g}n"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    (folder / "cell.spice").write_text(subcircuit(CELL.read_text()))
    (folder / "run.sp").write_text(deck(corner, load_ff, ramp_ns, models))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "run.out").write_text(result.stdout + result.stderr)
    found = {name: float(value) for name, value in MEASURE.findall(result.stdout)}
    levels = []
    for cycle in range(CYCLES):
        if f"y_{cycle}" not in found or f"yn_{cycle}" not in found:
            return {"error": f"ngspice gave no level for cycle {cycle} (see {folder / 'run.out'})"}
        levels.append((found[f"y_{cycle}"], found[f"yn_{cycle}"]))
    return {"levels": levels}


def judge(levels: list, vdd: float, bounds: tuple) -> list:
    # even cycles carry a 1, so Y must win them and Y_N the odd ones
    high_bound, low_bound = bounds
    wrong = []
    for cycle in range(1, CYCLES):
        y, y_n = levels[cycle]
        winner, loser = (y, y_n) if cycle % 2 == 0 else (y_n, y)
        if not (winner > high_bound * vdd and loser < low_bound * vdd):
            wrong.append(cycle)
    return wrong


def shortest_working(wrong: dict):
    # take the shortest ramp from which every longer listed ramp works too
    working = None
    for ramp in sorted(wrong, reverse=True):
        if wrong[ramp] is None or wrong[ramp]:
            break
        working = ramp
    failing = max((ramp for ramp in wrong if working is None or ramp < working), default=None)
    return working, failing


def describe(result: dict, cycle: int) -> str:
    y, y_n = result["levels"][cycle]
    want = "Y" if cycle % 2 == 0 else "Y_N"
    winner, loser = (y, y_n) if want == "Y" else (y_n, y)
    verdict = "wrong way" if loser > winner else "right way, short of the bounds"
    return f"cycle {cycle} wants {want}: Y {y:.3f} V, Y_N {y_n:.3f} V, {verdict}"


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss", choices=("tt", "ss"))
    parser.add_argument("--loads", type=float, nargs="+", default=list(LOADS_FF), help="fF")
    parser.add_argument("--ramps", type=float, nargs="+", default=list(RAMPS_NS), help="ns")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    arguments = parser.parse_args()

    corner = read_corner(arguments.corner)
    vdd = corner["vdd"]
    models = model_folder()
    jobs = max(1, min(arguments.jobs, MAX_JOBS))
    points = [(load, ramp) for load in arguments.loads for ramp in arguments.ramps]
    print(f"corner {corner['name']}: VDD {vdd} V, {corner['temp']} C, {len(points)} runs on {jobs} processes")

    # run every point in its own folder
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, corner, load, ramp, models): (load, ramp) for load, ramp in points}
        for future in as_completed(futures):
            load, ramp = futures[future]
            result = future.result()
            if "levels" in result:
                result["strict"] = judge(result["levels"], vdd, STRICT)
                result["relaxed"] = judge(result["levels"], vdd, RELAXED)
            results[(load, ramp)] = result
            state = "no result" if "error" in result else ("fail" if result["strict"] else "pass")
            print(f"  done C {load:g} fF, T {ramp:g} ns: {state}")

    # print the table
    print()
    print(f"judged cycles 1 to {CYCLES - 1} at the end of hold; strict: winner > {STRICT[0]} VDD and "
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
            detail = describe(result, result["strict"][0]) if result["strict"] else ""
            print(f"{load:>6g}fF {ramp:>6g} {strict:>7} {relaxed:>8}  {detail}")

    # summarise the shortest working ramp per load
    print()
    print(f"shortest working ramp, corner {corner['name']}")
    for key in ("strict", "relaxed"):
        for load in arguments.loads:
            by_ramp = {ramp: results[(load, ramp)] for ramp in arguments.ramps}
            wrong = {ramp: result.get(key) for ramp, result in by_ramp.items()}
            working, failing = shortest_working(wrong)
            line = f"  {key:>7} C {load:g} fF: "
            line += f"works from T = {working:g} ns" if working is not None else "fails at every listed T"
            if failing is not None and wrong[failing] is None:
                line += f"; no result at T = {failing:g} ns"
            elif failing is not None:
                line += f"; fails at T = {failing:g} ns, {describe(by_ramp[failing], wrong[failing][0])}"
            print(line)
            lone = [ramp for ramp in arguments.ramps if working is not None and ramp < working
                    and wrong[ramp] is not None and not wrong[ramp]]
            if lone:
                print(f"          note: also works at the shorter T = {', '.join(f'{ramp:g}' for ramp in lone)} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
