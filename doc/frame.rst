Cell frame
==========

Every row cell of glideramp sits on the library's own site, ``GlideRampSite``,
which is 0.48 um wide and 5.88 um high (14 Metal3 pitches). Cells are whole
numbers of sites wide, so they abut in rows and can be flipped like the kit's
standard cells. They cannot share a row with the kit's cells, because the
kit's VDD rail would meet a glideramp cell's PC wiring and well.

The frame has a single DC rail. VSS runs on Metal1 along the lower edge,
0.44 um wide and centred on the edge, as wide as the kit's rails. There is no
VDD: the pMOS bodies sit on the gate's own power clock PC, through an n-well
island and an n+ tie inside each cell.

Sizes
-----

The values below are the ones that ``glideramp/frame.py`` and
``glideramp/layout.py`` derive from ``rules/sg13g2.toml``.

======================================  =================================
Item                                    Value
======================================  =================================
Site                                    0.48 um by 5.88 um
Height                                  5.88 um (14 Metal3 pitches)
pfal_buf width                          3.84 um (8 sites), 22.579 um2
VSS rail                                Metal1, y from -0.22 to 0.22 um
n-well inset from every cell edge       at least 0.90 um (half of NW.b1)
Tie inset from every cell edge          at least 0.105 um (half of Act.b)
Signal tracks (Metal2, vertical)        x = 0.24 + 0.48 k um
PC tracks (Metal3, horizontal)          y = 0.84, 1.26, 1.68, 2.10 um
======================================  =================================

Taps
----

Each cell holds two ties of one contact each, 0.30 um by 0.41 um (the least
Activ area of Act.d), and both carry the kit's recognition, so the kit's
KLayout LVS extracts them as devices.

=====  ============================================  ==============================
Tap    Where                                         Recognised by
=====  ============================================  ==============================
ntap1  n+ tie above the latch pMOS, joined to PC     TEXT ``well`` on the n-well
ptap1  p+ island left of the latch nMOS, fed from    Substrate marker over its pSD,
       the VSS rail by a Metal1 stub                 with TEXT ``sub!``
=====  ============================================  ==============================

In the CDL the pMOS bulks sit on the net ``well`` and the nMOS bulks on the net
``sub!``, and each tap is written with the area and perimeter of its tie
(``RPTAP VSS sub! ptap1 A=0.123p P=1.42u``). Both nets are internal to the
cell, and ``sub!`` is not declared global, because the kit's LVS compares ports
strictly. Every tie, its implant and its marker stay inside the cell, so the
ties of two cells never merge, beside each other or across the rail that a
flipped row shares. signoff treats both taps as wires, and the project's own
test ``tests/test_kit_lvs.py`` runs the kit's deck to show that they are seen.

In an array, the p substrate is one region under every cell, so in deep mode
the kit's deck gives each cell the substrate as an extra pin. The schematic of
an array must therefore give the cell ``sub!`` as a pin
(``glideramp.kitlvs.write_array`` writes it so), while the committed CDL of a
single cell keeps it internal.

Stack
-----

From the rail upwards, a gate is built of these strips. The latch strips use
three columns of contacts, so its gate lines run straight from the nMOS to the
pMOS strip.

==============================  ==============================================
Strip                           Contents
==============================  ==============================================
Latch nMOS                      MN1 and MN2, sources on VSS, with the p+ tie
                                beside them
Cross-coupling                  two poly arms with contacts, one Metal1 row each
Latch pMOS                      MP1 and MP2 in the n-well, sources on PC
n-well tie and PC row           the n+ tie and a Metal1 row that joins PC
Evaluation strip                the F and dual networks in one diffusion strip
Output row                      joins the contacts of an output that has two
Input rows                      one Metal1 row for each input, with its pin via
==============================  ==============================================

The network placer puts both evaluation networks into one strip. Every series
chain lies between a PC contact and an output contact, with its first literal
next to PC, and its devices share diffusion with no contact between them.
Parallel chains share their PC and output contacts. The placer tries every
order of the chains and takes the one with the fewest rows above the strip,
then the narrowest. Each output's pin contact sits on a signal track, and the
latch is centred between the two. The gates of the strip rise on poly to a
contact in their input's row, so rows of different inputs cross only on
separate layers.

Height study
------------

The height was chosen once, from the densest networks of the cell table
(pfal_xor2, pfal_mux2 and pfal_maj3, whose inputs drive gates in both
networks), with each tap option. The command below prints the stack of each
dense cell and the table of heights, and picks the lowest multiple of the
Metal3 pitch that holds the dense cells with the lower tap option.

.. code-block:: sh

   python3 studies/frame/height.py

With evaluation devices of 1.2 um in every cell and latch devices of 0.5 um, it prints:

============  ======  ========  ============
Cell          Tap     Width um  Needed um
============  ======  ========  ============
pfal_buf      island  3.84      5.160
pfal_buf      strip   3.84      5.695
pfal_and2     island  4.32      5.550
pfal_and2     strip   4.32      6.085
pfal_or2      island  4.32      5.550
pfal_or2      strip   4.32      6.085
pfal_xor2     island  5.76      5.825
pfal_xor2     strip   5.76      6.360
pfal_mux2     island  5.76      5.825
pfal_mux2     strip   5.76      6.360
pfal_and3     island  4.80      5.825
pfal_and3     strip   4.80      6.360
pfal_maj3     island  7.68      5.825
pfal_maj3     strip   7.68      6.360
============  ======  ========  ============

A p+ tie strip along the rail costs 0.535 um of height, because its implant
must keep pSD.j from the latch nMOS gates, so the island beside the latch nMOS
was taken. The stack of pfal_xor2 with the island is:

==========================  ========  ========
Strip                       Bottom    Top
==========================  ========  ========
VSS rail                    -0.220    0.220
latch nMOS                  0.280     0.780
cross-coupling              0.780     1.630
latch pMOS                  1.700     2.200
n-well tie                  2.530     2.940
PC row                      2.630     2.840
evaluation strip            3.490     4.690
output row                  4.740     4.900
input row 1 (B_N, A_N)      5.080     5.290
input row 2 (A, B)          5.470     5.680
needed height                         5.825
==========================  ========  ========

The same command gives the widest evaluation device that each cell can have in
the 5.88 um frame, with 0.5 um latch devices: 1.92 um for pfal_buf, 1.53 um
for pfal_and2 and pfal_or2, and 1.315 um for pfal_xor2, pfal_mux2, pfal_and3
and pfal_maj3. A cell spec whose stack does not fit is refused with a message
that gives the height it needs.

The evaluation width of 1.2 um for the dense cells was set with a schematic
run at ss with alternating data and 16 fF on each output, where wider devices
bring little:

.. code-block:: sh

   python3 studies/frame/eval_width.py

=========  =======  ====================
Cell       Eval um  Shortest working T
=========  =======  ====================
pfal_buf   0.8      0.8 ns
pfal_buf   1.2      0.7 ns
pfal_buf   1.6      0.7 ns
pfal_xor2  0.8      1.2 ns
pfal_xor2  1.2      1.2 ns
pfal_xor2  1.6      1.0 ns
pfal_maj3  0.8      1.5 ns
pfal_maj3  1.2      1.2 ns
pfal_maj3  1.6      1.2 ns
=========  =======  ====================

The ramps are taken from a list of 0.4 to 2 ns, so each figure is the shortest
listed ramp from which every longer one works.

Pins
----

Every pin is declared once, in the port table of its cell spec, with its
direction, use and side. The layout, LEF and Liberty writers read it from
there. Signal pins are Metal2 rectangles on the signal tracks, and VSS is the
rail.

=======  =========  ======  ======  ================================================
Pin      Direction  Use     Side    Shape
=======  =========  ======  ======  ================================================
A, A_N   input      signal  top     Metal2 on a track, over the via on its input row
Y, Y_N   output     signal  core    Metal2 from the latch drain up to below the
                                    evaluation strip
PC       input      clock   core    Metal2 riser across all four PC tracks, down to
                                    the PC row
VSS      inout      ground  bottom  Metal1 rail, shape abutment
=======  =========  ======  ======  ================================================

A cell does not know its phase. In a slice, the assembler draws the four
Metal3 PC tracks along a row and places the Via2 where each riser crosses the
track of its phase, which feeds both the gate and its well. Cells draw no
Metal3. In an OpenROAD block, the PC nets are routed as ordinary nets instead.

Slices
------

The bit pitch P and the slice height are not fixed yet, because no slice has
been built. When they are, they are stated here in microns with one set of
strap columns for every slice: pfal_pcstrap sits at the closest interval that
any slice needs, at the same bit positions in every slice, so that slices
stack with their Metal2 pins and Metal4 straps aligned. The energy gate then
checks that common interval.
