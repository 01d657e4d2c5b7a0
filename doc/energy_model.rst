Energy model
============

``glideramp.model.energy`` gives the energy that one adiabatic gate
dissipates in a cycle of its power clock, from "Investigation of the
Power-Clock Network Impact on Adiabatic Logic" (Jeanniot et al., SPI 2016),
sections III and IV. The gate is a resistance R_GATE in series with the
network resistance R_PCN, charging a capacitance C from a trapezoidal PC that
ramps to VDD in T_EV, holds for T_H, ramps back in T_REC and waits at 0 V for
T_W. Every argument and result is in SI units (ohm, F, V, s and J), and each
function carries the paper's equation number.

Functions
---------

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - Function
     - Equation
     - Returns
   * - ``v_evaluate``, ``v_hold``, ``v_recover``, ``v_wait``
     - (7), (10), (13), (16)
     - the capacitor voltage (V) at t s after the start of the phase
   * - ``v_evf``, ``v_hf``, ``v_recf``
     - (9), (12), (15)
     - the capacitor voltage (V) at the end of the evaluation, hold and
       recovery
   * - ``e_ev``, ``e_h``, ``e_rec``, ``e_w``
     - (8), (11), (14), (17)
     - the energy (J) dissipated in R during one phase
   * - ``recovery_factors``
     - (14)
     - k1, k2 and k3
   * - ``cycle``
     - (18)
     - a ``Cycle`` with the four phase energies, ``e_tot`` and the phase-end
       voltages of one cycle that starts at 0 V
   * - ``e_tot``
     - (4), (18)
     - E_TOT (J) for R = R_GATE + R_PCN
   * - ``e_adiabatic``
     - (3)
     - 2 (R_GATE C / T) C VDD^2 (J)
   * - ``e_alpcn``
     - (5)
     - 2 (R C / T) C VDD^2 (J) with R = R_GATE + R_PCN
   * - ``r_pcnt``
     - section IV
     - R_PCNT = A_PCN R_GATE (ohm)
   * - ``t_min``
     - (19)
     - T_MIN (s) for a largest network resistance R_PCNM
   * - ``e_gate``
     - (20)
     - E_GATE (J) of a gate whose network is R_PCN, run at max(T_MIN, T)
   * - ``r_energy_rise``, ``r_hold_level``, ``r_critical``
     - section IV
     - R_5, R_999 and R_CRIT (ohm) at given phases, as the smallest R_PCN
       at which E_TOT is 5 % above (3), V_HF falls to 0.999 VDD, or E_TOT
       reaches a static gate's activity times C VDD^2

``Phases(evaluate, hold, recover, wait)`` holds the four durations, and
``Phases.equal(T)`` sets all four to T, as section IV does. A resistance,
capacitance, VDD or duration that is zero, negative or not finite raises
``ModelError``, and so does an A_PCN outside 0 to 1, a start voltage outside
0 to VDD and a result that is not finite.

Equations that differ from the paper
------------------------------------

Three equations of the paper as printed do not equal the integral of R i^2
over their own voltage equations, and ngspice agrees with the integrals. The
module uses the integrals, and keeps each printed form as ``e_h_printed``,
``e_rec_printed``, ``e_w_printed`` and ``cycle_printed``.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Equation
     - As printed
     - As used
   * - (11)
     - 1/2 C VDD (VDD - V_EVF) (1 - e^(-2 T_H/RC))
     - 1/2 C (VDD - V_EVF)^2 (1 - e^(-2 T_H/RC))
   * - (14)
     - k2 term added
     - k2 term subtracted, because the current that VDD - V_HF drives at the
       start of the recovery flows against the ramp's own current
   * - (17)
     - 1/2 C V_RECF^2, the limit of an endless wait
     - 1/2 C V_RECF^2 (1 - e^(-2 T_W/RC)) for a wait of T_W

Note that E_EV alone does not tend to 1/2 C VDD^2 for T << RC. A ramp much
shorter than RC leaves C almost empty at the end of the evaluation, so E_EV
tends to (T / 3RC) C VDD^2, and the rest of the step's 1/2 C VDD^2 is
dissipated in the hold.

The bound (5)
-------------

E_ALPCN is the energy of (3) with R_GATE + R_PCN in place of R_GATE. It lies
above E_TOT because the terms of (8) and (14) in (RC/T)^2 are negative.
``tests/test_energy_model.py`` checks this at every ramp of the bench's sweep
(RC to 10^4 RC) and for every R_PCN up to R_CRIT at T = 100 R_GATE C, and
finds E_TOT within 0.1 % of E_ALPCN at 10^4 RC. Below about 10 RC the bound
is no longer a useful estimate: at T = RC it gives 2 C VDD^2, while a cycle
dissipates less than C VDD^2 at any R. Use ``cycle`` there.

Model against ngspice
---------------------

``benches/energy_model.py`` runs one cycle of an ideal RC in ngspice at the
paper's validation values (R_GATE 10 kOhm, R_PCN 1 kOhm, C 1 fF, VDD 1 V, so
RC = 11 ps) for 17 ramps from RC to 10^4 RC, four to a decade, with every
phase T long. For each phase it integrates (v(pc) - v(out))^2 / R and sets
the model beside it. The step is at most RC/20 and T/200, and the relative
tolerance is 1e-7. Twice the steps and a hundredth of the tolerance move no
phase by more than 0.05 % at 10^4 RC, where E_EV is 10^-4 C VDD^2
(``tests/test_energy_model.py``).

The table gives the worst error of each phase over the sweep, from
``SIGNOFF_DIR=build/energy_model python3 benches/energy_model.py``.

=========  ===========  ============  ==================
Phase      Worst error  At T/RC       Printed form
=========  ===========  ============  ==================
evaluate   0.0018 %     5.62          the same equation
hold       0.018 %      1778          1.0e6 %
recover    0.0035 %     10            189 %
wait       0.032 %      10            15.7 %
=========  ===========  ============  ==================

E_TOT is within 0.003 % at every ramp. A fit of E = a/T + b to ngspice's
E_TOT from 100 RC on reads R back as a / (2 C^2 VDD^2) = 10.94 kOhm against
11 kOhm, and the slope of log E over log T there is -0.9986.

The bench also prints a second measure, the energy that the source moves in
a phase less the change of 1/2 C V^2. It agrees with the first within 0.12 %
in the evaluation, recovery and wait. In the hold it loses its digits past
about 5 RC, where the hold dissipates less than 10^-3 of the energy that the
source moves, and at 10^4 RC it comes out negative.

The spec rows of this bench stand in ``signoff/pending`` with a ``tool:``
reason, because signoff runs a bench only on a cell. The unit test
``test_bench_holds_every_phase_to_its_row`` holds each phase to 1 % instead.
The study in ``studies/energy_model`` checks the paper's figures of
section IV and equation (18) of "The Ramped-step Voltage in Adiabatic Logic
Circuits: Analysis of Parameters to Further Reduce Power Dissipation".
