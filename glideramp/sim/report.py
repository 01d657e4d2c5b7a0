"""Figures of the four-phase energy bench"""

from dataclasses import dataclass

from glideramp.model import energy
from glideramp.sim.chain import (FANOUT_RAMPS_NS, LONG_CHAIN, PHASES, SHORT_CHAIN, CellEnergy, ChainError,
                                 Fit, Range, adiabatic_range, fit)

FEMTO = 1e15
NANO = 1e9
POINT_NS = (1.0, 10.0)
SLOPE_ROW = (-1.2, -0.8)


def slope_meets(slope: float | None) -> bool:
    """Whether a slope lies within the spec row's bounds; no slope never does."""
    return slope is not None and SLOPE_ROW[0] <= slope <= SLOPE_ROW[1]


@dataclass
class PhaseComparison:
    """The fan-out bench at one ramp beside the model, energies per cycle in J."""
    ramp: float
    sources: dict
    model: tuple
    residuals: tuple
    recovered: tuple = ()

    @property
    def totals(self) -> tuple:
        return tuple(sum(shares[index] for shares in self.sources.values()) for index in range(4))


@dataclass
class Summary:
    fits: dict
    ranges: dict
    own_pc: Fit
    capacitance: float
    r_gate: float
    r_pcn: float
    phases: dict


def at(points: list[tuple[float, float]], ramp_ns: float) -> float | None:
    for ramp, value in points:
        if abs(ramp * NANO - ramp_ns) < 1e-6 * ramp_ns:
            return value
    return None


def summarise(measured: CellEnergy, r_pcn: float = 0.0) -> Summary:
    fits, ranges = {}, {}
    for pattern in measured.patterns:
        points = measured.per_gate(pattern)
        fits[pattern] = fit(points)
        ranges[pattern] = adiabatic_range(points, fits[pattern], measured.first_ns / NANO)

    # R_GATE from the tested stage's own PC and the charge of its evaluations
    own = fit(measured.own_pc())
    capacitance = measured.capacitance()
    if own.a <= 0 or capacitance <= 0:
        raise ChainError(f"{measured.cell} at {measured.corner}: no R_GATE from a = {own.a:g} and C = {capacitance:g}")
    r_gate = own.a / (2 * capacitance ** 2 * measured.vdd ** 2)

    # set each phase of the fan-out bench beside the model
    phases = {}
    for ramp_ns in FANOUT_RAMPS_NS:
        if ramp_ns * 1e-9 < measured.ramps[0] * (1 - 1e-9):
            continue
        run = measured.fanout(ramp_ns)
        cycle = energy.cycle(r_gate + r_pcn, capacitance, measured.vdd, energy.Phases.equal(run.ramp))
        phases[ramp_ns] = PhaseComparison(run.ramp, run.phases, tuple(cycle.phase(name) for name in PHASES),
                                          run.residuals, run.recovered)
    return Summary(fits, ranges, own, capacitance, r_gate, r_pcn, phases)


def number(value: float) -> str:
    return f"{value:.6g}"


def tables(measured: CellEnergy, summary: Summary) -> list[str]:
    """The energies of every ramp and pattern, and the phase shares of the fan-out bench, as text."""
    text = [f"energy: {measured.cell} at {measured.corner}, chains of {SHORT_CHAIN} and {LONG_CHAIN} stages, "
            f"kit gate {measured.kit_cell}"]
    text.append(f"{'T ns':>8} {'pattern':>12} {'E(N1) fJ':>10} {'E(N2) fJ':>10} {'per gate fJ':>12} "
                f"{'kit fJ':>8} {'ratio':>7}")
    for pattern in measured.patterns:
        for ramp in measured.ramps:
            short, long = measured.chains[(pattern, ramp)]
            gate = (long.energy - short.energy) / (long.stages - short.stages)
            kit = measured.kit[ramp]
            text.append(f"{ramp * NANO:>8.4g} {pattern:>12} {short.energy * FEMTO:>10.4f} {long.energy * FEMTO:>10.4f} "
                        f"{gate * FEMTO:>12.4f} {kit * FEMTO:>8.4f} {gate / kit:>7.3f}")

    # phase shares of the fan-out bench, whose sources also move the energy that the nodes store
    for ramp_ns, comparison in summary.phases.items():
        text.append(f"fan-out bench at T {ramp_ns:g} ns, energy per cycle in fJ over stage 0's phases")
        text.append(f"{'source':>12} " + " ".join(f"{name:>9}" for name in PHASES) + f" {'cycle':>9}")
        rows = list(comparison.sources.items()) + [("all", comparison.totals), ("model", comparison.model)]
        for name, shares in rows:
            text.append(f"{name:>12} " + " ".join(f"{value * FEMTO:>9.4f}" for value in shares)
                        + f" {sum(shares) * FEMTO:>9.4f}")
    return text


def figures(measured: CellEnergy, summary: Summary) -> dict[str, float]:
    """The bench's figures by name, in the units that their names give."""
    found = {"first_ramp_ns": measured.first_ns, "chain_short": SHORT_CHAIN, "chain_long": LONG_CHAIN}
    random_points = measured.per_gate("random")
    kit_points = sorted(measured.kit.items())
    for ramp_ns in POINT_NS:
        gate, kit = at(random_points, ramp_ns), at(kit_points, ramp_ns)
        if gate is not None:
            found.update(point_figures(ramp_ns, gate, kit))
    for pattern in measured.patterns:
        suffix = "" if pattern == "random" else f"_{pattern}"
        span: Range = summary.ranges[pattern]
        found[f"range_decades{suffix}"] = span.decades
        found[f"range_points{suffix}"] = len(span.ramps)
        if span.slope is not None:
            found[f"slope{suffix}"] = span.slope
    curve = summary.fits["random"]
    longest = measured.ramps[-1]
    found.update({"fit_a_fj_ns": curve.a * FEMTO * NANO, "fit_b_fj": curve.b * FEMTO,
                  "fit_ct_fj": curve.c * longest * FEMTO, "c_ff": summary.capacitance * FEMTO,
                  "r_gate_kohm": summary.r_gate / 1e3, "r_pcn_ohm": summary.r_pcn})
    for ramp_ns, comparison in summary.phases.items():
        tag = f"{ramp_ns:g}ns"
        found[f"model_{tag}_fj"] = sum(comparison.model) * FEMTO

        # read the residual at the end of the recovery, before the wait dissipates part of it, and at the end
        # of the wait
        for when, levels in (("recovery", comparison.recovered), ("wait", comparison.residuals)):
            for label, level in zip(("y", "yn"), levels):
                if level is not None:
                    found[f"residual_{label}_{when}_{tag}_v"] = level
            known = [level for level in levels if level is not None]
            if known:
                found[f"residual_dump_{when}_{tag}_fj"] = 0.5 * summary.capacitance * max(known) ** 2 * FEMTO
    return found


def point_figures(ramp_ns: float, gate: float, kit: float) -> dict[str, float]:
    """The gate's and the kit gate's energy per cycle in fJ at one ramp, and their ratio, gate over kit."""
    tag = f"{ramp_ns:g}ns"
    return {f"e_{tag}_fj": gate * FEMTO, f"kit_{tag}_fj": kit * FEMTO, f"ratio_{tag}": gate / kit}


def verdicts(ranges: dict) -> list[str]:
    """A line per pattern on its slope against the spec row."""
    text = []
    for pattern, span in ranges.items():
        if span.slope is None:
            text.append(f"energy: the {pattern} range holds {len(span.ramps)} ramp(s), so no slope is taken")
        else:
            verdict = "meets" if slope_meets(span.slope) else "misses"
            text.append(f"energy: the {pattern} slope {span.slope:.3f} over {span.decades:.2f} decades {verdict} "
                        f"{SLOPE_ROW[0]:g} to {SLOPE_ROW[1]:g}")
    return text


def lines(measured: CellEnergy, summary: Summary) -> list[str]:
    """The bench's printout: tables, then one figure a line as 'name = number'."""
    text = tables(measured, summary) + verdicts({pattern: summary.ranges[pattern] for pattern in measured.patterns})
    return text + [f"{name} = {number(value)}" for name, value in figures(measured, summary).items()]
