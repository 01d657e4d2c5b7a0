#!/usr/bin/env python3
"""R_GATE from an ideal RC under a ramp"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "build" / "studies" / "rc_gate"
RESISTANCE = 10e3
CAPACITANCE = 2e-15
WIRING_CAPACITANCE = 0.8e-15
VOLTAGE = 1.0
RAMPS_NS = (1, 10)
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def spiceinit() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def deck() -> str:
    lines = [f"ideal RC, R {RESISTANCE:g} ohm, C {CAPACITANCE:g} F, ramps {RAMPS_NS} ns",
             ".option reltol=1e-6"]

    # give every ramp its own source and RC, four phases of T each
    for index, ramp_ns in enumerate(RAMPS_NS):
        ramp = ramp_ns * 1e-9
        lines += [f"v{index} in{index} 0 pulse(0 {VOLTAGE} 0 {ramp:.6e} {ramp:.6e} {ramp:.6e} {4 * ramp:.6e})",
                  f"r{index} in{index} out{index} {RESISTANCE}",
                  f"c{index} out{index} 0 {CAPACITANCE}"]

    # integrate the power drawn from each source over one cycle
    tau = RESISTANCE * CAPACITANCE
    stop = 4 * max(RAMPS_NS) * 1e-9
    lines += [".control", "set num_threads=1", f"tran {tau / 20:.6e} {stop:.6e} 0 {tau / 20:.6e}"]
    for index, ramp_ns in enumerate(RAMPS_NS):
        lines += [f"let power{index} = -v(in{index}) * i(v{index})",
                  f"meas tran energy{index} integ power{index} from=0 to={4 * ramp_ns * 1e-9:.6e}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def exact_energy(ramp: float) -> float:
    # one charge and one discharge, each left to settle in its hold
    ratio = RESISTANCE * CAPACITANCE / ramp
    return 2 * CAPACITANCE * VOLTAGE ** 2 * ratio * (1 - ratio * (1 - math.exp(-1 / ratio)))


def main() -> int:
    OUTPUT.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit(), OUTPUT / ".spiceinit")
    (OUTPUT / "run.sp").write_text(deck())
    print(f"running ngspice in {OUTPUT}")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=OUTPUT, env=environment,
                            capture_output=True, text=True)
    (OUTPUT / "run.out").write_text(result.stdout + result.stderr)
    found = {name: float(value) for name, value in MEASURE.findall(result.stdout)}
    missing = [index for index in range(len(RAMPS_NS)) if f"energy{index}" not in found]
    if result.returncode != 0 or missing:
        sys.exit(f"ngspice gave no energy (see {OUTPUT / 'run.out'})")

    # compare each energy with the hand formula
    ramps = [ramp_ns * 1e-9 for ramp_ns in RAMPS_NS]
    energies = [found[f"energy{index}"] for index in range(len(RAMPS_NS))]
    print(f"{'T ns':>6} {'E ngspice fJ':>13} {'E exact fJ':>11} {'2RC^2V^2/T fJ':>14} {'a = E T':>12}")
    for ramp, energy in zip(ramps, energies):
        simple = 2 * RESISTANCE * CAPACITANCE ** 2 * VOLTAGE ** 2 / ramp
        print(f"{ramp * 1e9:>6g} {energy * 1e15:>13.6f} {exact_energy(ramp) * 1e15:>11.6f} "
              f"{simple * 1e15:>14.6f} {energy * ramp:>12.5e}")

    # fit E = a / T by least squares and read R back
    fitted = sum(energy / ramp for ramp, energy in zip(ramps, energies)) / sum(1 / ramp ** 2 for ramp in ramps)
    print(f"fitted a = {fitted:.5e} J s")
    print(f"{'C used':>10} {'R from fit':>12} " + " ".join(f"{'R at ' + format(r, 'g') + ' ns':>12}" for r in RAMPS_NS))
    for label, capacitance in (("2 fF", CAPACITANCE), ("0.8 fF", WIRING_CAPACITANCE)):
        scale = 2 * capacitance ** 2 * VOLTAGE ** 2
        each = " ".join(f"{energy * ramp / scale / 1e3:>10.3f} k" for ramp, energy in zip(ramps, energies))
        print(f"{label:>10} {fitted / scale / 1e3:>10.3f} k {each}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
