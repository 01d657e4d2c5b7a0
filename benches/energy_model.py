#!/usr/bin/env python3
"""Energy model bench on an ideal RC"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from glideramp.sim import spice  # noqa: E402
from glideramp.model import energy, ideal_rc  # noqa: E402

FIT_FROM_RC = 100
SHORT = {"evaluate": "ev", "hold": "h", "recover": "rec", "wait": "w"}


def folder() -> Path:
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise spice.SpiceError("SIGNOFF_DIR is not set; run this bench from signoff")
    return Path(value) / "energy_model"


def table(comparison: ideal_rc.Comparison, rc: float) -> None:
    print(f"{'T/RC':>9} {'phase':>8} {'i2R J':>12} {'balance J':>12} {'model J':>12} {'printed J':>12} "
          f"{'error %':>9} {'printed %':>10}")
    for found, model, printed in zip(comparison.points, comparison.models, comparison.printed):
        for phase in energy.PHASES:
            measured = found.dissipated[phase]
            print(f"{found.ramp / rc:>9.4g} {phase:>8} {measured:>12.5e} {found.balance[phase]:>12.5e} "
                  f"{model.phase(phase):>12.5e} {printed.phase(phase):>12.5e} "
                  f"{ideal_rc.error_pct(model.phase(phase), measured):>9.4f} "
                  f"{ideal_rc.error_pct(printed.phase(phase), measured):>10.4g}")


def main() -> int:
    r = ideal_rc.R_GATE + ideal_rc.R_PCN
    rc = r * ideal_rc.C
    try:
        print(f"energy_model: R_GATE {ideal_rc.R_GATE:g} ohm, R_PCN {ideal_rc.R_PCN:g} ohm, C {ideal_rc.C:g} F, "
              f"VDD {ideal_rc.VDD:g} V, RC {rc:g} s")
        comparison = ideal_rc.compare(folder())
        table(comparison, rc)

        # the worst error of each phase, and the ramps past the limit
        for phase in energy.PHASES:
            short = SHORT[phase]
            errors = comparison.errors(phase)
            ramp, error = ideal_rc.worst(errors)
            missed = ideal_rc.over_limit(errors)
            print(f"{short}_error_pct = {error:.6g}")
            print(f"{short}_worst_ramp_rc = {ramp / rc:.6g}")
            print(f"{short}_ramps_over_limit = {len(missed)}")
            if missed:
                print(f"energy_model: {phase} misses {ideal_rc.LIMIT_PCT:g} % at T/RC "
                      + ", ".join(f"{ramp / rc:.4g}" for ramp in missed))
            print(f"{short}_balance_error_pct = {ideal_rc.worst(comparison.errors(phase, 'balance'))[1]:.6g}")
            if phase != "evaluate":
                print(f"{short}_printed_error_pct = "
                      f"{ideal_rc.worst(comparison.errors(phase, form='printed'))[1]:.6g}")
        print(f"tot_error_pct = {ideal_rc.worst(comparison.total_errors())[1]:.6g}")

        # read R back from the a/T term of the long ramps, as the cell benches do
        totals = [(found.ramp, sum(found.dissipated.values())) for found in comparison.points]
        long_ramps = [pair for pair in totals if pair[0] >= FIT_FROM_RC * rc]
        a, b = ideal_rc.inverse_fit(long_ramps)
        print(f"fit_a_js = {a:.6g}")
        print(f"fit_b_j = {b:.6g}")
        print(f"r_fit_ohm = {a / (2 * ideal_rc.C ** 2 * ideal_rc.VDD ** 2):.6g}")
        print(f"slope = {ideal_rc.slope(long_ramps[0], long_ramps[-1]):.6g}")
        print(f"ramps = {len(comparison.points)}")
    except (ValueError, OSError) as error:
        print(f"energy_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
