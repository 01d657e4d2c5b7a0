Energy measurement
==================

This page says how ``make energy`` measures the energy of a glideramp gate,
how the kit's static gate is set beside it, what sets the floor of the energy
at long ramps and why the slope rows of the specification stay open. Every
figure below comes from ``make energy`` on the extracted netlists
(``build/energy/CELL_CORNER.json``) unless a study is named. The datasheets in
``doc/cells/`` give every figure of both corners.

Energy of one gate
------------------

A PFAL gate draws its energy from its power clock PC and from the outputs of
the gate before it, and part of it flows back into both. The energy of one gate
is therefore taken from uniform chains of the cell, one of 2 gates and one of
4, with each gate on the next phase (PC1 to PC4 in turn) and on its own PC
source. Every source of a chain is integrated with its sign, and the energy of
one gate is (E(4) - E(2)) / 2, in which the ends of the chains cancel. The
measured gates are therefore gates 3 and 4 of the chain of 4.

The side inputs of every gate are independent random words with a fixed seed
(1). The chained input must not settle to a constant: with random side inputs
an and2 chain through A settles to 0 and an or2 chain to 1, so the measured
gates would never switch. Where the function would let it settle, each gate
takes the outputs of the gate before it crossed, Y_N on its true input and Y on
the complement. This is free in dual rail. It holds for pfal_and2, pfal_and3
and pfal_or2; the chained input of pfal_and2 is then 1 in 5/8 and 11/16 of the
cycles of its measured gates on average.

The random words repeat every 8 cycles, and the energy is integrated over
exactly one period after two cycles of warm-up. Every node then stores the
same energy at both ends of the window, so the window holds no energy that
was merely moved into storage. Each input's 8 bits are balanced: four ones in
two runs and four zeros in two runs, of random lengths and at a random shift,
so every input changes in half of the cycles, as uniformly random data does on
average. The difference between the energies of the two halves of the window
is printed as the uncertainty of each figure. Eight cycles is what the budget
of ``make energy`` allows (``doc/budget.rst``).

The window is short, and the figure still depends on the words that it holds.
Each measured gate's fraction of cycles in which each input and its output
change is printed by the bench and given in every datasheet, and the bench
refuses data in which a measured gate's output never changes.
``studies/energy_seeds`` runs four seeds with windows of 8, 32 and 128 cycles
at tt and 10 ns. The figures of seed 1 at 8 cycles lie between 24 % below
(pfal_or2) and 7 % above (pfal_and3) the mean of the four seeds at 128 cycles,
and two seeds agree within 5 % from about 16 to 126 cycles, depending on the
cell (pfal_buf needs no more than 8). The halves of the 8-cycle window differ
by more than that, so at 10 ns, where the study ran, read the uncertainty as a
generous bound. At 1 ns it is not one for pfal_mux2.

The kit's gate
--------------

Each logic cell is set beside the kit's static gate of the same function (the
majority peer is three sg13g2_nand2_1 and one sg13g2_nand3_1). The kit gate is
measured as one gate whose inputs come through sg13g2_buf_1 drivers, with one
new word per four ramps (the throughput of a PFAL stage) and one gate of the
same cell as its load, and only its own VDD is integrated. It switches only at
its input edges, which the step control follows, so its largest step is T/10
rather than the chains' T/100; for the majority peer every pair's energy stays
within 0.02 fJ of a run at T/100.

Its words follow a de Bruijn sequence of order 2, in which every ordered pair
of input words occurs exactly once, and the energy of each word is taken with
the word before it. Two figures come from that one run:

* on the same data, the mean of the per-pair energies, each weighted by how
  often the measured PFAL gates saw that pair of words;
* on uniformly random data, the plain mean over every pair, which is the exact
  average over uniformly random words.

The kit's energy hardly changes with T, so the kit runs only at the ramps of
the ratios, 1 ns and 10 ns. A static gate's energy is mostly the charge of its
output, so the count of output toggles in the data sets it. For sg13g2_buf_1
the energy per output toggle times the toggles of its words agrees with the
run's total within 2 % (``tests/test_chain.py``).

The table gives the figures at tt and T = 10 ns, in fJ per cycle.

.. list-table::
   :header-rows: 1
   :widths: 14 16 26 14 14 16

   * - Cell
     - Gate
     - Kit gate
     - Same data
     - Uniform
     - Ratio, uniform
   * - pfal_buf
     - 0.266 +- 0.0082
     - sg13g2_buf_1
     - 3.81
     - 3.81
     - 0.0696
   * - pfal_and2
     - 0.508 +- 0.52
     - sg13g2_and2_1
     - 3.87
     - 2.93
     - 0.173
   * - pfal_xor2
     - 1.19 +- 0.32
     - sg13g2_xor2_1
     - 4.71
     - 5.63
     - 0.211
   * - pfal_or2
     - 0.42 +- 0.18
     - sg13g2_or2_1
     - 4.1
     - 3.13
     - 0.134
   * - pfal_and3
     - 0.915 +- 0.18
     - sg13g2_and3_1
     - 2.43
     - 2.09
     - 0.438
   * - pfal_maj3
     - 1.36 +- 0.68
     - kit_maj3
     - 8.53
     - 9.05
     - 0.15
   * - pfal_mux2
     - 0.973 +- 0.24
     - sg13g2_mux2_1
     - 5.14
     - 7.72
     - 0.126

The fit and the slope rows
--------------------------

The random-data energies of each corner are fitted with E(T) = a/T + b + cT,
each point weighted by 1/E. The adiabatic range holds the swept ramps, from
the first working one, at which a/T exceeds b + cT. The slope of log E over
log T is taken between the measured energies at its two ends, and alternating
data (every input of the chain toggling, the side inputs held where the output
follows) is run at those two ends only. c is a coefficient of the fit and not
the leakage, because the part of b that comes from the residual falls as T
grows: at tt it fits cT = -0.032 fJ at 1 us for pfal_maj3.

The specification holds each slope between -1.2 and -0.8. Even an ideal
a/T + b, over a range that ends where a/T = b, reaches -0.8 only over 1.43
decades, and the ranges span 0 to 0.67 decades. The reason is the design of
the gate: a grows as R C^2, b as C V_res^2 and the first working ramp as R C,
so the range scales as (VDD / V_res)^2. ``studies/floor`` sizes pfal_buf:
widths of the latch and evaluation devices from 0.3 to 1.2 um give ranges of
0.55 to 0.73 decades and slopes of -0.59 to -0.64, and a gate length of 0.25 um
on the schematic gives 0.97 decades and -0.689. Every slope row is therefore
open in ``signoff/pending`` with its measurement.

What sets the floor
-------------------

The bench takes the channel loss of every device, the integral of
``|ids vds|``, in each phase of its own gate at 10 ns and 100 ns, per gate as the
difference of the two chains like the energy itself. The losses add up to the
energy from every source within 5 % for every cell and corner but pfal_buf at
ss and 100 ns, where they read 5.31 % low; ids leaves out the junction and
gate currents, whose share grows with temperature and T, and the miss is open
in ``signoff/pending``. At 100 ns a/T is small, so the split there names the
parts of b. At tt, in fJ per cycle:

.. list-table::
   :header-rows: 1
   :widths: 14 9 11 14 14 14 14 10

   * - Cell
     - b
     - All losses
     - Evaluation nMOS, wait
     - Latch nMOS, evaluate
     - Latch pMOS, recover
     - Latch pMOS, wait
     - Rest
   * - pfal_buf
     - 0.165
     - 0.145
     - 0.0271
     - 0.0354
     - 0.0398
     - 0.0179
     - 0.0247
   * - pfal_and2
     - 0.389
     - 0.348
     - 0.122
     - 0.0894
     - 0.0517
     - 0.0348
     - 0.0499
   * - pfal_xor2
     - 0.948
     - 0.878
     - 0.433
     - 0.18
     - 0.0871
     - 0.0653
     - 0.113
   * - pfal_or2
     - 0.299
     - 0.264
     - 0.0939
     - 0.0542
     - 0.0495
     - 0.0208
     - 0.0458
   * - pfal_and3
     - 0.769
     - 0.7
     - 0.304
     - 0.142
     - 0.074
     - 0.0731
     - 0.107
   * - pfal_maj3
     - 1.11
     - 1.04
     - 0.617
     - 0.135
     - 0.0881
     - 0.0564
     - 0.143
   * - pfal_mux2
     - 0.811
     - 0.754
     - 0.434
     - 0.147
     - 0.0526
     - 0.0435
     - 0.0766

In recovery only the latch pMOS returns the charge of the output that won,
and it stops near its threshold, so the output keeps a residual (0.23 to 0.28 V
at the end of recovery at 10 ns and tt). That residual is lost in three places. The
latch pMOS loses part of it at the end of the recovery and in the wait. The
evaluation nMOS lose the rest in the wait, when the next input rises while PC
is still low and connects the output to PC at 0 V. This is the largest part
of every cell but pfal_buf, which has one evaluation device in each branch.
The latch
nMOS lose their part at the start of the next evaluation, when the output
that must lose is pulled down from where it rests.

Leakage
-------

The static energy is taken apart from the fit, from the static power of the
gate summed over every source. PC and the input rails are held at three points
of each phase: the inputs lead the gate by one phase, so they are high while
PC rises, fall while PC holds, stay low while PC falls and rise while PC
waits. The mean over each phase (Simpson's rule) lasts T, and the input words
are weighted as the measured gates saw them. For a resistor from PC to VSS
this gives 5/3 V^2 T / R a cycle, as it must (``tests/test_chain.py``). Nine
points per phase instead of three change the static energy of pfal_buf and
pfal_mux2 at ss by 0.3 % or less (one run of ``simulate_leakage`` with
``LEAKAGE_LEVELS`` set to nine points, made while this page was written).

At T = 1 us the static energy is 0.14 to 0.28 fJ at tt and 0.75 to 1.1 fJ at
ss. From 100 ns to 1 us at ss the static energy and a/T give a larger rise
than the measured one, from 1.11 times as large (pfal_or2) to 1.42 times
(pfal_maj3). The part of b that comes from the residual falls as T grows,
which would explain it, but that has not been measured phase by phase. The
schematic pfal_buf is compared at that point within 25 % in
``tests/test_chain.py``.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 24 24

   * - Cell
     - Static at 1 us, tt
     - Static at 1 us, ss
     - Rise of E at ss, 100 ns to 1 us
     - Rise from static and a/T at ss
   * - pfal_buf
     - 0.143
     - 0.746
     - 0.581
     - 0.664
   * - pfal_and2
     - 0.197
     - 0.95
     - 0.712
     - 0.845
   * - pfal_xor2
     - 0.283
     - 1.11
     - 0.78
     - 0.972
   * - pfal_or2
     - 0.198
     - 0.973
     - 0.778
     - 0.866
   * - pfal_and3
     - 0.218
     - 0.902
     - 0.615
     - 0.798
   * - pfal_maj3
     - 0.249
     - 0.944
     - 0.58
     - 0.823
   * - pfal_mux2
     - 0.182
     - 0.772
     - 0.483
     - 0.678
