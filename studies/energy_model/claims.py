"""Section IV claims of the power-clock paper"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from glideramp.model import energy, ideal_rc
from glideramp.sim import spice

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "build" / "studies" / "energy_model" / "claims"
R_GATE = 10e3
C = 1e-15
VDD = 1.0
RAMPS = (1e-9, 10e-9)
NETWORKS = (0.0, 0.1 * R_GATE)
A_PCN = 0.05
HOLD_LEVEL = 0.999
ACTIVITY = 0.5
ATTOJOULE = 1e-18


def simulate_all(jobs: list[tuple[str, float, float]]) -> dict:
    """One ngspice run per (folder, R, T), each in its own folder."""
    def run_one(job):
        name, r, ramp = job
        return name, ideal_rc.simulate(OUTPUT / name, r, C, VDD, ramp)

    with ThreadPoolExecutor(max_workers=spice.cores()) as pool:
        return dict(pool.map(run_one, jobs))


def folder_name(ramp: float, r_pcn: float) -> str:
    return f"t{ramp * 1e9:g}ns_rpcn{r_pcn:g}"


def peak_share(low: float = 0.01, high: float = 1e4, per_decade: int = 400) -> tuple[float, float]:
    """Largest E_TOT / C VDD^2 of a cycle of four equal phases, and its T/RC, from a log scan."""
    steps = round(math.log10(high / low) * per_decade)
    best = (0.0, low)
    for step in range(steps + 1):
        ratio = low * 10 ** (step / per_decade)
        share = energy.cycle(1.0, 1.0, 1.0, energy.Phases.equal(ratio)).e_tot
        best = max(best, (share, ratio))
    return best


def bounds(ramp: float) -> dict:
    phases = energy.Phases.equal(ramp)
    found = {"R_5": energy.r_energy_rise(A_PCN, R_GATE, C, VDD, phases),
             "R_999": energy.r_hold_level(HOLD_LEVEL, R_GATE, C, VDD, phases),
             "R_CRIT": energy.r_critical(ACTIVITY, R_GATE, C, VDD, phases)}
    try:
        found["R_CRIT at activity 1"] = energy.r_critical(1.0, R_GATE, C, VDD, phases)
    except energy.ModelError:
        found["R_CRIT at activity 1"] = (f"none, E_TOT stays below C VDD^2 for every R_PCN from "
                                         f"{energy.SEARCH_LOW * R_GATE:g} to {energy.SEARCH_HIGH * R_GATE:g} ohm")
    return found


def main() -> int:
    rc = R_GATE * C
    print(f"claims: R_GATE {R_GATE:g} ohm, C {C:g} F, VDD {VDD:g} V, R_GATE C {rc:g} s, runs in {OUTPUT}")
    print(f"claims: 100 R_GATE C = {100 * rc:g} s; 10 ns = {10e-9 / rc:g} R_GATE C")
    try:
        limits = {ramp: bounds(ramp) for ramp in RAMPS}

        # run the four cycles of the 100 RC claim and one cycle at each bound
        jobs = [(folder_name(ramp, r_pcn), R_GATE + r_pcn, ramp) for ramp in RAMPS for r_pcn in NETWORKS]
        jobs += [(f"t{ramp * 1e9:g}ns_{name.lower()}", R_GATE + limits[ramp][name], ramp)
                 for ramp in RAMPS for name in ("R_5", "R_999", "R_CRIT")]
        runs = simulate_all(jobs)

        # compare the model and ngspice per phase at each ramp and network
        print("claims: energy per phase in aJ, model (derived (11), (14), (17)) against ngspice")
        print(f"{'T ns':>5} {'T/RC':>6} {'R_PCN':>7} {'phase':>9} {'model':>11} {'ngspice':>11} {'error %':>9}")
        for ramp in RAMPS:
            for r_pcn in NETWORKS:
                r = R_GATE + r_pcn
                model = energy.cycle(r, C, VDD, energy.Phases.equal(ramp))
                found = runs[folder_name(ramp, r_pcn)]
                for phase in energy.PHASES:
                    print(f"{ramp * 1e9:>5g} {ramp / (r * C):>6.4g} {r_pcn:>7g} {phase:>9} "
                          f"{model.phase(phase) / ATTOJOULE:>11.7g} {found.dissipated[phase] / ATTOJOULE:>11.7g} "
                          f"{ideal_rc.error_pct(model.phase(phase), found.dissipated[phase]):>9.2e}")
                measured = sum(found.dissipated.values())
                print(f"{ramp * 1e9:>5g} {ramp / (r * C):>6.4g} {r_pcn:>7g} {'E_TOT':>9} "
                      f"{model.e_tot / ATTOJOULE:>11.7g} {measured / ATTOJOULE:>11.7g} "
                      f"{ideal_rc.error_pct(model.e_tot, measured):>9.2e}")

        # set (3) and (5) beside E_TOT
        print("claims: E_TOT against (3) and (5), and E_TOT with (11), (14) and (17) as printed, in aJ")
        print(f"{'T ns':>5} {'R_PCN':>7} {'(3)':>10} {'(5)':>10} {'E_TOT':>10} {'ngspice':>10} "
              f"{'E_TOT/(3)':>10} {'E_TOT/(5)':>10} {'printed':>10}")
        for ramp in RAMPS:
            for r_pcn in NETWORKS:
                adiabatic = energy.e_adiabatic(R_GATE, C, VDD, ramp)
                network = energy.e_alpcn(R_GATE, C, VDD, ramp, r_pcn)
                total = energy.e_tot(R_GATE, C, VDD, energy.Phases.equal(ramp), r_pcn)
                printed = energy.cycle_printed(R_GATE + r_pcn, C, VDD, energy.Phases.equal(ramp)).e_tot
                measured = sum(runs[folder_name(ramp, r_pcn)].dissipated.values())
                print(f"{ramp * 1e9:>5g} {r_pcn:>7g} {adiabatic / ATTOJOULE:>10.5f} {network / ATTOJOULE:>10.5f} "
                      f"{total / ATTOJOULE:>10.5f} {measured / ATTOJOULE:>10.5f} "
                      f"{total / adiabatic:>10.5f} {total / network:>10.5f} {printed / ATTOJOULE:>10.5f}")

        # give each bound as R_PCN, as a multiple of R_GATE and as the figure ngspice reaches there
        print(f"claims: bounds on R_PCN from the model; R_PCNT of (5) with A_PCN {A_PCN:g} is "
              f"{energy.r_pcnt(A_PCN, R_GATE):g} ohm = {A_PCN:g} R_GATE")
        print(f"{'T ns':>5} {'bound':>7} {'R_PCN ohm':>11} {'R_PCN/R_GATE':>13} {'R/R_GATE':>9} "
              f"{'target':>24} {'ngspice there':>14}")
        for ramp in RAMPS:
            adiabatic = energy.e_adiabatic(R_GATE, C, VDD, ramp)
            for name in ("R_5", "R_999", "R_CRIT"):
                r_pcn = limits[ramp][name]
                found = runs[f"t{ramp * 1e9:g}ns_{name.lower()}"]
                measured = sum(found.dissipated.values())
                target, reached = {
                    "R_5": (f"E_TOT/(3) - 1 = {A_PCN * 100:g} %", f"{100 * (measured / adiabatic - 1):.4f} %"),
                    "R_999": (f"V_HF = {HOLD_LEVEL:g} VDD", f"{found.ends['hold'] / VDD:.6f} VDD"),
                    "R_CRIT": (f"E_TOT = {ACTIVITY:g} C VDD^2", f"{measured / (C * VDD ** 2):.6f} C VDD^2"),
                }[name]
                print(f"{ramp * 1e9:>5g} {name:>7} {r_pcn:>11.5g} {r_pcn / R_GATE:>13.5g} "
                      f"{(R_GATE + r_pcn) / R_GATE:>9.5g} {target:>24} {reached:>14}")
            print(f"{ramp * 1e9:>5g} R_CRIT at activity 1: {limits[ramp]['R_CRIT at activity 1']}")

        share, ratio = peak_share()
        print(f"claims: E_TOT of four equal phases peaks at {share:.5f} C VDD^2 near T/RC = {ratio:.4g}, "
              "so a static gate of activity 1 (C VDD^2 per cycle) is never reached")
    except (ValueError, OSError) as error:
        print(f"claims: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
