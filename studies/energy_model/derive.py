"""Energy equations derived with sympy"""

import functools
import sys

import sympy

TIME = sympy.Symbol("t", nonnegative=True)
R, C, VDD = sympy.symbols("R C V_DD", positive=True)
T_EV, T_H, T_REC, T_W = sympy.symbols("T_EV T_H T_REC T_W", positive=True)
V_EVF, V_HF, V_RECF = sympy.symbols("V_EVF V_HF V_RECF", nonnegative=True)
R_N, TAU = sympy.symbols("R_n tau", positive=True)
RATIO, DECAY = sympy.symbols("a y", positive=True)
VOLTAGE = sympy.Function("V")


@functools.cache
def response(source, start, resistance=R):
    """Capacitor voltage of RC dV/dt + V = source with V(0) = start, as in (6) of the power-clock paper."""
    equation = sympy.Eq(resistance * C * VOLTAGE(TIME).diff(TIME) + VOLTAGE(TIME), source)
    solution = sympy.dsolve(equation, VOLTAGE(TIME), ics={VOLTAGE(0): start}, hint="1st_linear", simplify=False)
    return solution.rhs


def dissipated(source, start, duration, resistance=R):
    """Integral of R i^2 over one phase."""
    power = sympy.expand((source - response(source, start, resistance)) ** 2 / resistance)
    return sympy.integrate(power, (TIME, 0, duration))


def supplied(source, start, duration, resistance=R):
    """Integral of the source voltage times its current over one phase."""
    power = sympy.expand(source * (source - response(source, start, resistance)) / resistance)
    return sympy.integrate(power, (TIME, 0, duration))


def end_voltage(source, start, duration, resistance=R):
    return response(source, start, resistance).subs(TIME, duration)


def ratios(expression, duration, resistance=R):
    """The expression in a = RC/T and y = exp(-T/RC) of one phase, factored.

    A form that cancels to 0 here is 0 for every T. y is transcendental in a, so a form left
    nonzero here is not 0 either.
    """
    rewritten = sympy.expand(sympy.expand(expression).subs(duration, resistance * C / RATIO))
    rewritten = sympy.cancel(rewritten.subs(sympy.exp(1 / RATIO), 1 / DECAY))
    if rewritten.has(sympy.exp):
        raise ValueError(f"an exponential is left after the rewrite: {rewritten}")
    return sympy.factor(rewritten)


# model the four phases of the power-clock paper

def evaluation_energy():
    return dissipated(VDD * TIME / T_EV, 0, T_EV)


def hold_energy():
    return dissipated(VDD, V_EVF, T_H)


def recovery_energy():
    return dissipated(VDD * (1 - TIME / T_REC), V_HF, T_REC)


def wait_energy():
    return dissipated(sympy.Integer(0), V_RECF, T_W)


def printed_evaluation():
    """(8)"""
    ratio, x = R * C / T_EV, sympy.exp(-T_EV / (R * C))
    return (ratio * C * VDD ** 2 - sympy.Rational(3, 2) * ratio ** 2 * C * VDD ** 2
            + ratio ** 2 * C * VDD ** 2 * x * (2 - x / 2))


def printed_hold():
    """(11)"""
    return C * VDD * (VDD - V_EVF) * (1 - sympy.exp(-2 * T_H / (R * C))) / 2


def recovery_terms():
    """The k1, k2 and k3 terms of (14), each with its factor."""
    ratio, y = R * C / T_REC, sympy.exp(-T_REC / (R * C))
    k1 = 1 - sympy.Rational(3, 2) * ratio + ratio * y * (2 - y / 2)
    k2 = 1 - y * (2 - y)
    k3 = 1 - sympy.exp(-2 * T_REC / (R * C))
    return (k1 * ratio * C * VDD ** 2, k2 * ratio * C * VDD * (VDD - V_HF), k3 * C * (VDD - V_HF) ** 2 / 2)


def printed_recovery():
    """(14)"""
    return sum(recovery_terms())


def printed_wait():
    """(17)"""
    return C * V_RECF ** 2 / 2


PHASES = (("(8) E_EV", evaluation_energy, printed_evaluation, T_EV),
          ("(11) E_H", hold_energy, printed_hold, T_H),
          ("(14) E_REC", recovery_energy, printed_recovery, T_REC),
          ("(17) E_W", wait_energy, printed_wait, T_W))


def phase_energies():
    """Derived energy of each phase and derived minus printed, both in a and y of the phase."""
    table = {}
    for label, derive, printed, duration in PHASES:
        derived = derive()
        table[label] = (ratios(derived, duration), ratios(derived - printed(), duration))
    return table


def recovery_k2_sign():
    """The factor of the k2 term that makes (14) equal the derived energy; the print has +1."""
    first, second, third = recovery_terms()
    return sympy.simplify(ratios(recovery_energy() - first - third, T_REC) / ratios(second, T_REC))


def end_voltages():
    """Derived minus printed capacitor voltage at the end of each phase, (9), (12), (15) and (16)."""
    ratio_ev, ratio_rec = R * C / T_EV, R * C / T_REC
    printed = {
        "(9) V_EVF": (VDD * TIME / T_EV, 0, T_EV,
                      VDD - ratio_ev * VDD * (1 - sympy.exp(-T_EV / (R * C)))),
        "(12) V_HF": (VDD, V_EVF, T_H, VDD - (VDD - V_EVF) * sympy.exp(-T_H / (R * C))),
        "(15) V_RECF": (VDD * (1 - TIME / T_REC), V_HF, T_REC,
                        ratio_rec * VDD * (1 - sympy.exp(-T_REC / (R * C)))
                        - (VDD - V_HF) * sympy.exp(-T_REC / (R * C))),
        "(16) V_WF": (sympy.Integer(0), V_RECF, T_W, V_RECF * sympy.exp(-T_W / (R * C))),
    }
    return {label: ratios(end_voltage(source, start, duration) - form, duration)
            for label, (source, start, duration, form) in printed.items()}


def cycle_energies(point: dict) -> dict:
    """Derived energy of each phase of one cycle that starts at 0 V, at one point in SI units.

    point holds R, C, V (VDD), T (evaluation), T_H, T_R (recovery) and T_W.
    """
    values = {R: point["R"], C: point["C"], VDD: point["V"], T_EV: point["T"], T_H: point["T_H"],
              T_REC: point["T_R"], T_W: point["T_W"]}

    # carry each phase-end voltage into the next phase
    values[V_EVF] = end_voltage(VDD * TIME / T_EV, 0, T_EV).subs(values)
    values[V_HF] = end_voltage(VDD, V_EVF, T_H).subs(values)
    values[V_RECF] = end_voltage(VDD * (1 - TIME / T_REC), V_HF, T_REC).subs(values)
    return {"evaluate": float(evaluation_energy().subs(values)), "hold": float(hold_energy().subs(values)),
            "recover": float(recovery_energy().subs(values)), "wait": float(wait_energy().subs(values))}


# model the pull-up and pull-down of the ramped-step paper

def settled_loss():
    """Energy lost in R_n to one ramp of tau that then settles.

    (R_n C/tau) [1 - (R_n C/tau)(1 - e^(-tau/R_n C))] C VDD^2, the second term of (13).
    """
    ratio = R_N * C / TAU
    return ratio * (1 - ratio * (1 - sympy.exp(-TAU / (R_N * C)))) * C * VDD ** 2


def ramp_then_settle(ramp, level, start):
    """Source and dissipated energy of a ramp of tau and then a constant level until t is infinite."""
    corner = end_voltage(ramp, start, TAU, R_N)
    source = supplied(ramp, start, TAU, R_N) + supplied(level, corner, sympy.oo, R_N)
    heat = dissipated(ramp, start, TAU, R_N) + dissipated(level, corner, sympy.oo, R_N)
    return source, heat


def pull_up():
    """The source rises from 0 to V_DD over tau and C starts empty, (7) to (9), with R_p equal to R_n."""
    return ramp_then_settle(VDD * TIME / TAU, VDD, 0)


def pull_down():
    """The source falls from V_DD to 0 over tau and C starts at V_DD, (14) to (16)."""
    return ramp_then_settle(VDD * (1 - TIME / TAU), sympy.Integer(0), VDD)


def printed_13():
    return C * VDD ** 2 / 2 + settled_loss()


def printed_18():
    """(18) as printed, whose bracket subtracts C R_n, a time, from 1."""
    return 2 * R_N * C ** 2 * VDD ** 2 / TAU * (1 - C * R_N * (1 - sympy.exp(-TAU / (C * R_N))))


def corrected_18():
    """(18) with C R_n / tau in the bracket, as in (13)."""
    return 2 * R_N * C ** 2 * VDD ** 2 / TAU * (1 - C * R_N / TAU * (1 - sympy.exp(-TAU / (C * R_N))))


def ramped_step():
    """The energies of both networks, in a = R_n C/tau and y = exp(-tau/R_n C), and their differences."""
    up_source, up_heat = pull_up()
    down_source, down_heat = pull_down()
    energies = {"pull-up source": up_source, "pull-up dissipated": up_heat,
                "pull-down source": down_source, "pull-down dissipated": down_heat,
                "corrected (18)": corrected_18()}
    differences = {
        "pull-up source - (13)": up_source - printed_13(),
        "pull-up dissipated - settled loss": up_heat - settled_loss(),
        "pull-down dissipated - settled loss": down_heat - settled_loss(),
        "pull-down source - (dissipated - C V_DD^2/2)": down_source - (down_heat - C * VDD ** 2 / 2),
        "pull-down source - corrected (18)": down_source - corrected_18(),
        "pull-up + pull-down source - corrected (18)": up_source + down_source - corrected_18(),
        "pull-up + pull-down dissipated - corrected (18)": up_heat + down_heat - corrected_18(),
    }
    return ({label: ratios(value, TAU, R_N) for label, value in energies.items()},
            {label: ratios(value, TAU, R_N) for label, value in differences.items()},
            sympy.factor(printed_18() - corrected_18()))


def main() -> int:
    try:
        print("derive: power-clock paper, energy in R of each phase from (6)")
        print("derive: a = RC/T and y = exp(-T/RC), with T the length of the phase")
        for label, (derived, difference) in phase_energies().items():
            print(f"  {label:10} derived           {derived}")
            print(f"  {'':10} derived - printed {difference}")
        print(f"  factor of the k2 term of (14) in the derived form: {recovery_k2_sign()}")

        print("derive: power-clock paper, capacitor voltage at each phase end, derived - printed")
        for label, difference in end_voltages().items():
            print(f"  {label:12} {difference}")

        print("derive: ramped-step paper, pull-up and pull-down through R_n until t is infinite")
        print("derive: a = R_n C/tau and y = exp(-tau/(R_n C))")
        print("derive: the settled loss is a (1 - a (1 - y)) C V_DD^2")
        energies, differences, printed = ramped_step()
        for label, value in energies.items():
            print(f"  {label:48} {value}")
        for label, value in differences.items():
            print(f"  {label:48} {value}")
        print(f"  {'printed (18) - corrected (18)':48} {printed}")
    except (ValueError, TypeError, NotImplementedError) as error:
        print(f"derive: sympy failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
