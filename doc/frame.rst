Cell frame
==========

Every row cell of glideramp sits on the library's own site, ``GlideRampSite``,
which is 0.48 um wide and 5.04 um high. Cells are whole numbers of sites wide,
so they abut in rows and can be flipped like the kit's standard cells. They
cannot share a row with the kit's cells, because the kit's VDD rail would meet
a glideramp cell's PC wiring and well.

The frame has a single DC rail. VSS runs on Metal1 along the lower edge, 0.44 um
wide and centred on the edge, as wide as the kit's rails. A p+ tap strip lies
under it in every cell. There is no VDD: the pMOS bodies sit on the gate's own
power clock PC, through an n-well island and an n+ tie inside each cell. The
taps carry no recognition text, so the kit's KLayout LVS reads them as plain
ties rather than ntap1 and ptap1 devices. The schematics hold no tap devices
either, and signoff treats both kinds of tap as wires.

Sizes
-----

The values below are the ones that ``glideramp/frame.py`` and
``glideramp/layout.py`` derive from ``rules/sg13g2.toml``.

======================================  ==============================
Item                                    Value
======================================  ==============================
Site                                    0.48 um by 5.04 um
Height                                  5.04 um (12 Metal3 pitches)
pfal_buf width                          3.84 um (8 sites), 19.354 um2
VSS rail                                Metal1, y from -0.22 to 0.22 um
n-well inset from every cell edge       at least 0.90 um (half of NW.b1)
Signal tracks (Metal2, vertical)        x = 0.24 + 0.48 k um
PC tracks (Metal3, horizontal)          y = 2.10, 2.52, 2.94, 3.36 um
PC riser (Metal2)                       y from 1.955 to 3.505 um
======================================  ==============================

Note that the kit's height of 3.78 um does not hold a PFAL gate with this
frame. The well must stay 0.90 um inside the cell, NW.c and NW.d keep 0.31 um
between the well edge and every diffusion, and the two cross-coupling contacts
need their own rows between the latch strips. The stack of pfal_buf needs
4.995 um, so the height was raised to the next multiple of the Metal3 pitch.

Stack
-----

From the rail upwards, a gate is built of these strips. Every strip uses the
same three columns of contacts, so the gate lines of the latch run straight
from the nMOS to the pMOS strip.

==============================  ==============================================
Strip                           Contents
==============================  ==============================================
Tap                             p+ Activ and contacts under the VSS rail
Latch nMOS                      MN1 and MN2, sources on VSS
Cross-coupling                  two poly arms with contacts, one Metal1 row each
Latch pMOS                      MP1 and MP2 in the n-well, sources on PC
n+ tie                          ties the well to PC
Evaluation nMOS                 the F and dual networks, drains on PC
Input contacts                  one poly contact per input, Via1 to its pin
==============================  ==============================================

The device widths of a cell spec must fit this stack. With one device in each
network, as in pfal_buf, the generator accepts the widths below when the other
two widths keep the values of pfal_buf (0.8, 0.5 and 0.5 um). It refuses a
stack that does not fit with a message, for example both latch strips at
0.545 um.

=====================  ========  ========
Width                  Least     Greatest
=====================  ========  ========
Evaluation nMOS        0.30 um   0.85 um
Latch nMOS             0.30 um   0.545 um
Latch pMOS             0.30 um   0.545 um
=====================  ========  ========

The least width is set by one contact with its Activ enclosure. Narrower
devices need widened diffusion at the contacts, which the generator does not
draw yet.

Pins
----

Signal pins are Metal2 rectangles on the signal tracks. VSS is the rail.

=======  =========  ======  ===========================================
Pin      Direction  Use     Shape
=======  =========  ======  ===========================================
A, A_N   input      signal  Metal2 on the track above its gate line
Y, Y_N   output     signal  Metal2 beside the drain column it joins
PC       input      clock   Metal2 riser across all four PC tracks
VSS      inout      ground  Metal1 rail, shape abutment
=======  =========  ======  ===========================================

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
