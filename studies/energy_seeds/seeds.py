#!/usr/bin/env python3
"""Spread of the energy per gate over random seeds"""

import argparse
import json
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from glideramp.rules import load_rules
from glideramp.sim import chain, spice
from glideramp.spec import load_spec

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "build" / "studies" / "energy_seeds"
CELLS = ("pfal_buf", "pfal_and2", "pfal_xor2", "pfal_or2", "pfal_and3", "pfal_maj3", "pfal_mux2")
AGREEMENT = 0.05


def one_run(cell: str, corner_name: str, ramp_ns: float, seed: int, window: int) -> tuple:
    """Both chains of one cell with one seed and window, in a process of its own, since both are module
    settings of the bench."""
    chain.SEED, chain.WINDOW_CYCLES = seed, window
    spec = load_spec(ROOT / "cells" / f"{cell}.toml", load_rules())
    corner = spice.read_corners(ROOT / "signoff" / "glideramp.limits.toml")[corner_name]
    header = spice.corner_header(corner.process, corner.temp)
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    folder = OUTPUT / f"{cell}_{corner_name}_{ramp_ns:g}ns_seed{seed}_window{window}"
    runs = [chain.simulate_chain(spec, netlist, header, corner.vdd, ramp_ns * 1e-9, stages, "random",
                                 folder / f"chain{stages}", spice.kit_init())
            for stages in (chain.SHORT_CHAIN, chain.LONG_CHAIN)]
    rates = chain.change_rates(spec, ramp=ramp_ns * 1e-9)
    return chain.per_gate(*runs), chain.uncertainty(*runs), rates


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="energy per gate of each logic cell over several seeds and windows")
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ramp", type=float, default=10.0, help="ramp in ns")
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3, 4])
    parser.add_argument("--windows", type=int, nargs="+", default=[8, 32, 128], help="cycles in the window")
    parser.add_argument("--workers", type=int, default=spice.cores())
    arguments = parser.parse_args(argv)

    # run the longest windows first, so that no core waits at the end
    tasks = [(cell, seed, window) for window in sorted(arguments.windows, reverse=True)
             for cell in arguments.cells for seed in arguments.seeds]
    try:
        with ProcessPoolExecutor(max_workers=arguments.workers) as pool:
            jobs = {task: pool.submit(one_run, task[0], arguments.corner, arguments.ramp, task[1], task[2])
                    for task in tasks}
            found = {task: job.result() for task, job in jobs.items()}
    except (ValueError, OSError) as error:
        print(f"seeds: {error}", file=sys.stderr)
        return 1

    # set the seeds of each cell and window side by side
    print(f"{'cell':>10} {'window':>7} " + " ".join(f"{'seed ' + str(seed):>9}" for seed in arguments.seeds)
          + f" {'mean fJ':>8} {'spread':>7} {'sigma':>7} {'halves':>7} {'for 5 %':>8}")
    table = []
    for cell in arguments.cells:
        for window in sorted(arguments.windows):
            energies = [found[(cell, seed, window)][0] for seed in arguments.seeds]
            halves = statistics.mean(found[(cell, seed, window)][1] for seed in arguments.seeds)
            mean = statistics.mean(energies)
            spread = (max(energies) - min(energies)) / mean
            sigma = statistics.stdev(energies) / mean

            # two seeds differ by sqrt(2) sigma, and sigma falls as one over the square root of the window
            needed = window * (2 ** 0.5 * sigma / AGREEMENT) ** 2
            table.append({"cell": cell, "window": window, "energies_j": energies, "mean_j": mean, "spread": spread,
                          "sigma": sigma, "halves_j": halves, "window_for_agreement": needed,
                          "rates": {str(seed): found[(cell, seed, window)][2] for seed in arguments.seeds}})
            print(f"{cell:>10} {window:>7} " + " ".join(f"{energy * 1e15:>9.4f}" for energy in energies)
                  + f" {mean * 1e15:>8.4f} {spread:>7.1%} {sigma:>7.1%} {halves / mean:>7.1%} {needed:>8.0f}",
                  flush=True)
    OUTPUT.mkdir(parents=True, exist_ok=True)
    (OUTPUT / "seeds.json").write_text(json.dumps({"corner": arguments.corner, "ramp_ns": arguments.ramp,
                                                   "seeds": arguments.seeds, "rows": table}, indent=1) + "\n")
    print(f"seeds: wrote {OUTPUT / 'seeds.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
