"""Energy of one adiabatic gate and its power-clock network

Equations of "Investigation of the Power-Clock Network Impact on Adiabatic Logic"
(Jeanniot et al., 2016), sections III and IV. Every argument and result is in SI units.
"""

import functools
import math
from dataclasses import dataclass


class ModelError(ValueError):
    pass


def guarded(function):
    """Report an overflow inside a model function as a result out of range."""
    @functools.wraps(function)
    def wrapper(*args, **keywords):
        try:
            return function(*args, **keywords)
        except (OverflowError, ZeroDivisionError) as error:
            raise ModelError(f"{function.__name__}: the result is not finite ({error}); "
                             "the arguments lie outside the model's range") from None
    return wrapper


def positive(name: str, value: float) -> float:
    number = float(value)
    if not math.isfinite(number) or number <= 0:
        raise ModelError(f"{name} must be a positive finite number, not {value!r}")
    return number


def non_negative(name: str, value: float) -> float:
    number = float(value)
    if not math.isfinite(number) or number < 0:
        raise ModelError(f"{name} must be zero or a positive finite number, not {value!r}")
    return number


def share(name: str, value: float) -> float:
    number = float(value)
    if not math.isfinite(number) or not 0 <= number <= 1:
        raise ModelError(f"{name} must lie between 0 and 1, not {value!r}")
    return number


def finite(name: str, value: float) -> float:
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite ({value!r}); the arguments lie outside the model's range")
    return value


def level(name: str, value: float, vdd: float) -> float:
    number = float(value)
    if not math.isfinite(number) or not 0 <= number <= vdd:
        raise ModelError(f"{name} must lie between 0 and VDD ({vdd!r}), not {value!r}")
    return number


def decay(duration: float, rc: float) -> float:
    return math.exp(-duration / rc)


def rise(duration: float, rc: float) -> float:
    # 1 - exp(-t/RC) without the loss of digits at short t
    return -math.expm1(-duration / rc)


@dataclass(frozen=True)
class Phases:
    """Durations of evaluate, hold, recover and wait, in s."""
    evaluate: float
    hold: float
    recover: float
    wait: float

    def __post_init__(self):
        for name in ("evaluate", "hold", "recover", "wait"):
            positive(f"T_{name}", getattr(self, name))

    @classmethod
    def equal(cls, ramp: float) -> "Phases":
        return cls(ramp, ramp, ramp, ramp)


@dataclass(frozen=True)
class Cycle:
    """Energy dissipated in R in each phase (J) and the capacitor voltage at each phase end (V)."""
    e_ev: float
    e_h: float
    e_rec: float
    e_w: float
    v_evf: float
    v_hf: float
    v_recf: float
    v_wf: float

    @property
    def e_tot(self) -> float:
        # (18)
        return self.e_ev + self.e_h + self.e_rec + self.e_w

    def phase(self, name: str) -> float:
        return {"evaluate": self.e_ev, "hold": self.e_h, "recover": self.e_rec, "wait": self.e_w}[name]


PHASES = ("evaluate", "hold", "recover", "wait")


def time_constant(r: float, c: float) -> float:
    return positive("R", r) * positive("C", c)


# evaluation: PC ramps from 0 to VDD over T_EV, the capacitor starts at 0 V

@guarded
def v_evaluate(t: float, r: float, c: float, vdd: float, t_ev: float) -> float:
    """(7): capacitor voltage at t s after the start of the evaluation."""
    rc, vdd, t_ev = time_constant(r, c), positive("VDD", vdd), positive("T_EV", t_ev)
    if not 0 <= t <= t_ev:
        raise ModelError(f"t = {t!r} lies outside the evaluation phase (0 to {t_ev!r} s)")
    return finite("V_C", vdd * t / t_ev - rc / t_ev * vdd * rise(t, rc))


@guarded
def v_evf(r: float, c: float, vdd: float, t_ev: float) -> float:
    """(9): capacitor voltage at the end of the evaluation."""
    rc, vdd, t_ev = time_constant(r, c), positive("VDD", vdd), positive("T_EV", t_ev)
    return finite("V_EVF", vdd - rc / t_ev * vdd * rise(t_ev, rc))


@guarded
def e_ev(r: float, c: float, vdd: float, t_ev: float) -> float:
    """(8): energy dissipated in R during the evaluation."""
    rc, vdd, t_ev = time_constant(r, c), positive("VDD", vdd), positive("T_EV", t_ev)
    ratio, x = rc / t_ev, decay(t_ev, rc)
    value = ratio * c * vdd ** 2 - 1.5 * ratio ** 2 * c * vdd ** 2 + ratio ** 2 * c * vdd ** 2 * x * (2 - x / 2)
    return finite("E_EV", value)


# hold: PC stays at VDD for T_H, the capacitor starts at V_EVF

@guarded
def v_hold(t: float, r: float, c: float, vdd: float, v_start: float, t_h: float) -> float:
    """(10): capacitor voltage at t s after the start of the hold."""
    rc, vdd, t_h = time_constant(r, c), positive("VDD", vdd), positive("T_H", t_h)
    v_start = level("V_EVF", v_start, vdd)
    if not 0 <= t <= t_h:
        raise ModelError(f"t = {t!r} lies outside the hold phase (0 to {t_h!r} s)")
    return finite("V_C", vdd - (vdd - v_start) * decay(t, rc))


@guarded
def v_hf(r: float, c: float, vdd: float, v_start: float, t_h: float) -> float:
    """(12): capacitor voltage at the end of the hold."""
    return v_hold(t_h, r, c, vdd, v_start, t_h)


@guarded
def e_h(r: float, c: float, vdd: float, v_start: float, t_h: float) -> float:
    """(11) as derived from (10): energy dissipated in R during the hold.

    The printed (11) has V_DD (V_DD - V_EVF) where the integral of (10) gives (V_DD - V_EVF)^2;
    e_h_printed keeps the printed form.
    """
    rc, vdd, t_h = time_constant(r, c), positive("VDD", vdd), positive("T_H", t_h)
    v_start = level("V_EVF", v_start, vdd)
    return finite("E_H", 0.5 * c * (vdd - v_start) ** 2 * rise(2 * t_h, rc))


@guarded
def e_h_printed(r: float, c: float, vdd: float, v_start: float, t_h: float) -> float:
    """(11) as printed in the paper."""
    rc, vdd, t_h = time_constant(r, c), positive("VDD", vdd), positive("T_H", t_h)
    v_start = level("V_EVF", v_start, vdd)
    return finite("E_H", 0.5 * c * vdd * (vdd - v_start) * rise(2 * t_h, rc))


# recovery: PC ramps from VDD to 0 over T_REC, the capacitor starts at V_HF

@guarded
def v_recover(t: float, r: float, c: float, vdd: float, v_start: float, t_rec: float) -> float:
    """(13): capacitor voltage at t s after the start of the recovery."""
    rc, vdd, t_rec = time_constant(r, c), positive("VDD", vdd), positive("T_REC", t_rec)
    v_start = level("V_HF", v_start, vdd)
    if not 0 <= t <= t_rec:
        raise ModelError(f"t = {t!r} lies outside the recovery phase (0 to {t_rec!r} s)")
    value = vdd * (t_rec - t) / t_rec + rc / t_rec * vdd * rise(t, rc) - (vdd - v_start) * decay(t, rc)
    return finite("V_C", value)


@guarded
def v_recf(r: float, c: float, vdd: float, v_start: float, t_rec: float) -> float:
    """(15): capacitor voltage at the end of the recovery."""
    rc, vdd, t_rec = time_constant(r, c), positive("VDD", vdd), positive("T_REC", t_rec)
    v_start = level("V_HF", v_start, vdd)
    return finite("V_RECF", rc / t_rec * vdd * rise(t_rec, rc) - (vdd - v_start) * decay(t_rec, rc))


@guarded
def recovery_factors(r: float, c: float, t_rec: float) -> tuple[float, float, float]:
    """k1, k2 and k3 of (14)."""
    rc, t_rec = time_constant(r, c), positive("T_REC", t_rec)
    ratio, y = rc / t_rec, decay(t_rec, rc)
    k1 = 1 - 1.5 * ratio + ratio * y * (2 - y / 2)
    k2 = 1 - y * (2 - y)
    k3 = rise(2 * t_rec, rc)
    return k1, k2, k3


@guarded
def e_rec(r: float, c: float, vdd: float, v_start: float, t_rec: float) -> float:
    """(14) as derived from (13): energy dissipated in R during the recovery.

    The integral of (13) gives the k2 term with a minus sign, because the current that
    V_DD - V_HF drives at the start of the recovery flows against the ramp's own current.
    e_rec_printed keeps the printed plus sign.
    """
    return _e_rec(r, c, vdd, v_start, t_rec, -1)


@guarded
def e_rec_printed(r: float, c: float, vdd: float, v_start: float, t_rec: float) -> float:
    """(14) as printed in the paper."""
    return _e_rec(r, c, vdd, v_start, t_rec, +1)


def _e_rec(r, c, vdd, v_start, t_rec, sign):
    rc, vdd, t_rec = time_constant(r, c), positive("VDD", vdd), positive("T_REC", t_rec)
    v_start = level("V_HF", v_start, vdd)
    ratio = rc / t_rec
    k1, k2, k3 = recovery_factors(r, c, t_rec)
    value = (k1 * ratio * c * vdd ** 2 + sign * k2 * ratio * c * vdd * (vdd - v_start)
             + k3 * 0.5 * c * (vdd - v_start) ** 2)
    return finite("E_REC", value)


# wait: PC stays at 0 for T_W, the capacitor starts at V_RECF

@guarded
def v_wait(t: float, r: float, c: float, v_start: float, t_w: float) -> float:
    """(16): capacitor voltage at t s after the start of the wait."""
    rc, t_w = time_constant(r, c), positive("T_W", t_w)
    if not 0 <= t <= t_w:
        raise ModelError(f"t = {t!r} lies outside the wait phase (0 to {t_w!r} s)")
    return finite("V_C", float(v_start) * decay(t, rc))


@guarded
def e_w(r: float, c: float, v_start: float, t_w: float) -> float:
    """(17) for a wait of T_W: energy dissipated in R during the wait.

    The printed (17), 1/2 C V_RECF^2, is the limit of a wait that ends fully discharged;
    a wait of T_W leaves exp(-T_W/RC) of V_RECF on the capacitor. e_w_printed keeps the printed form.
    """
    rc, t_w = time_constant(r, c), positive("T_W", t_w)
    return finite("E_W", 0.5 * c * float(v_start) ** 2 * rise(2 * t_w, rc))


@guarded
def e_w_printed(r: float, c: float, v_start: float, t_w: float) -> float:
    """(17) as printed in the paper."""
    time_constant(r, c)
    positive("T_W", t_w)
    return finite("E_W", 0.5 * c * float(v_start) ** 2)


# one cycle of the four phases

@guarded
def cycle(r: float, c: float, vdd: float, phases: Phases) -> Cycle:
    """Energy per phase and the phase-end voltages of one cycle that starts at 0 V."""
    return phase_chain(r, c, vdd, phases, e_h, e_rec, e_w)


@guarded
def cycle_printed(r: float, c: float, vdd: float, phases: Phases) -> Cycle:
    """The same cycle with (11), (14) and (17) as printed."""
    return phase_chain(r, c, vdd, phases, e_h_printed, e_rec_printed, e_w_printed)


def phase_chain(r, c, vdd, phases, hold, recover, wait) -> Cycle:
    end_ev = v_evf(r, c, vdd, phases.evaluate)
    end_h = v_hf(r, c, vdd, end_ev, phases.hold)
    end_rec = v_recf(r, c, vdd, end_h, phases.recover)
    return Cycle(e_ev=e_ev(r, c, vdd, phases.evaluate),
                 e_h=hold(r, c, vdd, end_ev, phases.hold),
                 e_rec=recover(r, c, vdd, end_h, phases.recover),
                 e_w=wait(r, c, end_rec, phases.wait),
                 v_evf=end_ev, v_hf=end_h, v_recf=end_rec,
                 v_wf=v_wait(phases.wait, r, c, end_rec, phases.wait))


@guarded
def e_tot(r_gate: float, c: float, vdd: float, phases: Phases, r_pcn: float = 0.0) -> float:
    """(18) with R = R_GATE + R_PCN (4)."""
    return cycle(total_resistance(r_gate, r_pcn), c, vdd, phases).e_tot


# the adiabatic bound and the power-clock network

def total_resistance(r_gate: float, r_pcn: float) -> float:
    """(4)"""
    return positive("R_GATE", r_gate) + non_negative("R_PCN", r_pcn)


@guarded
def e_adiabatic(r_gate: float, c: float, vdd: float, t: float) -> float:
    """(3): charge and discharge of C through R_GATE with ramps of T, for T >> R_GATE C."""
    rc, vdd, t = time_constant(r_gate, c), positive("VDD", vdd), positive("T", t)
    return finite("E", 2 * rc / t * c * vdd ** 2)


@guarded
def e_alpcn(r_gate: float, c: float, vdd: float, t: float, r_pcn: float = 0.0) -> float:
    """(5): the bound with the network, valid for T >> RC, where it lies above (18)."""
    return e_adiabatic(total_resistance(r_gate, r_pcn), c, vdd, t)


@guarded
def r_pcnt(a_pcn: float, r_gate: float) -> float:
    """Largest tolerated network resistance, R_PCNT = A_PCN R_GATE."""
    return share("A_PCN", a_pcn) * positive("R_GATE", r_gate)


@guarded
def t_min(a_pcn: float, r_pcnm: float, r_gate: float, t: float) -> float:
    """(19): shortest ramp at which a network of R_PCNM costs at most A_PCN more than (3) at T."""
    a_pcn, r_pcnm = share("A_PCN", a_pcn), non_negative("R_PCNM", r_pcnm)
    r_gate, t = positive("R_GATE", r_gate), positive("T", t)
    return finite("T_MIN", (1 + r_pcnm / r_gate) * t / (1 + a_pcn))


@guarded
def e_gate(r_gate: float, c: float, vdd: float, t: float, r_pcn: float, t_minimum: float) -> float:
    """(20): energy of one gate whose network is R_PCN, run at T' = max(T_MIN, T)."""
    r_pcn, t_minimum = non_negative("R_PCN", r_pcn), positive("T_MIN", t_minimum)
    slowest = max(t_minimum, positive("T", t))
    return finite("E_GATE", t / slowest * (1 + r_pcn / positive("R_GATE", r_gate)) * e_adiabatic(r_gate, c, vdd, t))


# the bounds of section IV on R_PCN at a given ramp

def solve(function, low: float, high: float, steps: int = 200) -> float:
    """Smallest root of a function between low and high: a scan by factors of 2, then bisection in log R."""
    points = [low]
    while points[-1] < high:
        points.append(min(2 * points[-1], high))
    values = [function(point) for point in points[:1]]
    for point in points[1:]:
        values.append(function(point))
        if values[-2] == 0:
            return points[len(values) - 2]
        if values[-2] * values[-1] < 0:
            break
    else:
        raise ModelError(f"no root between {low:g} and {high:g}")
    low, high, f_low = points[len(values) - 2], points[len(values) - 1], values[-2]
    for _ in range(steps):
        middle = math.sqrt(low * high)
        f_middle = function(middle)
        if f_middle == 0 or high / low - 1 < 1e-12:
            return middle
        if f_low * f_middle < 0:
            high = middle
        else:
            low, f_low = middle, f_middle
    return math.sqrt(low * high)


SEARCH_LOW = 1e-6
SEARCH_HIGH = 1e6


@guarded
def r_energy_rise(rise_share: float, r_gate: float, c: float, vdd: float, phases: Phases) -> float:
    """R_PCN at which (18) lies rise_share above (3), as R_5 does with 0.05."""
    positive("share", rise_share)
    target = (1 + rise_share) * e_adiabatic(r_gate, c, vdd, phases.evaluate)
    return solve(lambda r_pcn: e_tot(r_gate, c, vdd, phases, r_pcn) - target,
                 SEARCH_LOW * r_gate, SEARCH_HIGH * r_gate)


@guarded
def r_hold_level(fraction: float, r_gate: float, c: float, vdd: float, phases: Phases) -> float:
    """R_PCN at which V_HF (12) falls to fraction of VDD, as R_999 does with 0.999."""
    share("fraction", fraction)

    def shortfall(r_pcn):
        end = cycle(total_resistance(r_gate, r_pcn), c, vdd, phases)
        return fraction * vdd - end.v_hf

    return solve(shortfall, SEARCH_LOW * r_gate, SEARCH_HIGH * r_gate)


@guarded
def r_critical(activity: float, r_gate: float, c: float, vdd: float, phases: Phases) -> float:
    """R_PCN at which (18) equals a static gate's activity C VDD^2 per cycle, as R_CRIT does.

    A static gate charges and discharges C once in a cycle of activity 1, so (18), which stays
    below C VDD^2 for every R, reaches it only for an activity below 1.
    """
    share("activity", activity)
    target = activity * positive("C", c) * positive("VDD", vdd) ** 2
    return solve(lambda r_pcn: e_tot(r_gate, c, vdd, phases, r_pcn) - target,
                 SEARCH_LOW * r_gate, SEARCH_HIGH * r_gate)
