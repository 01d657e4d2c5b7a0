"""Stand-ins for the energy section of the datasheet"""

import itertools
import math

from glideramp.library import ROOT
from glideramp.rules import load_rules
from glideramp.sim import chain, report
from glideramp.spec import load_spec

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


# the parts of a made-up gate's energy in the loss split, (kind of device, phase) to fraction
FLOOR_SHARES = {("evaluate", 3): 0.4, ("latch_n", 0): 0.3, ("latch_p", 2): 0.2, ("latch_p", 3): 0.1}


def made_up_bench(cell: str, kit: str, corner: str, vdd: float, first_ns: float, a: float, b: float, c: float,
                  capacitance: float, kit_joules: float, rest: float, recovered: float | None = None,
                  spread: float = 0.1, static_watts: float = 1e-10) -> chain.CellEnergy:
    """A bench whose gate draws exactly a/T + b + cT from its own PC, with the kit's gate at a fixed energy per
    word.

    Its first gate rests at rest and 0.9 rest at the end of the wait, and at recovered and 0.9 recovered (twice
    rest unless given) at the end of the recovery. The two halves of each window differ by spread times the
    gate's energy, the channel losses split the gate's energy as FLOOR_SHARES, and the gate draws static_watts
    in every word and level of PC.
    """
    spec = load_spec(ROOT / "cells" / f"{cell}.toml", load_rules())
    recovered = 2 * rest if recovered is None else recovered
    ramps = [ramp_ns * 1e-9 for ramp_ns in chain.sweep(first_ns)]
    bench = chain.CellEnergy(cell, corner, vdd, first_ns, ramps, kit_cell=kit, pairs=chain.seen_words(spec),
                             rates=chain.change_rates(spec), devices=6)
    for pattern in chain.PATTERNS:
        for ramp in ramps:
            gate = a / ramp + b + c * ramp
            phases = {"vpc0": (gate, 0.0, 0.0, 0.0)}
            losses = {}
            if chain.has_losses(pattern, ramp):
                losses = {(chain.SHORT_CHAIN, kind, phase): 2 * gate * FLOOR_SHARES.get((kind, phase), 0.0)
                          for kind in chain.DEVICE_KINDS for phase in range(4)}
            short = chain.ChainRun(ramp, chain.SHORT_CHAIN, pattern, 3 * gate, {"vpc1": gate},
                                   capacitance * vdd, phases, (rest, 0.9 * rest), None, (recovered, 0.9 * recovered),
                                   (3 * gate, 3 * gate), {key: 0.0 for key in losses})
            long = chain.ChainRun(ramp, chain.LONG_CHAIN, pattern, 5 * gate, {"vpc1": gate}, capacitance * vdd,
                                  {}, (None, None), None, (None, None),
                                  (5 * gate + spread * gate, 5 * gate - spread * gate), losses)
            bench.chains[(pattern, ramp)] = (short, long)
    words = chain.de_bruijn(len(spec.inputs))
    bench.kit = {ramp_ns * 1e-9: chain.KitRun(ramp_ns * 1e-9, tuple(words), (kit_joules,) * (len(words) - 1))
                 for ramp_ns in chain.KIT_RAMPS_NS}
    bench.static = {word: ((static_watts,) * len(chain.LEAKAGE_LEVELS),) * 4
                    for word in itertools.product((False, True), repeat=len(spec.inputs))}
    return bench


def made_up_summary(bench: chain.CellEnergy, r_pcn: float = 22.0) -> report.Summary:
    return report.summarise(bench, r_pcn)
