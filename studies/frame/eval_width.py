#!/usr/bin/env python3
"""Shortest working ramp against evaluation width"""

import argparse
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from glideramp.views import netlist  # noqa: E402
from glideramp.sim import fourphase, spice  # noqa: E402
from glideramp.rules import load_rules  # noqa: E402
from studies.frame.height import study_spec  # noqa: E402

RAMPS_NS = (0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.5, 2.0)
MAX_JOBS = 4


def shortest(name, eval_um, corner, load_ff, folder, rules):
    spec = study_spec(name, eval_um, rules)
    cdl = folder / f"{name}_{eval_um:g}.cdl"
    cdl.write_text(netlist.cdl_text(spec, rules))
    header = spice.corner_header(corner.process, corner.temp)
    init = spice.kit_init()

    def works(ramp_ns):
        run = fourphase.simulate(spec, cdl, header, corner.vdd, ramp_ns, load_ff,
                                 folder / f"{name}_{eval_um:g}_{ramp_ns:g}", init)
        return run.works

    return fourphase.shortest_working_ramp(RAMPS_NS, works)


def main(argv=None):
    parser = argparse.ArgumentParser(description="shortest working ramp of schematic cells at several evaluation widths")
    parser.add_argument("--corner", default="ss", choices=("tt", "ss"))
    parser.add_argument("--load", type=float, default=16, help="output load in fF")
    parser.add_argument("--cells", nargs="+", default=["pfal_buf", "pfal_xor2", "pfal_maj3"])
    parser.add_argument("--widths", type=float, nargs="+", default=[0.8, 1.2, 1.6], help="um")
    args = parser.parse_args(argv)
    rules = load_rules()
    corner = spice.read_corners(ROOT / "signoff" / "glideramp.limits.toml")[args.corner]

    # one ngspice thread per run, a few cells side by side
    with tempfile.TemporaryDirectory(prefix="eval_width_") as scratch:
        jobs = [(name, width) for name in args.cells for width in args.widths]
        with ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
            found = list(pool.map(lambda job: shortest(*job, corner, args.load, Path(scratch), rules), jobs))
    print(f"corner {args.corner}, alternating data, {args.load:g} fF on each output, schematic netlists")
    print(f"{'cell':12s} {'eval um':>8s} {'shortest T ns':>14s}")
    for (name, width), ramp in zip(jobs, found):
        print(f"{name:12s} {width:8g} {ramp if ramp is not None else 'none':>14}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
