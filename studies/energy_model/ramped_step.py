"""Ramped-step energies against ngspice"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from glideramp.sim import spice
from glideramp.model import ideal_rc

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "build" / "studies" / "energy_model" / "ramped_step"
R_N = 10e3
C = 1e-15
VDD = 1.0
RAMPS_RC = (0.1, 0.3, 1, 3, 10, 30, 100, 1000)

# each ramp is followed by 30 RC at its final level, which leaves exp(-30) of the swing on C;
# every corner falls on a whole step, as in the ideal RC bench
SETTLE_RC = 30
NAMES = ("source", "dissipated", "v_end", "done")

# abstol is 1e-17 A, not the ideal RC bench's 1e-20 A. A node settled at VDD carries about its
# roundoff (1e-16 V) over R_n, and at 1e-20 A ngspice cut its step for minutes after the 0.1 RC
# charge. The slowest ramp still draws 1e-7 A.
OPTIONS = "abstol=1e-17 vntol=1e-15 chgtol=1e-28 method=trap"


def settled_loss(ramp: float, r: float = R_N, c: float = C, vdd: float = VDD) -> float:
    """Energy lost in R to one ramp that then settles, (RC/tau) [1 - (RC/tau)(1 - e^(-tau/RC))] C VDD^2."""
    ratio = r * c / ramp
    return ratio * (1 - ratio * -math.expm1(-ramp / (r * c))) * c * vdd ** 2


def pull_down_source(ramp: float, r: float = R_N, c: float = C, vdd: float = VDD) -> float:
    """Energy that the falling source takes from C until t is infinite, as derived."""
    return settled_loss(ramp, r, c, vdd) - 0.5 * c * vdd ** 2


def corrected_18(ramp: float, r: float = R_N, c: float = C, vdd: float = VDD) -> float:
    return 2 * settled_loss(ramp, r, c, vdd)


def printed_18(ramp: float, r: float = R_N, c: float = C, vdd: float = VDD) -> float:
    """(18) as printed, with C R_n in seconds inside the bracket."""
    return 2 * r * c ** 2 * vdd ** 2 / ramp * (1 - c * r * -math.expm1(-ramp / (c * r)))


def deck(kind: str, ramp: float, r: float = R_N, c: float = C, vdd: float = VDD) -> str:
    """A pull-down from VDD, or a charge and a discharge from 0 V, of C through R by ramps of tau."""
    rc = r * c
    step = ramp / max(ideal_rc.STEPS_PER_PHASE, math.ceil(ramp * ideal_rc.STEPS_PER_RC / rc))
    settle = step * math.ceil(SETTLE_RC * rc / step - 1e-9)
    if kind == "down":
        corners = [(0, vdd), (ramp, 0), (ramp + settle, 0)]
    elif kind == "cycle":
        corners = [(0, 0), (ramp, vdd), (ramp + settle, vdd), (2 * ramp + settle, 0), (2 * (ramp + settle), 0)]
    else:
        raise ValueError(f"no deck of kind {kind!r}; use down or cycle")
    end = corners[-1][0]
    points = " ".join(f"{time:.12e} {level:.12g}" for time, level in corners)
    lines = [f"ramped-step {kind}, R {r:g} ohm, C {c:g} F, VDD {vdd:g} V, ramp {ramp:.6e} s",
             f"vpc pc 0 pwl({points})",
             f"rn pc out {r:.12g}",
             f"cout out 0 {c:.12g}",
             f".ic v(out)={corners[0][1]:g}",
             f".options reltol={ideal_rc.RELTOL:g} {OPTIONS}",
             ".control",
             f"tran {step:.6e} {end + 10 * step:.12e} 0 {step:.6e}",
             f"let heat = (v(pc) - v(out))^2 / {r:.12g}",
             "let drawn = -v(pc) * i(vpc)",
             f"meas tran source integ drawn from=0 to={end:.12e}",
             f"meas tran dissipated integ heat from=0 to={end:.12e}",
             f"meas tran v_end find v(out) at={end:.12e}",
             "echo done = 1",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def simulate(kind: str, index: int, ramp: float) -> dict:
    return spice.run(OUTPUT / f"{kind}{index:02d}", deck(kind, ramp), NAMES, init=ideal_rc.INIT)


def main() -> int:
    rc = R_N * C
    ramps = [float(f"{ratio * rc:.4g}") for ratio in RAMPS_RC]
    print(f"ramped_step: R_n {R_N:g} ohm, C {C:g} F, VDD {VDD:g} V, R_n C {rc:g} s, runs in {OUTPUT}")
    try:
        jobs = [(kind, index, ramp) for kind in ("down", "cycle") for index, ramp in enumerate(ramps)]
        with ThreadPoolExecutor(max_workers=spice.cores()) as pool:
            results = list(pool.map(lambda job: simulate(*job), jobs))
        down, cycle = results[:len(ramps)], results[len(ramps):]

        # compare the pull-down with its derived source and dissipated energy
        print("ramped_step: pull-down from VDD, energies in fJ (C VDD^2 = 1 fJ)")
        print(f"{'tau/RC':>7} {'source':>11} {'derived':>11} {'error %':>9} "
              f"{'dissipated':>11} {'derived':>11} {'error %':>9} {'V end':>9}")
        for ramp, found in zip(ramps, down):
            source, heat = pull_down_source(ramp), settled_loss(ramp)
            print(f"{ramp / rc:>7.4g} {found['source'] * 1e15:>11.6f} {source * 1e15:>11.6f} "
                  f"{ideal_rc.error_pct(source, found['source']):>9.2e} "
                  f"{found['dissipated'] * 1e15:>11.6f} {heat * 1e15:>11.6f} "
                  f"{ideal_rc.error_pct(heat, found['dissipated']):>9.2e} {found['v_end']:>9.2e}")

        # compare one charge and one discharge with both forms of (18)
        print("ramped_step: charge and discharge from 0 V, energies in fJ, errors against ngspice dissipated")
        print(f"{'tau/RC':>7} {'source':>11} {'dissipated':>11} {'corrected':>11} {'printed':>11} "
              f"{'corr. %':>9} {'printed %':>10}")
        for ramp, found in zip(ramps, cycle):
            corrected, printed = corrected_18(ramp), printed_18(ramp)
            print(f"{ramp / rc:>7.4g} {found['source'] * 1e15:>11.6f} {found['dissipated'] * 1e15:>11.6f} "
                  f"{corrected * 1e15:>11.6f} {printed * 1e15:>11.6f} "
                  f"{ideal_rc.error_pct(corrected, found['dissipated']):>9.2e} "
                  f"{ideal_rc.error_pct(printed, found['dissipated']):>10.4g}")
    except (ValueError, OSError) as error:
        print(f"ramped_step: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
