"""Energy model against ngspice on an ideal RC"""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from glideramp.sim import spice
from glideramp.model import energy

R_GATE = 10e3
C = 1e-15
VDD = 1.0
R_PCN = 0.1 * R_GATE
LIMIT_PCT = 1.0
RAMPS_PER_DECADE = 4
DECADES = 4

# the hold after a long ramp dissipates over a few RC after the corner, at a level far below the
# truncation tolerance of the node voltages, so the step is bounded by RC as well as by T; ngspice
# moved a corner whose time had many digits (0.7 % in the wait at 3162 RC), so every phase is a
# whole number of steps and every ramp has 4 digits
STEPS_PER_RC = 20
STEPS_PER_PHASE = 200
RELTOL = 1e-7
OPTIONS = "abstol=1e-20 vntol=1e-15 chgtol=1e-28 method=trap"
INIT = "set num_threads=1\n"


@dataclass(frozen=True)
class Point:
    """One ramp: ngspice's energy per phase by two measures, and the phase-end voltages."""
    ramp: float
    dissipated: dict
    balance: dict
    ends: dict


def ramps(rc: float, decades: int = DECADES, per_decade: int = RAMPS_PER_DECADE) -> list[float]:
    """Ramps from RC to 10^decades RC, evenly spaced in log T and rounded to 4 digits."""
    energy.positive("RC", rc)
    return [float(f"{rc * 10 ** (step / per_decade):.4g}") for step in range(decades * per_decade + 1)]


def deck(r: float, c: float, vdd: float, ramp: float, steps_per_rc: int = STEPS_PER_RC,
         reltol: float = RELTOL) -> str:
    """One cycle of a trapezoidal PC through R into C, with each phase T long and C empty at the start."""
    energy.time_constant(r, c)
    energy.positive("VDD", vdd)
    energy.positive("T", ramp)
    step = ramp / max(STEPS_PER_PHASE, math.ceil(ramp * steps_per_rc / (r * c)))
    corners = [(0, 0), (ramp, vdd), (2 * ramp, vdd), (3 * ramp, 0), (4 * ramp, 0)]
    points = " ".join(f"{time:.12e} {level:.12g}" for time, level in corners)
    lines = [f"ideal RC, R {r:g} ohm, C {c:g} F, VDD {vdd:g} V, phases of {ramp:.6e} s",
             f"vpc pc 0 pwl({points})",
             f"rpc pc out {r:.12g}",
             f"cout out 0 {c:.12g}",
             f".options reltol={reltol:g} {OPTIONS}",
             ".control",
             f"tran {step:.6e} {4.01 * ramp:.12e} 0 {step:.6e}",
             f"let dissipated = (v(pc) - v(out))^2 / {r:.12g}",
             "let drawn = -v(pc) * i(vpc)"]

    # integrate each phase and read the capacitor at its ends
    for index, phase in enumerate(energy.PHASES):
        start, stop = index * ramp, (index + 1) * ramp
        lines += [f"meas tran r_{phase} integ dissipated from={start:.12e} to={stop:.12e}",
                  f"meas tran s_{phase} integ drawn from={start:.12e} to={stop:.12e}",
                  f"meas tran v_{phase} find v(out) at={stop:.12e}"]
    lines += ["echo done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def names() -> list[str]:
    return [f"{kind}_{phase}" for phase in energy.PHASES for kind in ("r", "s", "v")] + ["done"]


def point(found: dict, c: float, ramp: float) -> Point:
    """The two measures of each phase from the figures of one run."""
    dissipated, balance, ends = {}, {}, {}
    start = 0.0
    for phase in energy.PHASES:
        end = found[f"v_{phase}"]
        dissipated[phase] = found[f"r_{phase}"]
        balance[phase] = found[f"s_{phase}"] - 0.5 * c * (end ** 2 - start ** 2)
        ends[phase] = end
        start = end
    for phase, value in dissipated.items():
        if value <= 0:
            raise spice.SpiceError(f"ngspice gave {value!r} J dissipated in {phase} at T = {ramp:g} s")
    return Point(ramp, dissipated, balance, ends)


def simulate(folder: Path, r: float, c: float, vdd: float, ramp: float,
             steps_per_rc: int = STEPS_PER_RC, reltol: float = RELTOL) -> Point:
    text = deck(r, c, vdd, ramp, steps_per_rc, reltol)
    return point(spice.run(folder, text, names(), init=INIT), c, ramp)


def error_pct(model: float, measured: float) -> float:
    """Error of the model as a share of the measured energy, in %."""
    if not math.isfinite(model) or not math.isfinite(measured):
        raise spice.SpiceError(f"cannot compare {model!r} with {measured!r}")
    if measured == 0:
        raise spice.SpiceError("the measured energy is 0 J, so no relative error exists")
    return 100 * abs(model - measured) / abs(measured)


def worst(errors: list[tuple[float, float]]) -> tuple[float, float]:
    """The greatest error and its ramp, from (ramp, error) pairs; the first ramp wins a tie."""
    if not errors:
        raise spice.SpiceError("no error to judge")
    for ramp, error in errors:
        if not math.isfinite(error):
            raise spice.SpiceError(f"the error at T = {ramp:g} s is not finite")
    return max(errors, key=lambda pair: pair[1])


def over_limit(errors: list[tuple[float, float]], limit: float = LIMIT_PCT) -> list[float]:
    """Ramps whose error exceeds the limit."""
    return [ramp for ramp, error in errors if error > limit]


@dataclass(frozen=True)
class Comparison:
    points: list
    models: list
    printed: list

    def errors(self, phase: str, measure: str = "dissipated", form: str = "model") -> list[tuple[float, float]]:
        cycles = self.models if form == "model" else self.printed
        return [(found.ramp, error_pct(model.phase(phase), getattr(found, measure)[phase]))
                for found, model in zip(self.points, cycles)]

    def total_errors(self) -> list[tuple[float, float]]:
        return [(found.ramp, error_pct(model.e_tot, sum(found.dissipated.values())))
                for found, model in zip(self.points, self.models)]


def compare(folder: Path, r_gate: float = R_GATE, c: float = C, vdd: float = VDD, r_pcn: float = R_PCN,
            sweep: list[float] | None = None, workers: int | None = None) -> Comparison:
    """Run the sweep, one ngspice run per ramp in its own folder, and set the model beside each run."""
    r = energy.total_resistance(r_gate, r_pcn)
    sweep = sweep or ramps(r * c)
    folder = Path(folder)

    def run_one(indexed):
        index, ramp = indexed
        return simulate(folder / f"ramp{index:02d}", r, c, vdd, ramp)

    with ThreadPoolExecutor(max_workers=workers or spice.cores()) as pool:
        points = list(pool.map(run_one, enumerate(sweep)))
    models = [energy.cycle(r, c, vdd, energy.Phases.equal(ramp)) for ramp in sweep]
    printed = [energy.cycle_printed(r, c, vdd, energy.Phases.equal(ramp)) for ramp in sweep]
    return Comparison(points, models, printed)


def inverse_fit(pairs: list[tuple[float, float]]) -> tuple[float, float]:
    """Least-squares a and b of E = a/T + b over (T, E) pairs."""
    if len(pairs) < 2:
        raise spice.SpiceError("a fit of a/T + b needs two ramps or more")
    xs = [1 / ramp for ramp, _ in pairs]
    ys = [value for _, value in pairs]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise spice.SpiceError("a fit of a/T + b needs two different ramps")
    a = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return a, mean_y - a * mean_x


def slope(first: tuple[float, float], last: tuple[float, float]) -> float:
    """Slope of log E over log T between two (T, E) points."""
    (t1, e1), (t2, e2) = first, last
    if min(t1, t2, e1, e2) <= 0 or t1 == t2:
        raise spice.SpiceError(f"no log slope between {first} and {last}")
    return math.log(e2 / e1) / math.log(t2 / t1)
