CI budget
=========

``.ci/run`` must finish within 60 minutes on 2 cores of the slower of the
project's hosts, which runs about 1.6 times slower than the faster one. The
plan therefore gives each step of ``make test`` a share of 38 minutes on the
faster host. ``.ci/run`` prints the wall time of each make target at its end,
and ``make`` collects the same lines in ``build/time/all``.

Host speed drifts, and ad9d2fd took between 1707 s and 2012 s in four such
runs on one host and one day, so a time only means something beside another
commit run in the same way just before or after it. The runs
below are such pairs: a clean clone of each commit, ``.ci/run`` with an empty
``HOME``, pinned to 2 of the host's 8 cores with ``taskset -c 0,1``, and
``PYTEST_ADDOPTS=--durations=15``. The two runs of a pair followed each other
on an otherwise idle host.

Steps
-----

The last pair ran ad9d2fd and then 6c67227, which added the energy bench of
all seven logic cells to ``make energy`` and to the sign-off. The pair before
it ran ad9d2fd and then 8ba5fba. Every run ended in ``SIGNOFF OPEN`` with only
the rows of ``signoff/pending`` open.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 12

   * - Step
     - ad9d2fd (s)
     - 8ba5fba (s)
     - ad9d2fd (s)
     - 6c67227 (s)
     - Budget (min)
   * - install
     - 7
     - 8
     - 8
     - 8
     -
   * - unit tests (``make unit``)
     - 246
     - 148
     - 227
     - 137
     - 3
   * - layouts, views and extraction
     - 9
     - 10
     - 8
     - 10
     - 4
   * - characterisation, two corners (``make liberty``)
     - 744
     - 310
     - 699
     - 299
     - 7
   * - energy sweep, seven logic cells, two corners (``make energy``)
     - in datasheets
     - 441
     - in datasheets
     - 429
     - 7
   * - datasheets (``make datasheets``)
     - 583
     - 1
     - 501 with the next step
     - 1
     - 0.5
   * - Verilog, OpenROAD block, Icarus, Yosys, STA
     - 13
     - 10
     -
     - 12
     - 2
   * - slices, router, slice benches
     - none yet
     - none yet
     - none yet
     - none yet
     - 6
   * - signoff run with faults
     - 410
     - 166
     - 382
     - 299
     - 6.5
   * - total
     - 2012
     - 1094
     - 1825
     - 1194
     - 38

8ba5fba took 0.54 of the time of ad9d2fd, and 6c67227 0.65. Two earlier pairs
of ad9d2fd with db2f1ea, which still ran each energy ramp in its own ngspice
process, gave 1738 s against 1159 s and 1833 s against 1218 s (0.67 both
times).

A later pair on another host, which ran ad9d2fd in 794 s, ran 5703846 in 542 s
(0.68), in the same way as above but without ``--durations``. 5703846 adds
the first-ramp rows at 25 °C and 125 °C, 1.08 V and 1.2 V of each logic cell
to the sign-off. Its steps took 65 s for the unit tests (1031 tests), 4 s for
the layouts, views and extraction, 120 s for ``make liberty``, 192 s for ``make
energy``, 1 s for the datasheets, 4 s for Verilog, the block and STA, and 153 s
for the sign-off. ad9d2fd prints no time per step.

Every step except the energy sweep is inside its row. The sweep of 6c67227
took 429 s against 420 s, and on the slower host it would take about 11
minutes. It runs the random chains at every ramp of every logic cell with a
window of 8 cycles, the alternating chains at the two ends of each range and
the kit gate at 1 ns and 10 ns. A window of 4 cycles, the shortest in which
every input can be balanced, would leave each input one pattern of two ones and
two zeros and widen the spread that ``studies/energy_seeds`` gives at 8, so the
window stays at 8 cycles (``doc/energy.rst``). The overrun stays listed in ``signoff/pending``. The sign-off of 6c67227 runs the
energy bench of seven cells at two corners, 15 to 50 s each beside the other
benches, and took 299 s in all.

Where the time went
-------------------

The characteriser runs each shortest-ramp search and the delay decks of a cell
in one ngspice process that alters its sources between runs, and starts each
later setup or hold search from the boundaries of the transitions before it.
It writes ``build/lib/measured_CORNER.json``, and the energy sweep takes the
shortest working ramp from that record instead of searching again. The
datasheet writer runs no simulation at all, and the signoff energy bench
re-simulates only the points that its rows judge.

The unit tests run on every core with ``pytest-xdist``. The slowest tests of
the first pair are below.

.. list-table::
   :header-rows: 1
   :widths: 64 12 12

   * - Test
     - ad9d2fd (s)
     - 8ba5fba (s)
   * - ``test_kit_lvs`` cell taps, setup of the first
     - 59.0
     - 6.6 (no shared setup)
   * - ``test_energy_model`` bench error at the longest ramp
     - 12.9
     - 12.5
   * - ``test_kit_lvs`` empty pfal_spacer_2
     - 11.0
     - 10.5
   * - ``test_liberty`` end to end
     - 13.3
     - 9.9
   * - ``test_kit_lvs`` empty pfal_spacer_1
     - 11.4
     - 9.7
   * - ``test_kit_lvs`` wrong tap area
     - 6.0 or less
     - 8.4
   * - ``test_datasheet`` stand-in page
     - 12.3
     - 7.3
   * - ``test_constraint`` search against bisection, tt
     - 8.0
     - 5.9 or less
   * - ``test_block`` route, setup
     - 6.0
     - 6.9

With 950 tests against 780, the unit tests took 146.9 s of pytest time
against 245.4 s. In the second pair 998 tests took 135.8 s against 226.6 s, and
the slowest of 6c67227 took 8.8 s (the energy model's longest ramp).
