Design review
=============

The plan of the library went through two design reviews before the first
cell was drawn. The first review ran schematic ngspice decks with the kit's
models and read the kit's rules, and its findings were fixed in the plan. The
second review read the plan and the specification only, and simulated nothing.
Each row below gives the failing case, how it was fixed, and the test, run or
open row of ``signoff/pending`` that covers it. A row that names ``project:``
stands for a part that is not built yet.

Those decks are not part of this project, and no committed command reproduces
the first review. Its rows therefore describe each case without figures.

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
       buffer stayed well short of the adiabatic slope. The floor was the
       residual near the pMOS threshold, dumped every cycle.
     - high
     - The pMOS body is tied to the gate's own PC (the n+ tie of the frame).
       E is fitted as a/T + b + cT, and the adiabatic range is fixed from
       the fit before the slope is judged.
     - the pMOS body in ``cells/pfal_buf.cdl`` and lvs of pfal_buf; the
       slope of an ideal RC, -0.9986 from 100 RC to 10^4 RC in
       ``benches/energy_model.py`` (``doc/energy_model.rst``), against which
       a cell's slope is set; ``project:study:four_phase_bench`` for the
       cells
   * - 2
     - In a pipeline the input falls before the gate recovers, so the high
       output rests near the pMOS threshold and never discharges to the low
       bound.
     - medium
     - Recovery arcs are characterised with the input held, as signoff
       simulates them. The datasheet must state the pipeline residual, and
       the four-phase bench reports it as its own rows.
     - signoff's arcs item; the pipeline residual in ``doc/cells/*.rst``
       (``make datasheets``); ``project:study:four_phase_bench``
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
       phase, and part of the sums came out wrong.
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
     - R_GATE fitted from equation (5) at one T moved strongly with T.
     - medium
     - R_GATE is taken from the fitted a/T term.
     - ``tests/test_energy_model.py::test_fit_reads_r_back`` (a = 2.2e-26 J s
       for 11 kOhm and 1 fF, from the hand calculation 2 R C^2 VDD^2) and
       the bench's ``r_fit_ohm`` (10.94 kOhm read back from ngspice on the
       ideal RC of 11 kOhm); ``project:study:four_phase_bench`` for the
       cells
   * - 10
     - Characterisation fits the CI budget only narrowly.
     - medium
     - A 15 minute budget, parallel runs of one thread each, and the CI wall
       time in every closing note.
     - the time of each cell and corner that ``make liberty`` prints, and
       the CI wall time in each closing note

Second review
-------------

All three cases hold for the plan. Case 1 also held for the first Liberty of
pfal_buf and was fixed there. Cases 2 and 3 concern parts that are not built
yet, so each stands in ``signoff/pending`` with the rule that the part must
follow.

The study in ``studies/review2`` simulates cases 1 and 2 on the pfal_buf
schematic and on an ideal RC. With alternating data in a pipeline, the finer
ramp lists of its README give a shortest working ramp at ss of 0.38 ns at
2 fF, 0.58 ns at 10 fF and 0.76 ns at 16 fF (at tt 0.20, 0.32 and 0.42 ns).
From 2 fF to 10 fF that is about 1.5 times for five times the load, less than
pure RC scaling predicts, but enough that the first Liberty (commit 37e1824),
whose transition index started at a 0.5 ns ramp at both corners with loads up
to 16 fF, offered points at ss where the cell evaluates wrongly. On the
extracted netlist, which ``make extract`` writes, the command below gives a
limit of 0.82 ns at 16 fF at ss, and 0.44 ns with ``--corner tt``.

.. code-block:: sh

   python3 studies/review2/ramp_vs_load.py --corner ss --loads 16 \
       --netlist build/extracted/pfal_buf.spice --ramps $(seq 0.10 0.02 1.20)

For case 2, ``python3 studies/review2/rc_gate.py`` reads R back from an ideal
RC (10 kOhm, 2 fF) as 9.80 kOhm with the true C and 61.25 kOhm with 0.8 fF.
The pex item of pfal_buf in ``signoff run signoff/glideramp.toml`` lists
2.639 fF of wiring capacitance for the 5.88 um frame (figure
``pfal_buf.wiring_fF``) and no capacitor for the devices, so C from the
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
     - Fixed. ``glideramp/views/liberty.py`` measures the shortest working ramp
       of every cell with alternating data at the largest load of the table
       (16 fF) on the extracted netlist and starts each corner's transition
       index at the slowest cell's (0.48 ns at tt and 0.96 ns at ss as 10 to
       90 % slews in the committed ``lib/`` files, written by ``make
       liberty``). max_capacitance is that load. Each datasheet states both.
     - spec rows ``first_ramp_ok``, ``first_ramp_and2_ok`` and
       ``first_ramp_xor2_ok`` at tt and ss; ``tests/test_first_ramp.py``;
       ``tests/test_characterise.py``; ``doc/cells/*.rst``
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

Review of the frame, placer and block plan
------------------------------------------

The third review read the plan's sections on taps, the layout generator,
characterisation and the OpenROAD block, and probed the first pfal_buf with
the kit's KLayout LVS and DRC decks and with OpenROAD. Rows 11 to 15 were
fixed with the network placer and the 5.88 um frame, and rows 16 and 17 in the
routed block ``blocks/every_cell``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Three abutted cells whose p+ tie strips run to the side edges merge
       into one ptap1, and the kit's LVS fails in flat and deep mode.
     - high
     - Every tie, its implant and its marker stay at least 0.105 um inside
       all four cell edges.
     - ``tests/test_kit_lvs.py`` (the array keeps six ptap1 of the single
       cell's area); ``tests/test_layout.py`` (ties and markers inside);
       signoff's abutment item
   * - 12
     - A flipped row sharing the VSS rail: rail-centred tie strips coincide,
       and the kit's LVS extracts one ptap1 in the parent and none in either
       cell.
     - high
     - The p+ tie is an island beside the latch nMOS, fed from the rail by a
       Metal1 stub. A strip above the rail would cost 0.535 um of height
       (``studies/frame/height.py``).
     - the array of ``tests/test_kit_lvs.py``, whose second row is flipped
       under the shared rail
   * - 13
     - ``.GLOBAL sub!`` in a single cell's CDL fails the kit's strict port
       compare.
     - high
     - ``sub!`` and ``well`` are internal nets of each cell.
     - ``tests/test_kit_lvs.py`` (every cell); ``tests/test_netlist.py``
       (no ``.GLOBAL`` line)
   * - 14
     - In deep mode, two abutted cells with an internal ``sub!`` fail,
       because the layout's cell gets the shared substrate as an extra pin.
     - medium
     - The schematic of an array gives the cell ``sub!`` as a pin, since the
       p substrate is one region under every cell. No switch of the deck is
       used. A flat schematic also matched, but the deck then joins the six
       parallel ptap1 into one, so the taps can no longer be counted.
     - ``tests/test_kit_lvs.py`` (six cells in deep mode, six taps of each
       kind); ``tests/test_block.py`` (the routed block in deep mode)
   * - 15
     - pfal_xor2 does not fit 5.04 um, and neither do pfal_mux2 and
       pfal_maj3.
     - high
     - The frame is 5.88 um high, set by the dense cells with 1.2 um
       evaluation devices and the island tie. Both networks share one strip
       whose chain order needs the fewest rows.
     - ``python3 studies/frame/height.py`` and its table in
       ``doc/frame.rst``; ``tests/test_layout.py``; ``project:cell:pfal_xor2``
   * - 16
     - pdngen needs a power net and puts a followpin on the shared top edge
       of every row.
     - high
     - The block script draws its own VSS followpins and Metal4 straps.
     - ``blocks/every_cell/route.tcl``; signoff's routed item;
       ``tests/test_block.py``
   * - 17
     - Cell pins sit half a pitch off the tech LEF's Metal2 tracks.
     - low
     - Metal2 and Metal4 tracks at an offset of 0.24 um in the block script.
     - ``blocks/every_cell/route.tcl`` (routed with no violation);
       ``tests/test_block.py``

Review of the network placer and the 5.88 um frame
--------------------------------------------------

The placer, the shared evaluation strip, the island tie, the 5.88 um frame and
the array schematic form changed the plan, so they were given, with the
requirements, to one fresh reviewer. It ran the kit's KLayout LVS and DRC decks
on every network of the cell table at 1.2 um, alone, in arrays in deep mode and
in 42-cell rows of mixed and flipped cells, and placed and routed 21 cells in
OpenROAD with Metal2 and Metal4 tracks at an offset of 0.24 um. All of these
matched or were clean, with every pin reached and every tap seen. It found two
faults.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - No LEF has ANTENNAGATEAREA or ANTENNADIFFAREA. A pfal_buf routed in
       OpenROAD to pins 400 um away passed ``check_antennas`` with the
       committed LEF and failed it on two nets once the gate area of its
       inputs (0.104 um2) was added.
     - medium
     - The LEF writer gives each pin the gate area and the diffusion area
       on its net, traced through the drawn layers.
     - ``tests/test_lef.py`` (a hand count on pfal_buf, and every signal
       pin of every committed LEF)
   * - 19
     - A blank line in a CDL became a lone ``X`` in the ngspice netlist, and
       ngspice stopped with an unknown subcircuit.
     - low
     - ``glideramp.sim.fourphase.subcircuit`` keeps blank lines blank.
     - ``tests/test_fourphase.py`` (blank lines stay blank)

Review of the views and the energy bench plan
---------------------------------------------

The first four cells were read by OpenSTA, Yosys and Icarus Verilog as a
library user would, a separate bench measured the energy of the extracted
cells with random data, and one fresh reviewer worked concrete cases through
the changed sections of the plan. Rows 20, 25, 26 and 28 concern the energy
bench and its budget, and rows 21 to 24 and 27 the views.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The datasheet's energy per cycle integrated PC alone. The input
       rails of a gate take back more than half of what its PC draws, so
       the PC figure is not the gate's loss.
     - high
     - Energy is counted over every source with its sign, and the energy of
       one gate comes from uniform chains (row 25). The PC-only figure is
       gone from the datasheets.
     - ``tests/test_chain.py`` (each phase of a trapezoid into a stand-in's
       R and C against the hand calculation, and a recovered energy that
       keeps its sign); the energy section of ``doc/cells/*.rst``
   * - 21
     - The recovery of Y was a clear arc, which OpenSTA disables by default,
       so hold on every true-rail input was checked against the next cycle.
     - high
     - Y is ``IQ & PC`` and falls through a combinational positive-unate
       arc from PC, like Y_N. signoff's logic, liberty and arcs items pass
       with it.
     - ``blocks/every_cell/sta.tcl`` in ``make test``, whose report
       ``blocks/every_cell/sta.rpt`` is rebuilt; ``tests/test_sta.py``
       (the hold of stage0_a to stage1_carry, 3.441 ns at tt and
       T = 2.5 ns, against a hand calculation of 3.438 ns, and the fault
       ``tests/faults/y_clear_arc.patch``, under which it reads 8.585 ns)
   * - 22
     - The block connects VSS on every instance, and the models had no VSS
       port, so Yosys and Icarus failed on the block.
     - medium
     - Every model has VSS as an inout port inside ``ifdef USE_POWER_PINS``.
     - ``blocks/every_cell/yosys_check.sh`` and
       ``blocks/every_cell/icarus.sh`` in ``make test``;
       ``tests/test_views_sim.py``
   * - 23
     - pfal_pcstrap had no Liberty cell, so OpenSTA and OpenROAD black-boxed
       it.
     - low
     - Both Liberty files carry pfal_pcstrap with its area, PC1 to PC4, VSS,
       ``dont_use`` and ``dont_touch``.
     - ``tests/test_liberty.py`` (the strap cell of both files); the Yosys
       check, which asserts that no module is a black box; ``sta.tcl``,
       which stops on an unlinked cell
   * - 24
     - A model that gives X whenever PC is high and a pair is not
       complementary made every stage of a chain X, because the inputs fall
       to 0 and 0 during the gate's own hold.
     - high
     - The pairs are judged when PC rises, and the cycle's outputs are X
       until PC falls if one is not complementary.
     - the Icarus testbench of the block (512 checks on 64 random words);
       ``tests/cases/views_bad_pair_tb.v`` on pfal_and2, and the fault
       ``tests/faults/model_ignores_complement.patch``, which it catches
       (``tests/test_views_sim.py``)
   * - 25
     - With a fan-out cell on each output, the sum of every source counts
       two gates, and the gate's own PC and rails can return net energy.
     - high
     - The energy of a gate is (E(N2) - E(N1)) / (N2 - N1) over chains of 2
       and 4 gates, each on its own PC. The kit's gates are measured as one
       gate with buffered inputs and one load gate on their own VDD.
     - ``benches/energy.py`` at tt and ss in signoff, which prints both
       chain lengths and each E(N); ``tests/test_chain.py`` (a stand-in
       whose energy is known per stage and at each end, and a kit stand-in
       whose VDD draws a known energy)
   * - 26
     - An ideal a/T + b meets a slope of -0.8 only over 1.45 decades, and
       the floor of pfal_buf cuts the range short. Solved exactly, the span
       is 1.425 decades (``tests/test_datasheet.py``).
     - medium
     - The range is fixed by the fit before the slope is judged, and a miss
       stays open with its slope and range in decades. The proposed range
       where a/T is at least 4 (b + cT) was not taken, because the row could
       no longer fail.
     - the slope rows ``energy_slope_*``, open in ``signoff/pending`` with
       their measured slopes (pfal_buf -0.608 over 0.63 decades at tt);
       ``tests/test_chain.py`` (an empty range, a range of one point and a
       slope just past each limit)
   * - 27
     - OpenSTA reads the rising arc with the clock transition and the
       combinational fall with the input transition of the PC port, so
       with one of them set the other arc is read at 0 ns.
     - medium
     - ``sta.tcl`` sets the clock transition and the input transition of
       every PC port to the slew of the ramp.
     - ``tests/test_sta.py`` (the PC to Y rise and fall of stage0_a in the
       report against the Liberty tables at the ramp and the stage's load)
   * - 28
     - A four-phase run at reltol 1e-5 takes seconds, so a full sweep of
       every cell could take CI past its budget.
     - medium
     - Three ramps a decade to 10 ns, then 100 ns and 1 us, runs side by
       side on one thread each.
     - ``signoff run signoff/glideramp.toml --only spec`` took 108 s on
       8 cores (13 minutes of processor time) with the three cells at both
       corners; ``studies/energy_bench`` for the step that the sweep can
       afford; the CI wall time in each closing note
   * - 29
     - Characterisation per corner took 40 s, 97 s and 175 s for the three
       logic cells on 2 cores, so the nine logic cells would take CI past
       60 minutes.
     - medium
     - One search gives setup and hold together, because a setup trial at
       v runs the same deck as a hold trial at -v. Each run holds two
       copies of the cell with their own data edges, on the same grid of
       2 ramps / 1024. The first transition's search starts at both ends
       of the bracket. The next one starts 16 steps beyond the boundaries
       of the one before, and each later one 6 steps beyond the trend of
       the two before, and falls back to the whole bracket where that
       narrower one does not hold. One ngspice session serves a search
       over all transitions and changes only its sources between runs,
       and so does each vector's delay deck, which holds one copy per
       load. The table points, side states and criterion are those of
       before.
     - ``tests/test_constraint.py`` (the search against the old bisection
       on ``build/extracted/pfal_buf.spice`` at tt and ss, equal in all
       eight values, a hinted search against the whole one, and the
       session against a batch process per run, equal in every
       measurement); the time of ``make liberty`` that ``.ci/run`` prints

Review of the measurement and energy floor plan
-----------------------------------------------

Measurements made apart from the project compared its energy figures on the
same extracted netlists, and a schematic study split the floor of a pfal_buf
chain by device and phase. Rows 32 and 36 concern how each figure is
measured once and where the residual is read, and rows 31, 34, 35 and 37 the
statistics of the energy bench, the kit gate, the leakage and the slope rows.
The other rows of that review belong to the floating-output bench, the block
flow and the energy gate, and come with those parts. The figures in the rows
come from ``make energy`` (``build/energy/CELL_CORNER.json``) unless a study is
named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - Two seeds agreeing within 5 % at 10 ns needs a spread of 1.8 % or
       less, and an 8-cycle window gave 34 % for pfal_and2. Chains through
       the complement rails give the measured and2 gates A = 1 in 5/8 and
       11/16 of the cycles, while a de Bruijn kit gate sees 1/2.
     - high
     - Seed agreement is a study, not a CI row. The window is one period of
       8 cycles of balanced random words, sized from the budget, and the
       difference of its two halves is printed as the uncertainty. The kit
       gate's energy for each ordered pair of words, from one de Bruijn run,
       is weighted by the pairs that the measured gates saw, and the uniform
       average is printed too. The kit runs only at 1 ns and 10 ns, and
       alternating data only at the two ends of the range.
     - ``studies/energy_seeds`` (seed 1 at 8 cycles within -24 % to +7 % of
       the mean of four seeds at 128 cycles, at tt and 10 ns);
       ``tests/test_chain.py`` (every ordered pair once for 1 to 3 inputs, a
       stand-in kit with known energy per pair, a weighted figure against
       the pair counts of a stream written out in the test, and the change
       rates and pairs of a crossed and2 against values written out in the
       test)
   * - 32
     - With a datasheet that only writes, its energy figures would come
       from signoff's energy bench alone, which runs after ``make`` has
       written the datasheets. A fault run of the R_PCN row alone would
       then find no R_GATE and crash instead of failing the row.
     - high
     - ``make energy`` runs the sweep once, after ``make liberty``, and
       writes ``build/energy/CELL_CORNER.json`` with the hash of the
       netlist's subcircuit, every run, its words and its energies. The
       datasheet writer reads it and the characteriser's
       ``build/lib/measured_CORNER.json``, and runs no simulation. signoff's
       energy bench runs only the judged points again and prints the
       recorded value beside each. A record made from another netlist is
       never used, and the bench then sweeps for itself.
     - ``tests/test_datasheet.py`` (a missing, garbled or foreign record
       fails with its path), ``tests/test_sweep.py`` (the record gives back
       the sweep, and the bench on stand-ins in both modes); the strap
       fault of the energy gate is still to come
       (``project:fault:narrowed_pc_strap``)
   * - 34
     - The printed leakage floor c T can be negative: pfal_xor2 at tt
       fitted -0.077 fJ at 1 us while its energy rose by 0.020 fJ from
       100 ns to 1 us, because the residual part of b falls with T.
     - medium
     - c is named only as a coefficient of the fit. The static energy is
       taken from the static power summed over every source, at three
       points of each phase with the inputs one phase ahead, and printed at
       1 us (0.14 to 0.28 fJ at tt, 0.75 to 1.1 fJ at ss). At ss it and a/T
       give 1.11 to 1.42 times the measured rise of E from 100 ns to 1 us.
     - ``tests/test_chain.py`` (a resistor on PC gives 5/3 V^2 T/R; the
       schematic pfal_buf at ss within 25 % of the rise of E); the static
       table of every datasheet
   * - 35
     - The kit peers were averaged over 8 words of seed 1 whose third input
       was 1 in every word: sg13g2_and3_1 read 4.99 fJ per cycle against
       2.06 fJ exact (extracted, tt, 1 ns), sg13g2_and2_1 4.44 against 2.92,
       sg13g2_buf_1 2.86 against 3.81.
     - high
     - The kit runs on a de Bruijn sequence of its words (row 31). Its
       uniform averages at tt and 1 ns are now 2.06 fJ for sg13g2_and3_1,
       2.91 fJ for sg13g2_and2_1 and 3.81 fJ for sg13g2_buf_1.
     - ``tests/test_chain.py``: sg13g2_buf_1's energy per output toggle
       times its toggles within 2 % of its de Bruijn total
   * - 36
     - The datasheets set b beside 1/2 C V_res^2 with V_res read at the end
       of the wait (0.0507 V for pfal_buf at tt), after most of the
       residual has been dissipated, and concluded that the floor is not
       the residual.
     - medium
     - The chain bench and the characteriser's pipeline read both outputs
       at the end of the recovery and at the end of the wait. The
       datasheets and the reasons of the slope rows in
       ``signoff/pending`` give both (pfal_buf at tt, 10 ns: 0.232 V and
       0.178 fJ at the end of recovery, 0.0507 V and 0.0085 fJ at the end
       of the wait, ``make energy``). The channel loss of each kind of
       device in each phase now splits b in every datasheet
       (``doc/energy.rst``, "What sets the floor").
     - ``tests/test_characterise.py`` (both levels of a pipeline against a
       first-order lag in closed form), ``tests/test_sweep.py`` (both residual
       figures against a hand calculation), ``tests/test_datasheet.py``
       (the floor table's columns)
   * - 37
     - The slope rows: a grows as R C^2, b as C V_res^2 and the first
       working ramp as R C, so the range scales as (VDD / V_res)^2. Widths
       from 0.2 to 1.2 um gave 0.7 to 0.9 decades on the schematic
       pfal_buf, and -0.8 needs 1.43.
     - medium
     - No change to the rows. They stay in ``signoff/pending`` with their
       measurements, now for all seven cells with random and alternating
       data.
     - ``studies/floor`` (widths from 0.3 to 1.2 um give 0.55 to 0.73
       decades on the schematic and extracted pfal_buf, L = 0.25 um on the
       schematic 0.97 decades) and the pending rows

Review of the energy bench as built
-----------------------------------

The energy bench of step 10 changed how the data is made (one period of
balanced random words), how the kit gate is run (a de Bruijn sequence, at a
larger step) and added the static energy and the loss split. A reviewer given
only the requirement and the plan read the design, ran no simulation and
checked the logic of the chains, the counts of 8-bit streams, the slope
formula and Simpson's rule in small Python checks. The first row was found
against the first version of the data, whose bits were independent in every
cycle.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With independent random bits, 8 cycles and seed 1, side input B of
       gate 3 was 1 in all 8 cycles for pfal_and2, pfal_or2 and pfal_xor2,
       so pfal_or2's gate 3 never switched and its gate 4 saw a constant
       chained input. 45 % of the 256 periodic 8-bit streams change in 2 or
       fewer, or 6 or more, of their cycles.
     - high
     - Each input's bits in the window are balanced: as many ones as zeros,
       changing in half of the cycles, at random run lengths and shift. The
       bench refuses data in which a measured gate's output never changes.
     - ``tests/test_chain.py`` (balanced and periodic words at 8 and 32
       cycles; an or2 gate held at 1 is refused); the change rates in every
       datasheet
   * - 2
     - The slope between the ends of a range that ends where a/T just
       exceeds b + cT passes -0.8 only over 1.43 decades, so a gate that is
       adiabatic at its short ramps can fail the rows.
     - high
     - None in the bench. The plan fixes the range and the rows (row 37 of
       the review above); each miss stays open with its measurement.
     - the slope rows of ``signoff/pending``; ``studies/floor``
   * - 3
     - The sweep at 8 cycles takes about 7.5 minutes on 2 cores against the
       7 of the budget, so the window cannot grow, and the loss split adds
       saved vectors of every device.
     - high
     - The kit's largest step is T/10 and the static points three per
       phase, each checked against a finer run. The split adds 7 to 13 % to
       the runs at 10 ns and 100 ns only (pfal_xor2 4.9 s against 5.2 s,
       pfal_maj3 6.5 s against 7.4 s for a chain of 4). The overrun stays in
       ``project:study:ci_budget``.
     - the per-target times that ``.ci/run`` prints; ``doc/budget.rst``
   * - 4
     - If every input alternated in step, crossed and2, and3 and or2 chains
       and xor2 would hold some gates constant under alternating data.
     - medium
     - None needed. The side inputs are held at a state in which the
       output follows the chained input, so every gate of every chain
       alternates.
     - ``tests/test_chain.py`` (every stage alternates, for all seven cells)
   * - 5
     - The static energy and a/T give 1.11 to 1.42 times the measured rise
       of E from 100 ns to 1 us at ss. Three points per phase could be the
       cause for a leakage that turns on between them.
     - medium
     - Nine points per phase change the static energy of pfal_buf and
       pfal_mux2 at ss by 0.3 % or less, so the points are not the cause.
       The explanation by the falling residual is given as such, not as a
       measurement.
     - ``tests/test_chain.py`` (the schematic pfal_buf within 25 %);
       ``doc/energy.rst``
   * - 6
     - The loss split closes within 5 % with little margin, and a rule that
       took gate nets from the chain rather than from the cell would file
       chained-input evaluation devices as latch nMOS without changing the
       sum.
     - medium
     - The devices are classified from the cell's own subcircuit ports. The
       split of pfal_buf at ss and 100 ns reads 5.31 % low and is open as
       ``project:study:phase_losses``; the junction and gate currents are
       not added.
     - ``tests/test_chain.py`` (two latch pMOS, two latch nMOS and every
       network device of each cell; the schematic pfal_buf's losses within
       5 % of its sources at 10 ns)
   * - 7
     - Internal nodes of series stacks keep charge from earlier words, so
       the stored energy at the window's ends could differ after a warm-up
       of two cycles, and each half holds the energy stored at the middle.
     - medium to low
     - No node check is added. The losses, which hold no stored energy, add
       up to the sources' figure within 5 % in every run but one (row 6),
       so the ends store nearly the same energy. The halves are read as a
       generous bound (``studies/energy_seeds``).
     - ``doc/energy.rst``; the loss rows of each datasheet
   * - 8
     - The same-data kit figure rests on 16 pairs of words from gates 3
       and 4, at most 16 of the 64 pairs of a three-input cell, each pair
       simulated once.
     - low to medium
     - The bench prints how many distinct pairs the measured gates saw
       (``pairs_seen``), and the labels come from the gates' own inputs,
       crossed where the chain is crossed. A de Bruijn run of order 3, which
       would bound the effect of older words on the kit's stack nodes, was
       not run.
     - ``tests/test_chain.py`` (the pairs of a crossed and2 against values
       written out in the test)

Faults found in use
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - Slow transistors at 1.08 V and 25 °C fail the ss file's first
       transition: the old winner's residual matches the new winner's lift.
     - high
     - None drawn yet; each datasheet gives the working ramp.
     - ``first_ramp*_ss_range_ok``; ``studies/first_transition``
   * - 40
     - Between 25 °C and 125 °C slow transistors at 1.08 V still fail the
       ss file's first transition in four cells; the documents said the
       cells work across the range.
     - medium
     - Documents name what ran.
     - ``signoff/pending``
