# glideramp-pcells

glideramp-pcells is a library of positive-feedback adiabatic logic (PFAL) cells for IHP SG13G2. Each cell is a klayout.db PCell in Python, drawn from a cell spec (`cells/NAME.toml`) and the kit's rule values (`rules/sg13g2.toml`). The cells share one frame, described in `doc/frame.rst`, so they abut in rows. Each cell comes with a CDL schematic, a LEF abstract, a Verilog model and Liberty at the tt and ss corners.

A PFAL gate is a cross-coupled latch whose pMOS sources and bodies sit on its power clock PC, with two nMOS evaluation networks that choose which output follows PC up. Inputs and outputs are dual rail. The only DC rail is VSS.

The cells are characterised at tt (1.2 V, 25 °C) and ss (1.08 V, 125 °C), and checked at 25 °C and 125 °C at 1.08 V and 1.2 V with tt, ss and ff transistors. At those two temperatures every logic cell works at the ss Liberty file's first transition, except with slow transistors at 1.08 V and 25 °C, and at the tt file's first transition with typical transistors at 1.2 V, the only crossing checked for that file. Between 25 °C and 125 °C, slow transistors at 1.08 V still fail the ss file's first transition in some logic cells (see below). Below 25 °C nothing is characterised or checked, and slow transistors at 1.08 V fail at the ss file's first transition (`studies/first_transition`).

## Cells

| Cell | Function | Area | Status |
|---|---|---|---|
| pfal_buf | Y = A, Y_N = !A | 22.579 um2 (3.84 um by 5.88 um) | drawn through the network placer, DRC and LVS clean, taps seen by the kit's LVS; characterised at tt and ss, arcs clean; datasheet `doc/cells/pfal_buf.rst` |
| pfal_and2 | Y = A & B, Y_N = !(A & B) | 25.402 um2 (4.32 um by 5.88 um) | drawn, DRC and LVS clean, taps seen by the kit's LVS; characterised at tt and ss, arcs clean; datasheet `doc/cells/pfal_and2.rst` |
| pfal_xor2 | Y = A ^ B, Y_N = !(A ^ B) | 33.869 um2 (5.76 um by 5.88 um) | drawn, DRC and LVS clean, taps seen by the kit's LVS; characterised at tt and ss, arcs clean; datasheet `doc/cells/pfal_xor2.rst` |
| pfal_or2 | Y = A \| B, Y_N = !(A \| B) | 25.402 um2 (4.32 um by 5.88 um) | drawn, DRC and LVS clean, taps seen by the kit's LVS; characterised at tt and ss; datasheet `doc/cells/pfal_or2.rst` |
| pfal_and3 | Y = A & B & C, Y_N = !(A & B & C) | 28.224 um2 (4.80 um by 5.88 um) | drawn, DRC and LVS clean, taps seen by the kit's LVS; characterised at tt and ss; datasheet `doc/cells/pfal_and3.rst` |
| pfal_maj3 | Y = A B + B C + A C, Y_N its complement | 45.158 um2 (7.68 um by 5.88 um) | drawn, DRC and LVS clean, taps seen by the kit's LVS; characterised at tt and ss; datasheet `doc/cells/pfal_maj3.rst` |
| pfal_mux2 | Y = (S & B) \| (!S & A), Y_N its complement | 33.869 um2 (5.76 um by 5.88 um) | drawn, DRC and LVS clean, taps seen by the kit's LVS; characterised at tt and ss at every side state; datasheet `doc/cells/pfal_mux2.rst` |
| pfal_pcstrap | no logic: one Metal4 strap per phase on its own Metal3 PC track, and a ptap1 | 16.934 um2 (2.88 um by 5.88 um) | drawn, DRC and LVS clean; the library's tap; its bench shows that no two phases touch and gives each strap's resistance; datasheet `doc/cells/pfal_pcstrap.rst` |
| pfal_endcap | no logic: the VSS rail to the row's end and a ptap1 inside every edge | 5.645 um2 (0.96 um by 5.88 um) | drawn, DRC and LVS clean, its ptap1 seen by the kit's LVS; the library's endcap, placed at both ends of every row of the OpenROAD block; datasheet `doc/cells/pfal_endcap.rst` |
| pfal_spacer_1, pfal_spacer_2 | no logic: the VSS rail alone, one and two sites wide | 2.822 and 5.645 um2 | drawn, DRC and LVS clean; the block's rows are filled with them; datasheets `doc/cells/pfal_spacer_1.rst` and `pfal_spacer_2.rst` |

The cells still to come are listed in `signoff/pending`.

With slow transistors at 1.08 V and 25 °C, no logic cell works at the ss Liberty file's first transition (T = 1.5 ns), in signoff's first_ramp bench or in a pipeline of real cells. pfal_and2, pfal_and3, pfal_maj3 and pfal_mux2 still fail it with slow transistors at 1.08 V between 25 °C and 125 °C. Each datasheet gives the ramp from which the cell works with slow transistors at 1.08 V; those ramps come from runs at 25 °C (`studies/first_transition`), the project has run no temperature between 25 °C and 125 °C, and `signoff/pending` lists each miss. At 25 °C and 125 °C, with typical or fast transistors or at 1.2 V, and at 125 °C with slow transistors at 1.08 V, every logic cell works at the ss file's first transition; with typical transistors at 1.2 V it also works at the tt file's first transition (T = 0.7 ns).

A PFAL cell holds both rails of its result and its own latch, so it is larger than the kit's static gate of the same function. The areas come from the LEF of each cell (`make lef`) and the kit's LEF.

| Cell | Area | Kit gate | Kit area | Ratio |
|---|---|---|---|---|
| pfal_buf | 22.579 um2 | sg13g2_buf_1 | 7.26 um2 | 3.11 |
| pfal_and2 | 25.402 um2 | sg13g2_and2_1 | 9.07 um2 | 2.80 |
| pfal_or2 | 25.402 um2 | sg13g2_or2_1 | 9.07 um2 | 2.80 |
| pfal_and3 | 28.224 um2 | sg13g2_and3_1 | 12.70 um2 | 2.22 |
| pfal_xor2 | 33.869 um2 | sg13g2_xor2_1 | 14.52 um2 | 2.33 |
| pfal_maj3 | 45.158 um2 | three sg13g2_nand2_1 and one sg13g2_nand3_1 | 30.84 um2 | 1.46 |
| pfal_mux2 | 33.869 um2 | sg13g2_mux2_1 | 18.14 um2 | 1.87 |

## Energy per cycle

`make energy` measures the energy of one gate as (E(4) - E(2)) / 2, where E(N) is the net energy of every source of a chain of N gates of the cell on successive phases. The side inputs of every gate are independent random words that repeat every 8 cycles, and where the function would let the chained input settle to a constant (and2, and3, or2), each gate takes the complement pair of the gate before it. The kit's static gate runs once on a de Bruijn sequence of its input words, and its energy for each ordered pair of words is weighted by how often the measured PFAL gates saw that pair, so both gates are compared on the same data. Its mean over every pair, the exact average over uniformly random words, stands beside it. `doc/energy.rst` says how the figures are measured, what sets the floor and why the slope rows are open.

The sweep runs once per build, from the shortest working ramp that `make liberty` recorded, and writes `build/energy/CELL_CORNER.json`, which the datasheets read. signoff's energy bench (`benches/energy.py`) runs for every logic cell at both corners and simulates only the points that its rows judge once more, on signoff's own extraction, printing the recorded value beside each. The figures below come from `make energy` (energy per cycle in fJ, tt). The uncertainty is the difference between the two halves of the 8-cycle window, and each kit and ratio column gives the figure on the same data, then on uniformly random data.

| Cell | T = 1 ns | T = 10 ns | Kit gate | Kit at 1 ns | Kit at 10 ns | Ratio at 1 ns | Ratio at 10 ns |
|---|---|---|---|---|---|---|---|
| pfal_buf | 0.756 ± 0.014 | 0.266 ± 0.0082 | sg13g2_buf_1 | 3.81 / 3.81 | 3.81 / 3.81 | 0.198 / 0.198 | 0.0696 / 0.0696 |
| pfal_and2 | 1.2 ± 0.49 | 0.508 ± 0.52 | sg13g2_and2_1 | 3.85 / 2.91 | 3.87 / 2.93 | 0.313 / 0.414 | 0.131 / 0.173 |
| pfal_xor2 | 2.89 ± 0.57 | 1.19 ± 0.32 | sg13g2_xor2_1 | 4.66 / 5.56 | 4.71 / 5.63 | 0.621 / 0.52 | 0.252 / 0.211 |
| pfal_or2 | 1.11 ± 0.15 | 0.42 ± 0.18 | sg13g2_or2_1 | 4.07 / 3.11 | 4.1 / 3.13 | 0.272 / 0.357 | 0.103 / 0.134 |
| pfal_and3 | 1.86 ± 0.21 | 0.915 ± 0.18 | sg13g2_and3_1 | 2.4 / 2.06 | 2.43 / 2.09 | 0.777 / 0.906 | 0.376 / 0.438 |
| pfal_maj3 | 3.16 ± 1.1 | 1.36 ± 0.68 | three sg13g2_nand2_1 and a sg13g2_nand3_1 | 8.44 / 8.95 | 8.53 / 9.05 | 0.374 / 0.353 | 0.159 / 0.15 |
| pfal_mux2 | 2.09 ± 0.17 | 0.973 ± 0.24 | sg13g2_mux2_1 | 5.08 / 7.65 | 5.14 / 7.72 | 0.411 / 0.273 | 0.189 / 0.126 |

Eight cycles are few. Each input of the window is balanced (as many ones as zeros, changing in half of the cycles), but the figure still depends on the words drawn: `studies/energy_seeds` finds seed 1's figures at 10 ns between 24 % below (pfal_or2) and 7 % above (pfal_and3) the mean of four seeds over 128 cycles, and gives the window that two seeds need to agree within 5 %.

The energy falls more slowly than 1/T: the slope of log E over log T misses the specification's -0.8 for every cell, and each miss is listed in `signoff/pending`. Each datasheet gives both corners, the fit E(T) = a/T + b + cT, the static energy, the channel loss of each kind of device in each phase, and a plot.

## Energy model

`glideramp.model.energy` gives the energy that one gate dissipates in each phase of its power clock, with the resistance of the power-clock network, after "Investigation of the Power-Clock Network Impact on Adiabatic Logic". It also gives the bound on that resistance, the shortest ramp that the bound allows, and the energy of a gate run at that ramp. `doc/energy_model.rst` describes each function, the three printed equations that the module corrects, and the comparison with ngspice on an ideal RC (`benches/energy_model.py`). The study in `studies/energy_model` checks the papers' own figures.

## Setting up and running

You need a machine with the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, and Magic, Netgen, ngspice, KLayout, OpenROAD, OpenSTA (`sta`), Yosys, Icarus Verilog and `signoff` on the path (`.ci/install` checks each of them). Two commands set up a fresh machine and run everything:

```sh
bash .ci/install && make   # install the package and build every cell and view into build/
make test                  # unit tests, rebuild, extraction and the full sign-off
```

`make` writes GDS, LEF, CDL, Verilog, Liberty, the measurement records and the datasheets into `build/`, and takes about 13 minutes on 2 cores, most of it in `make liberty` and `make energy`. Set `PYTHON` to choose the interpreter (`make PYTHON=python3.11`). Each target prints its wall time at its end, and `build/time/all` collects them.

| Target | Writes | From |
|---|---|---|
| `make liberty` | `build/lib/glideramp_CORNER.lib`, and `build/lib/measured_CORNER.json` with each cell's shortest working ramp, the rise delay of each input vector and the pipeline residual | the netlists of `make extract` |
| `make energy` | `build/energy/CELL_CORNER.json`: every chain run of the energy sweep with its words, energies and channel losses, the kit gate's energy for every pair of words, and the static power of every word | the same netlists and `measured_CORNER.json` |
| `make datasheets` | `build/doc/cells/CELL.rst` and the energy plots | the committed LEF, CDL and Liberty and both records, with no simulation |

A record names the netlist that it was made from by the hash of the cell's subcircuit, and a step that reads a record made from another netlist stops with a message. `make update` copies the built views over the committed ones in `cells/`, `lef/`, `verilog/` and `lib/`, then writes the datasheets in `doc/cells/` from the new Liberty. The characteriser keeps the deck and output of every ngspice run under `build/liberty/CORNER/CELL/`, and the sweep under `build/energy/runs/`, so a failed run can be inspected there. A search keeps one ngspice process and writes each of its runs as a plain deck too (`runN.sp`), which `ngspice -b` runs on its own. The sign-off compares the committed views with freshly built ones, so commit the views after every change to a generator.

`make unit` runs the test files side by side, one pytest-xdist worker per core.

## Sign-off

The project needs the command `signoff`, the sign-off tool of this machine. `make test` runs `signoff run signoff/glideramp.toml` after extracting every cell with `signoff extract` and building the OpenROAD block `blocks/every_cell` (`make block`), whose routed GDS signoff checks for DRC and LVS. Only a last line of `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which `make test` prints, and `SIGNOFF FAIL` or `SIGNOFF ERROR` fails the build. The locked specification is `signoff/glideramp.limits.toml`.

signoff's lvs treats the ntap1 and ptap1 taps as wires. The unit tests therefore also run the kit's own KLayout LVS deck on every cell and on an abutted array with a flipped row (`tests/test_kit_lvs.py`), and require every tap to be extracted and matched.

## Reading the views with other tools

Each Liberty cell is a register that PC clocks and clears: `ff (IQ, IQN)` with `clocked_on : "PC"` and `clear : "!PC"`, Y is `IQ & PC` and Y_N is `IQN & PC`. Both outputs rise through a rising_edge arc from PC and fall through a combinational positive-unate arc from PC, so OpenSTA keeps the recovery in its hold checks with its default settings. An input of a cell with more than one input pair has one setup and one hold table for each side state, the levels of the other pairs under which it decides the output, named by the table's `when`. OpenSTA checks every one of them, and the Verilog model takes the largest. pfal_pcstrap, pfal_endcap and the spacers have Liberty cells with their area and pins, marked `dont_use` and `dont_touch`.

The Verilog models have VSS as a port only when `USE_POWER_PINS` is defined, as the open-source libraries do; the block netlist connects VSS, so read it with `-DUSE_POWER_PINS`. A model judges its input pairs when PC rises: if a pair is not complementary, both outputs are X until PC falls. The specify delays are the middle of the typical tables, so a simulation that uses them is right only where T is longer than those delays. For shorter ramps, annotate delays from the Liberty files or simulate without them.

`make test` reads the block `blocks/every_cell` with each tool a user would use:

| Tool | Command | What it checks |
|---|---|---|
| Yosys | `sh blocks/every_cell/yosys_check.sh` | the block elaborates on the models with `hierarchy -check`, with no black box |
| Icarus Verilog | `sh blocks/every_cell/icarus.sh` | 64 random words through the four-phase block on the models, with every sum and carry checked |
| OpenSTA | `make sta` | setup and hold between stages at both corners, at T = 2.5 ns and at each corner's shortest working ramp, on the parasitics that OpenROAD extracts; `make sta` writes the report to `build/block/sta.rpt`, and signoff's rebuilt item holds the committed copy `blocks/every_cell/sta.rpt` equal to it |

In your own STA script, set both the clock transition and the input transition of every PC port to the slew of the ramp (0.8 T with the library's 10 to 90 % thresholds), because OpenSTA reads the rising arc with the first and the combinational fall with the second.

## Using the cells in KLayout

The PCells form a library named GlideRamp. To load it in the KLayout GUI, set `GLIDERAMP_ROOT` to this checkout and run the macro `klayout/glideramp.lym` (or copy it into your `pymacros` folder, where it runs at start-up). KLayout's own Python must find the `glideramp` package, which the macro adds from `GLIDERAMP_ROOT`. Each cell has parameters for its evaluation, latch nMOS and latch pMOS widths. A width whose stack does not fit the frame is refused with a message, and `doc/frame.rst` gives the widest evaluation device of each cell.

## Layout

| Folder | Contents |
|---|---|
| `glideramp/` | the package: rule and spec loaders, frame, layout and PCell library; `glideramp/views` holds the CDL netlister, the LEF, Liberty, Verilog and datasheet writers and the Liberty reader, `glideramp/sim` the ngspice harness, the four-phase runs, the characteriser, the energy sweep and its records, and `glideramp/model` the energy model |
| `cells/` | cell specs and their generated CDL |
| `rules/` | the kit's layout values, each with its rule name |
| `lef/`, `lib/`, `verilog/` | generated views |
| `signoff/` | sign-off configuration, locked limits and the list of open items |
| `blocks/` | the OpenROAD block `every_cell`: its netlist, place-and-route script and GDS merge |
| `benches/` | sign-off benches, such as the alternating-data pipeline at the first Liberty ramp |
| `studies/` | short simulation studies with their results |
| `tests/` | unit tests, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | the frame, the energy model, the energy measurement, the design review, the CI budget and the datasheet of each cell, strap, endcap and spacer (`doc/cells/`) |
