"""Figures of the four-phase energy bench"""

from dataclasses import dataclass

from glideramp.model import energy
from glideramp.sim.chain import (DEVICE_KINDS, FANOUT_RAMPS_NS, KIT_RAMPS_NS, LONG_CHAIN, LOSS_RAMPS_NS, PHASES,
                                 SHORT_CHAIN, CellEnergy, ChainError, Fit, Range, adiabatic_range, fit, log_slope,
                                 per_gate)

FEMTO = 1e15
NANO = 1e9
POINT_NS = KIT_RAMPS_NS
SLOPE_ROW = (-1.2, -0.8)
LEAKAGE_NS = (100.0, 1000.0)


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


def end_slope(points: list[tuple[float, float]], ends: list[float]) -> float | None:
    """The slope of log E over log T between the energies at the two given ramps, or None if one is missing."""
    found = dict(points)
    if len(ends) < 2 or ends[0] not in found or ends[-1] not in found:
        return None
    return log_slope((ends[0], found[ends[0]]), (ends[-1], found[ends[-1]]))


def static_rise(measured: CellEnergy, curve: Fit) -> tuple[float | None, float]:
    """The measured rise of E from the first to the second ramp of LEAKAGE_NS (None if one is not swept), and
    the rise that the static energy and the fit's a/T give."""
    short, long = (ramp_ns / NANO for ramp_ns in LEAKAGE_NS)
    points = measured.per_gate("random")
    low, high = at(points, LEAKAGE_NS[0]), at(points, LEAKAGE_NS[1])
    given = measured.leakage(long) - measured.leakage(short) + curve.a * (1 / long - 1 / short)
    return (None if low is None or high is None else high - low), given


def summarise(measured: CellEnergy, r_pcn: float = 0.0) -> Summary:
    """The fit of the random data, its adiabatic range, and every other pattern's slope over that range."""
    points = measured.per_gate("random")
    fits = {"random": fit(points)}
    ranges = {"random": adiabatic_range(points, fits["random"], measured.first_ns / NANO)}
    ends = ranges["random"].ramps if ranges["random"].slope is not None else []
    for pattern in measured.patterns:
        if pattern != "random":
            ranges[pattern] = Range(list(ends), end_slope(measured.per_gate(pattern), ends))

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
    """The energies of every ramp and pattern, the kit gate, the change rates, the phase shares of the fan-out
    bench, the channel loss of each kind of device and the static energy, as text."""
    text = [f"energy: {measured.cell} at {measured.corner}, chains of {SHORT_CHAIN} and {LONG_CHAIN} stages, "
            f"kit gate {measured.kit_cell}"]
    text.append(f"{'T ns':>8} {'pattern':>12} {'E(N1) fJ':>10} {'E(N2) fJ':>10} {'per gate fJ':>12} "
                f"{'halves fJ':>10}")
    for pattern in measured.patterns:
        for ramp in measured.pattern_ramps(pattern):
            short, long = measured.chains[(pattern, ramp)]
            gate = per_gate(short, long)
            spread = measured.uncertainty(pattern, ramp)
            text.append(f"{ramp * NANO:>8.4g} {pattern:>12} {short.energy * FEMTO:>10.4f} {long.energy * FEMTO:>10.4f} "
                        f"{gate * FEMTO:>12.4f} {spread * FEMTO:>10.4f}")

    # the kit gate on the measured stages' pairs of words, and on every pair once
    text.append(f"kit gate {measured.kit_cell}, energy per word in fJ on the {len(measured.pairs)} pairs of words "
                f"that the measured stages saw, and on every pair once")
    text.append(f"{'T ns':>8} {'same data':>10} {'uniform':>10} {'gate':>10} {'ratio':>7} {'uniform':>8}")
    random_points = measured.per_gate("random")
    for ramp_ns in POINT_NS:
        run = measured.kit_run(ramp_ns)
        if run is None:
            continue
        same, uniform = run.weighted(measured.pairs), run.uniform()
        gate = at(random_points, ramp_ns)
        shown = (f"{gate * FEMTO:>10.4f} {gate / same:>7.3f} {gate / uniform:>8.3f}" if gate is not None
                 else f"{'none':>10}")
        text.append(f"{ramp_ns:>8.4g} {same * FEMTO:>10.4f} {uniform * FEMTO:>10.4f} {shown}")

    # the fraction of cycles in which each input pair and the output of a measured stage change
    for stage, rates in sorted(measured.rates.items()):
        text.append(f"measured stage {stage} changes in a fraction of the cycles: "
                    + ", ".join(f"{pin} {rate:.3f}" for pin, rate in rates.items()))

    # phase shares of the fan-out bench, whose sources also move the energy that the nodes store
    for ramp_ns, comparison in summary.phases.items():
        text.append(f"fan-out bench at T {ramp_ns:g} ns, energy per cycle in fJ over stage 0's phases")
        text.append(f"{'source':>12} " + " ".join(f"{name:>9}" for name in PHASES) + f" {'cycle':>9}")
        rows = list(comparison.sources.items()) + [("all", comparison.totals), ("model", comparison.model)]
        for name, shares in rows:
            text.append(f"{name:>12} " + " ".join(f"{value * FEMTO:>9.4f}" for value in shares)
                        + f" {sum(shares) * FEMTO:>9.4f}")

    # the channel loss of each kind of device in each phase of its own gate
    for ramp_ns, split in loss_splits(measured).items():
        text.append(f"channel loss |ids vds| per gate at T {ramp_ns:g} ns, fJ per cycle in each phase of the gate")
        text.append(f"{'devices':>12} " + " ".join(f"{name:>9}" for name in PHASES) + f" {'cycle':>9}")
        for kind in DEVICE_KINDS:
            shares = [split[(kind, phase)] for phase in range(4)]
            text.append(f"{kind:>12} " + " ".join(f"{value * FEMTO:>9.4f}" for value in shares)
                        + f" {sum(shares) * FEMTO:>9.4f}")
        gate = at(random_points, ramp_ns)
        text.append(f"{'all':>12} {sum(split.values()) * FEMTO:>49.4f} against {gate * FEMTO:.4f} from the sources")

    # the static energy from the static power of every word
    if measured.static:
        for ramp_ns in LEAKAGE_NS:
            text.append(f"static energy at T {ramp_ns:g} ns: {measured.leakage(ramp_ns / NANO) * FEMTO:.4f} fJ per "
                        f"cycle")
    return text


def loss_splits(measured: CellEnergy) -> dict:
    """The channel loss per gate of each kind of device and phase, by ramp in ns, where the sweep took it."""
    found = {}
    for ramp_ns in LOSS_RAMPS_NS:
        ramp = measured.ramp(ramp_ns)
        if ramp is not None and ("random", ramp) in measured.chains and all(
                run.losses for run in measured.chains[("random", ramp)]):
            found[ramp_ns] = measured.losses(ramp_ns)
    return found


def figures(measured: CellEnergy, summary: Summary) -> dict[str, float]:
    """The bench's figures by name, in the units that their names give."""
    found = {"first_ramp_ns": measured.first_ns, "chain_short": SHORT_CHAIN, "chain_long": LONG_CHAIN}
    random_points = measured.per_gate("random")
    for ramp_ns in POINT_NS:
        gate, run = at(random_points, ramp_ns), measured.kit_run(ramp_ns)
        if gate is not None and run is not None:
            found.update(point_figures(ramp_ns, gate, run.weighted(measured.pairs), run.uniform()))
            found[f"unc_{ramp_ns:g}ns_fj"] = measured.uncertainty("random", measured.ramp(ramp_ns)) * FEMTO
    for stage, rates in sorted(measured.rates.items()):
        for pin, rate in rates.items():
            found[f"rate_s{stage}_{pin.lower()}"] = rate
    found["pairs_seen"] = len(measured.pairs)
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

    # the channel loss of each kind of device and phase, and their sum beside the sources' figure
    for ramp_ns, split in loss_splits(measured).items():
        tag = f"{ramp_ns:g}ns"
        for (kind, phase), value in split.items():
            found[f"loss_{kind}_{PHASES[phase]}_{tag}_fj"] = value * FEMTO
        gate = at(random_points, ramp_ns)
        found[f"loss_sum_{tag}_fj"] = sum(split.values()) * FEMTO
        found[f"loss_gap_{tag}_pct"] = 100 * (sum(split.values()) - gate) / gate

    # the static energy, and the rise of E from 100 ns to 1 us beside the rise that it and a/T give
    if measured.static:
        short, long = (ramp_ns / NANO for ramp_ns in LEAKAGE_NS)
        found["leakage_1us_fj"] = measured.leakage(long) * FEMTO
        found["leakage_100ns_fj"] = measured.leakage(short) * FEMTO
        rise, given = static_rise(measured, curve)
        if rise is not None:
            found["rise_100ns_1us_fj"] = rise * FEMTO
            found["static_rise_100ns_1us_fj"] = given * FEMTO
    return found


def point_figures(ramp_ns: float, gate: float, kit: float, uniform: float | None = None) -> dict[str, float]:
    """The gate's and the kit gate's energy per cycle in fJ at one ramp, and their ratio, gate over kit; with
    the kit's uniform average, that and its ratio too."""
    tag = f"{ramp_ns:g}ns"
    found = {f"e_{tag}_fj": gate * FEMTO, f"kit_{tag}_fj": kit * FEMTO, f"ratio_{tag}": gate / kit}
    if uniform is not None:
        found.update({f"kit_uniform_{tag}_fj": uniform * FEMTO, f"ratio_uniform_{tag}": gate / uniform})
    return found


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
