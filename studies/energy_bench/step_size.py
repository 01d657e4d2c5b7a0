#!/usr/bin/env python3
"""Step size of the four-phase energy bench"""

import argparse
import sys
import time
from pathlib import Path

from glideramp.rules import load_rules
from glideramp.sim import chain, spice
from glideramp.spec import load_spec

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "build" / "studies" / "energy_bench"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="energy per gate of a PFAL chain against the largest time step")
    parser.add_argument("--cell", default="pfal_buf")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ramps", type=float, nargs="+", default=[1.0, 100.0], help="ramps in ns")
    parser.add_argument("--steps", type=int, nargs="+", default=[50, 100, 200, 1000], help="least steps per ramp")
    parser.add_argument("--trtol", type=float, nargs="+", default=[7, 1], help="ngspice's trtol")
    arguments = parser.parse_args(argv)

    spec = load_spec(ROOT / "cells" / f"{arguments.cell}.toml", load_rules())
    corner = spice.read_corners(ROOT / "signoff" / "glideramp.limits.toml")[arguments.corner]
    header = spice.corner_header(corner.process, corner.temp)
    netlist = ROOT / "build" / "extracted" / f"{arguments.cell}.spice"
    print(f"{'T ns':>6} {'steps':>6} {'trtol':>6} {'per gate fJ':>12} {'seconds':>8}")
    try:
        for ramp_ns in arguments.ramps:
            for steps in arguments.steps:
                for trtol in arguments.trtol:
                    chain.MAX_STEPS_PER_RAMP, chain.STEPS_PER_RAMP, chain.TRTOL = steps, max(200, steps), trtol
                    started = time.monotonic()
                    runs = [chain.simulate_chain(spec, netlist, header, corner.vdd, ramp_ns * 1e-9, stages, "random",
                                                 OUTPUT / f"{ramp_ns:g}ns_{steps}_{trtol:g}_{stages}", spice.kit_init())
                            for stages in (chain.SHORT_CHAIN, chain.LONG_CHAIN)]
                    print(f"{ramp_ns:>6g} {steps:>6} {trtol:>6g} {chain.per_gate(*runs) * 1e15:>12.5f} "
                          f"{time.monotonic() - started:>8.1f}", flush=True)
    except (ValueError, OSError) as error:
        print(f"step_size: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
