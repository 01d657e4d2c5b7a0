Design review
=============

The plan of the library went through two design reviews before the first
cell was drawn. The first review ran schematic ngspice decks with the kit's models and read the
kit's rules; its findings were fixed in the plan. The second review read the
plan and the specification only, and simulated nothing. Each row below gives
the failing case, how it was fixed, and the test, run or open row of
``signoff/pending`` that covers it. A row that names ``project:`` stands for a
part that is not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the pMOS well on a DC VDD, the slope of log E over log T of a
       buffer never reached -0.8. The floor was the residual near the pMOS
       threshold, dumped every cycle.
     - high
     - The pMOS body is tied to the gate's own PC (the n+ tie of the frame).
       E is fitted as a/T + b + cT, and the adiabatic range is fixed from
       the fit before the slope is judged.
     - the pMOS body in ``cells/pfal_buf.cdl`` and lvs of pfal_buf;
       ``project:study:four_phase_bench``
   * - 2
     - In a pipeline the input falls before the gate recovers, so the high
       output rests near the pMOS threshold and never reaches 10 %.
     - medium
     - Recovery arcs are characterised with the input held, as signoff
       simulates them. The datasheet states the pipeline residual, and the
       four-phase bench reports it as its own rows.
     - ``glideramp:arcs``; ``project:study:four_phase_bench``
   * - 3
     - At ss with alternating data a short ramp resolves the wrong way with
       narrow evaluation devices. Constant data hides it.
     - high
     - Each corner has a shortest working ramp, measured with alternating
       data, where the transition index starts. pfal_buf has 0.8 um
       evaluation devices.
     - spec row ``first_ramp_ok`` (bench ``benches/first_ramp.py``) at tt
       and ss on the extracted netlist; ``tests/test_fourphase.py``
   * - 4
     - R_PCN read from pfal_pcstrap alone can never approach the bound, and
       the strap fault could not be drawn.
     - high
     - R_PCN is solved for the worst gate of an assembled slice from its RC
       extraction, checked against squares and via counts.
     - ``project:study:energy_gate``; ``project:fault:narrowed_pc_strap``
   * - 5
     - A shift register with stage 3 on PC2 gave the same output bits, so an
       output-only bench passes the wrong-phase fault.
     - high
     - The slice bench checks every stage in its own hold window and zero in
       its predecessor's.
     - ``project:fault:wrong_pc_phase``
   * - 6
     - Cutting only the gate of MP1 from Y_N, in both views, still passed the
       logic check.
     - medium
     - The planted fault removes the Y_N wire to both gates of the Y side, in
       the layout generator only.
     - fault ``cross_coupled_cut``, caught by lvs of pfal_buf
   * - 7
     - In the first full-adder slice the sum gate had no carry on its own
       phase, and 6 to 7 of 12 sums were wrong.
     - high
     - Row 1 buffers the carry beside xor2 and maj3, and row 2 takes the
       buffered carry.
     - ``project:slice:full_adder``
   * - 8
     - The register slice sends every bit on one phase, while adder bit i
       needs its operands one phase before p + i.
     - medium
     - Every slice has a pin table of phases, and a skew slice delays bit i
       by i phases.
     - ``project:slice:skew``; ``project:study:stacking_bench``
   * - 9
     - R_GATE fitted from equation (5) at one T moved sevenfold with T.
     - medium
     - R_GATE is taken from the fitted a/T term.
     - ``project:study:four_phase_bench``
   * - 10
     - Characterisation fits the CI budget only narrowly.
     - medium
     - A 15 minute budget, parallel runs of one thread each, and the CI wall
       time in every closing note.
     - ``project:characterisation:pfal_buf``

Second review
-------------

All three cases hold for the plan. Case 1 also held for the first Liberty of
pfal_buf and was fixed there. Cases 2 and 3 concern parts that are not built
yet, so each stands in ``signoff/pending`` with the rule that the part must
follow.

The study in ``studies/review2`` simulated cases 1 and 2 on the pfal_buf
schematic and on an ideal RC. With alternating data in a pipeline, the
shortest working ramp at ss grew from 0.38 ns at 2 fF to 0.58 ns at 10 fF and
0.8 ns at 16 fF (at tt from 0.20 to 0.32 and 0.5 ns). That is about 1.5 times
for five times the load, less than pure RC scaling predicts, but enough that
the first Liberty, whose transition index started at a 0.5 ns ramp at both
corners with loads up to 16 fF, offered points at ss where the cell evaluates
wrongly. On the extracted netlist the ss limit at 16 fF is 0.82 ns. For case 2,
the ideal RC (10 kOhm, 2 fF) gave R = 9.80 kOhm from the fitted a with the
true C and 61.25 kOhm with 0.8 fF, and signoff's pex item of pfal_buf lists
2.58 fF of wiring capacitors and no device capacitance, so C from the
extracted netlist alone is too small.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The shortest working ramp is measured at one fan-out but starts the
       transition index at every load. The ramp a latch needs grows with its
       load, so the table offers short ramps at large loads where the cell
       evaluates wrongly in a pipeline, and the arcs check cannot see it
       because it holds the data.
     - high
     - Fixed. ``glideramp/liberty.py`` measures the shortest working ramp
       with alternating data at the largest load of the table (16 fF) on
       the extracted netlist and starts each corner's transition index there
       (0.4 ns at tt, 0.8 ns at ss, as 10 to 90 % slews). max_capacitance is
       that load. The datasheet must state both.
     - spec row ``first_ramp_ok`` at tt and ss; ``tests/test_fourphase.py``;
       ``project:view:pfal_buf/datasheet``
   * - 2
     - R_GATE = a / (2 C^2 VDD^2) takes C from the extracted netlist, which
       lists only the wiring. With 0.8 fF listed of 2 fF switched, R_GATE
       reads 6.25 times too high, and so does the R_PCN bound.
     - high
     - Measure the total switched output capacitance as charge over voltage
       in the same bench run, and fit a from the tested cell's own PC source
       only.
     - ``project:study:four_phase_bench``; ``project:study:energy_gate``
   * - 3
     - Strap columns chosen per slice by the energy gate differ between
       slices, so stacked slices miss their Metal2 pins and Metal4 straps.
     - medium
     - One set of strap columns for every slice, at the closest interval
       that any slice needs, stated with the bit pitch in ``doc/frame.rst``.
       The energy gate checks that interval.
     - ``project:slice:strap_columns``
