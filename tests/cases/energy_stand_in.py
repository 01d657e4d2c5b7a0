"""Stand-ins for the energy section of the datasheet"""

import math

from glideramp.sim import chain, report

from cases.stand_in import stand_in

KIT_BUFFER = """.subckt sg13g2_buf_1 X A VDD VSS
BX X VSS V = V(VDD) * (V(A) > V(VDD) / 2 ? 1 : 0)
RLEAK VDD VSS {resistance}
.ends
"""


def pfal_stand_in(resistance: float, series: float, capacitance: float) -> str:
    # a series RC on PC adds the loss of a ramped charge, which gives the a/T term
    return stand_in(resistance=f"{resistance:g}").replace(
        ".ends", f"RSERIES PC PCS {series:g}\nCSERIES PCS VSS {capacitance:g}\n.ends")


def kit_stand_in(resistance: float) -> str:
    return KIT_BUFFER.format(resistance=f"{resistance:g}")


def pfal_energy(vdd: float, ramp: float, resistance: float, series: float, capacitance: float) -> float:
    """Energy per cycle in J that one stand-in gate draws from its PC, the shunt's and the two ramps' loss."""
    tau = series * capacitance
    ramped = capacitance * vdd ** 2 * (tau / ramp) * (1 - (tau / ramp) * -math.expm1(-ramp / tau))
    return 5 / 3 * vdd ** 2 * ramp / resistance + 2 * ramped


def kit_energy(vdd: float, ramp: float, resistance: float) -> float:
    # the leak draws V^2 4T/R a word, and the behavioural output costs nothing
    return vdd ** 2 * 4 * ramp / resistance


def made_up_bench(cell: str, kit: str, corner: str, vdd: float, first_ns: float, a: float, b: float, c: float,
                  capacitance: float, kit_joules: float, rest: float, recovered: float | None = None,
                  inputs: int = 1) -> chain.CellEnergy:
    """A bench whose gate draws exactly a/T + b + cT from its own PC, with the kit's gate at a fixed energy.

    Its first gate rests at rest and 0.9 rest at the end of the wait, and at recovered and 0.9 recovered (twice
    rest unless given) at the end of the recovery.
    """
    recovered = 2 * rest if recovered is None else recovered
    ramps = [ramp_ns * 1e-9 for ramp_ns in chain.sweep(first_ns)]
    bench = chain.CellEnergy(cell, corner, vdd, first_ns, ramps, kit_cell=kit)
    for pattern in chain.PATTERNS:
        for ramp in ramps:
            gate = a / ramp + b + c * ramp
            phases = {"vpc0": (gate, 0.0, 0.0, 0.0)}
            short = chain.ChainRun(ramp, chain.SHORT_CHAIN, pattern, 3 * gate, {"vpc1": gate},
                                   capacitance * vdd, phases, (rest, 0.9 * rest), None, (recovered, 0.9 * recovered))
            long = chain.ChainRun(ramp, chain.LONG_CHAIN, pattern, 5 * gate, {"vpc1": gate}, capacitance * vdd,
                                  {}, (None, None), None, (None, None))
            bench.chains[(pattern, ramp)] = (short, long)
    bench.kit = {ramp: kit_joules for ramp in ramps}
    bench.kit_words = {ramp: [(bool(word % 2),) * inputs for word in range(chain.WINDOW_CYCLES + 1)]
                       for ramp in ramps}
    return bench


def made_up_summary(bench: chain.CellEnergy, r_pcn: float = 22.0) -> report.Summary:
    return report.summarise(bench, r_pcn)
