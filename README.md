# rerow

rerow retargets SKY130 standard cells to taller rows. We draw each cell once with our own PCells in an 8-track source template (re8, 2.72 um high) that abuts sky130_fd_sc_hd, and rerow moves the layout into a 12-track template (re12, 4.08 um high on a 0.46 um site) and writes every view a block needs there. It is written in Python on KLayout's klayout.db, and the cells use only nfet_01v8 and pfet_01v8.

## Tools

| tool | used for |
|---|---|
| signoff | sign-off of the re8 and re12 libraries, configured in signoff/NAME.toml |
| Magic, Netgen | DRC, extraction and LVS, run by signoff |
| KLayout | klayout.db for drawing and retargeting, the klayout program for streaming block GDS |
| ngspice | characterisation and our own benches |
| OpenROAD, OpenROAD-flow-scripts in $FLOW_HOME (default /opt/orfs/flow), Yosys, OpenSTA, Icarus Verilog | routed blocks, block timing and the exhaustive adder test |
| sky130A in $PDK_ROOT | the process kit (models, rule decks and sky130_fd_sc_hd) |

The last line signoff prints is its verdict, and only SIGNOFF PASS is signed off.

The tools come with the machine image and are not installed by the project. `tools/setup.sh` checks that each one is on PATH and that the kit is in $PDK_ROOT (default /opt/pdk). It installs the Debian packages we use (python3-venv, make, git, patch and ca-certificates) and makes `.venv` with /usr/bin/python3 and the pinned packages of requirements.txt (klayout and pytest). A second run only checks and takes about a second.

## Getting started

On a fresh machine, build the library with

    bash tools/setup.sh && make library

and run the tests with

    bash tools/setup.sh && make check

`make library` draws every source cell, retargets it, writes its LEF, extracts it with wire resistance and capacitance (`signoff extract`, `parasitics = "rc"`) and characterises it at tt and ss, then writes the Verilog models and the datasheets. Everything goes under build/ (GDS in build/re8/gds and build/re12/gds, LEF in build/re12/lef, Liberty in build/re12/lib, models in build/re12/verilog and datasheets in build/re12/doc). The characteriser prints a line as each cell finishes at each corner. Every step is a file target, so a second `make library` does nothing until a source changes.

`make check` runs these stages in order and prints the wall time of each.

| stage | runs | fails when |
|---|---|---|
| library | `make library` | any cell or variant fails to draw, retarget or abstract, or extraction, an ngspice run, a measurement, a characterisation file or a view writer fails |
| topology | `make topology` | a retargeted cell differs from its source in nets, device order or scaled widths, or either breaks its stick file's intent |
| rules | `make rules` | a poly contact lies closer than licon.9 (0.11 um) to psdm, which neither of signoff's decks checks, or a cell lacks its VPB label inside the n-well or its VNB label outside it |
| block | `make block` | ORFS cannot take blocks/add4 on the re12 platform to its final ODB, GDS, netlist and SPEF |
| block-add32 | `make block-add32` | ORFS cannot take the dense block blocks/add32 to its final ODB, GDS and netlist |
| antenna | `make antenna` | OpenROAD's check_antennas finds a violating net on add4 or add32, a gate pin of our LEFs has no ANTENNAGATEAREA, or its report cannot be read |
| block-timing | `make block-timing` | OpenSTA with our Liberty and the SPEF and ngspice on the path extracted from the routed GDS disagree on the ci to co delay by more than the band of doc/block_timing.rst (0.833 to 1.2), or a file or report is missing |
| pytest | `make test` | a test fails, or no test is collected; the routed add4 netlist is tested here (cell counts and all 512 input vectors in Icarus) |
| signoff-re8 | `signoff run signoff/re8.toml --only drc,lvs,abutment,lef,original` | the exit status is not 0, or the last line is not SIGNOFF PASS, PARTIAL or OPEN |
| signoff-variants | `signoff run signoff/variants.toml --only drc,lvs` | the exit status is not 0, or the last line is not SIGNOFF PARTIAL, for the study layouts (re12_fa_1_ciouter) |
| signoff-add32 | `signoff run signoff/add32.toml --only routed` | the exit status is not 0, or the last line is not SIGNOFF PARTIAL, for the routed check on add32 |
| variant-netlists | `make variant-netlists` | `signoff extract` cannot write the netlists that the benches read by path: the study layout and the kit's cells with resistance, and our cells and the kit's with capacitance only |
| signoff-re12 | `signoff run signoff/re12.toml` | the exit status is not 0, or the last line is not SIGNOFF PASS or OPEN |

Every stage runs even when an earlier one has failed, so one log shows them all. The full signoff logs are written to build/logs/ and their last 40 lines are printed. CI runs the same command through `.ci/run`, which prints signoff/pending at the end and fails if the file is missing.

### Stage times

A clean clone of commit 7d97f1f, run as `taskset -c 0,1 bash .ci/run` with an empty HOME (so on two cores), passed in 657 s. Stage times have varied by more than a factor of two from run to run on this machine: a clean clone of 204200e took 1689 s, and in this run block, block-add32 and block-timing took a third to a half of their time in that one. The architecture's budget for the whole run is 50 minutes on two cores, with 8 minutes for routing and streaming a block.

| stage | wall time |
|---|---|
| setup (a fresh .venv) | 9 s |
| library (extraction with resistance, and characterisation on two workers, 139 s of it) | 148 s |
| topology | 0 s |
| rules | 1 s |
| block (ORFS, add4) | 24 s |
| block-add32 (ORFS, add32) | 37 s |
| antenna | 1 s |
| block-timing (ngspice on the path with resistance) | 52 s |
| pytest | 64 s |
| signoff-re8 | 8 s |
| signoff-variants | 4 s |
| signoff-add32 | 4 s |
| variant-netlists (the variant, the kit's cells with resistance, and both with capacitance only) | 3 s |
| signoff-re12 (arcs took 291 s and the benches 293 s, side by side) | 302 s |

The characteriser ran 610 transients a corner (re12_fa_1 480, re12_inv_1 81, re12_clkbuf_8 49, re12_tap none) in 14 ngspice runs, against a budget of 2,000 a corner. Its ngspice time added up to 141 s at tt and 137 s at ss, of which re12_fa_1 took 127 s and 124 s. The between-point benches ran 2,936 transients a corner, one edge each, 2,280 of them for re12_fa_1, whose bench took 220 s at tt and 221 s at ss with two workers each, while the other benches and the arcs check shared the same two cores.

## Cells

| cell | function | re12 width | notes |
|---|---|---|---|
| re12_inv_1 | Y = !A | 3 sites | |
| re12_clkbuf_8 | X = A | 11 sites | three input and six output fingers, faster than sky130_fd_sc_hd__clkbuf_8, with rise and fall within 10% at 0.1 ns input and 50 fF; elsewhere in its tables they lie further apart |
| re12_fa_1 | COUT = maj(A, B, CI), SUM = A ^ B ^ CI | 19 sites | 28-transistor complementary adder, CI next to the COBAR node in both networks, the sum stage reuses COBAR |
| re12_tap | well ties | 1 site | |

re12_fa_1_ciouter is a study layout, not a library cell. It has the CI device on the rail side, and the `ci_placement` bench compares it with re12_fa_1. doc/widths.rst gives each width beside the kit's and what sets it, and doc/kit_comparison.rst sets our delays beside the kit's cells.

## Characterisation

`make liberty` runs our own ngspice decks (rerow/characterise/) on the netlists that `signoff extract` writes with wire resistance, at tt (1.80 V, 25 C) and ss (1.60 V, 100 C), and writes the Liberty files of the library. The ss file holds at 100 C only. At 1.60 V the cells are slower at lower temperatures, so it does not bound a slow part at room temperature or below, and no cold corner is characterised. Each cell's arcs, side states and table grid are in cells/re12/NAME.toml. Every delay, slew and energy table holds the kit's seven transition points (0.01 to 1.5 ns), so our tables read beside the kit's. Where a cell's delay bends too sharply between two of them for OpenSTA's bilinear interpolation, the table also takes their geometric midpoint. The load index runs geometrically from 0.5 fF to the cell's max_capacitance, in as many points as the cell needs. Each grid was chosen from sweeps of its cell's tables on a much finer grid, and the between-point benches hold every interpolated delay and slew of it within 5% or 2 ps of ngspice at both corners.

| cell | transition points (ns) | load points | transients a corner |
|---|---|---|---|
| re12_inv_1 | the kit's seven, 0.4286 and 0.988 | 9 | 81 |
| re12_clkbuf_8 | the kit's seven | 7 | 49 |
| re12_fa_1 | the kit's seven and 0.4286 | 5 | 480 |

The Verilog models take their specify delays from the typical Liberty, and each model's first line names the table entry. The characteriser refuses a plan of more than 2,000 transients a corner and prints its count and ngspice seconds for each cell and corner. Each transient carries an input's fall and its rise in one side state, each on its own copy of the cell, so that every edge starts from the operating point, as signoff's arcs check starts. The central four take 610 a corner. Magic's resistance extraction needs the body nets named, so the template draws VPB on the n-well (64/5) and VNB on the p-well (64/59), as the kit's cells do. `python3 -m rerow.views.kit_ratio lib/re12__tt_025C_1v80.lib lib/re12__ss_100C_1v60.lib` sets our inverter and clock buffer tables beside the kit's, and doc/kit_comparison.rst holds its output.

Our energy tables follow one convention, which the header comment of each Liberty file repeats: an `internal_power` entry is the energy drawn from the supplies for one output edge, less leakage, with the whole CV^2 of the load taken off the rising output edge. The kit's files take half of CV^2 from each edge, so only the sum of a rise and a fall compares with theirs, and doc/energy_leakage.rst sets those sums beside the kit's (`make energy`). Three points about the energy tables matter to a power tool. Where an input edge switches both outputs of re12_fa_1, the whole energy of that edge is given to each output pin, as signoff's arcs check counts it, so a tool that adds both pins counts such an edge twice. Each SUM table holds the mean over its two side states. signoff's arcs check passes it, though the mean is not within a factor of 1.35 of the costlier state alone. In a run of `bash tools/check` on the tree of 9be7bae the check read 67.7 fJ for B's rise plus fall at tt (10 ps, 0.5 fF), where ngspice gave 99.2 fJ. Where a CI edge makes SUM rise while COUT falls, the CV^2 of SUM's load comes off that edge too, so the COUT fall table related to CI has it taken off.

## Blocks

re12 plugs into OpenROAD-flow-scripts as a platform of its own, platform/re12/. It reads the kit's hd technology LEF, our re12site and cell LEFs, our GDS and the typical Liberty, places taps with re12_tap at most 28 um apart in every row and fills the gaps with re12_tap until re12_fill exists. Tie cells are left out until re12_tiehilo exists, and the resizer's repair steps are replaced by a note, because re12 has no data buffer yet (platform/re12/no_resizer.tcl gives the reason).

The central block add4 (blocks/add4/) is a 4-bit ripple adder of re12_fa_1 whose carry in is driven by re12_clkbuf_8 and whose carry out leaves through two re12_inv_1. Its structural netlist enters through SYNTH_NETLIST_FILES, so ORFS does not synthesise it, and its config.mk sets DONT_BUFFER_PORTS=1 and GPL_TIMING_DRIVEN=0 so that the planned cells are the ones routed. `make block` runs ORFS's own make with a fixed seed and writes build/blocks/add4/results/re12/add4/base/6_final.{odb,gds,v,spef}. signoff's routed check takes the ODB and GDS, the count test compares the routed netlist's masters with the plan, and `make exhaustive` runs all 512 input vectors through the routed netlist in Icarus with our Verilog models. `make block-timing` times the path from carry in to carry out with OpenSTA and with ngspice on the layout extracted with wire resistance, and doc/block_timing.rst gives the figures.

The dense block add32 (blocks/add32/) is not planned around the cells. It is a 32-bit ripple adder of re12_fa_1 with its carry in through re12_clkbuf_8 and five outputs through pairs of re12_inv_1, at 65% of its core before taps, and its 98 ports are shuffled with a fixed seed and dealt round all four sides, so routes reach the adders from every direction. `blocks/add32/generate.py` writes its netlist and pin placement. `make block-add32` routes it, and signoff/add32.toml runs signoff's routed check on it. `make antenna` runs OpenROAD's `check_antennas` on both routed blocks with the antenna areas of our LEFs, because signoff does not check antennas. doc/lef.rst explains what the LEF shows a router: every mcon of a cell is in OBS, the body pins have ports on the wells, and each signal pin carries its antenna area.

## Benches

Our own benches live in benches/ and run as command benches of signoff/re12.toml at tt and ss, on the netlists that `signoff extract` writes. The kit's cells are extracted with resistance too, through a configuration of their own (signoff/kit.toml, only ever passed to `signoff extract --to build/extracted/kit`), and signoff/c-only.toml writes both sides with capacitance only for the resistance ratios; the benches read these by path and refuse a netlist with the wrong kind of parasitics. `kit_inv_1`, `kit_clkbuf_8` and `kit_fa_1` set each central cell beside its kit twin, with and without wire resistance, and `ci_placement` compares CI to COUT of the two adder layouts in a rippling chain. `between_inv_1`, `between_clkbuf_8` and `between_fa_1` hold our Liberty between its index points, where OpenSTA interpolates. Each re-simulates every delay and slew table of its cell at the geometric midpoints of neighbouring transitions, of neighbouring loads and of both, with the slowest side state for delays and the widest edge for slews, each edge in a transient of its own from the operating point as signoff's arcs check starts, and compares the value OpenSTA reads from the committed Liberty with ngspice. A row fails where any item is off by more than 5% or 2 ps, and every item is written to between.csv in the bench's run folder. `make liberty-crosscheck` compares one kit delay from our bench code with the kit's own Liberty through OpenSTA, and the pytest suite runs it. `make energy` sets the internal energy over a rise and a fall, the leakage and the input capacitance of each cell beside its kit twin, and checks both Liberty readings once in ngspice; doc/energy_leakage.rst holds its output, and the pytest suite runs it.

## Repository layout

| path | holds |
|---|---|
| rerow/ | the Python package, in the layers below |
| benches/ | our ngspice benches and the Liberty cross-check |
| templates/ | re8.toml and re12.toml |
| cells/src/ | stick descriptions of the source cells |
| cells/re8/, cells/re12/ | hand-written schematics, Verilog bodies and characterisation files (cells/re12/NAME.toml) |
| lef/, lib/, verilog/, doc/datasheets/ | committed LEF, Liberty (tt and ss), Verilog models with specify blocks and one datasheet per cell, copied from build/ by `make views` and held to the rebuilt files by signoff |
| signoff/ | signoff configurations (re8, re12 with the library in re12.library.toml, variants, add32), the extraction-only configurations kit and c-only, and pending |
| tests/ | pytest tests, with tests/cases/ for inputs we write and tests/faults/ for planted-fault patches; files taken from elsewhere would go in tests/fixtures/, and the suite has none yet |
| platform/re12/ | the re12 platform for OpenROAD-flow-scripts (config.mk, tracks, power grid, taps) |
| blocks/add4/ | the central block: structural Verilog, SDC, ORFS config, its Icarus testbench and the carry path timing (STA, extraction, ngspice bench and comparison) |
| blocks/add32/ | the dense block: its generator, the generated netlist and pin placement, SDC and ORFS config |
| blocks/antenna/ | the check_antennas run on every routed block |
| doc/ | design notes, the design review, widths, the LEF abstract, kit comparison, energy and leakage beside the kit, and datasheets |
| tools/ | set-up and CI helpers |

Everything a build writes goes to build/. GDS, DEF, SPEF, extraction output and logs are never committed.

### Package layers

The package is built in layers, and a module imports only from its own layer or a lower one. Where a layer has several parts, the parts do not import each other, so the draw step, the retargeter and the LEF writer stay independent. tests/test_layers.py checks every import of rerow/, benches/ and blocks/ against this table.

| layer | modules | holds |
|---|---|---|
| base | rerow.rules, rerow.template, rerow.layout, rerow.stick | the kit's rule values, template files, single-cell GDS reading and stick files with their intent |
| PCells | rerow.pcells | stacks, diffusion breaks, straps, gate contacts, rails and taps |
| row | rerow.row | the row template (rails with their labels, wells, implants, areaid and boundary) and the pin access grid |
| builders | rerow.draw, rerow.retarget, rerow.lef | the source drawing, the retargeter with its compactor, and the LEF writer and reader |
| own checks | rerow.checks | the topology check, the licon.9 check and the body label check |
| ngspice | rerow.spice | the ngspice runner, wrdata reader, crossings, slews, settling and netlist reading |
| characteriser | rerow.characterise | characterisation files, decks, jobs and tables, and the Liberty writer |
| views | rerow.views | the Liberty reader, Verilog models, datasheets, kit ratios and the energy and leakage study |
| benches | benches | our command benches, the Liberty cross-check and the energy study's second simulation |
| blocks | blocks | the blocks' tests and their carry path timing |

A library function raises an error of its own (DrawError, RetargetError, LefError and so on), and only a module's `main()` turns it into an exit status.

## Open items

The re8 cells form a library of their own. They are held to the kit's DRC, to LVS against their own schematics and to abutment with the kit's cells by the partial run on signoff/re8.toml, and they carry no Liberty.

signoff/pending lists every cell, block, fault and study that is not built yet and every check that is not met, one row each. No release is cut while it holds a row.

## Listed misses

A test case that fails stays in the suite as a strict xfail and is listed here.

| test | what it shows |
|---|---|
| tests/test_stretch.py::test_gate_contact_npc_keeps_its_size | npc around a gate contact is stretched, where the plan kept it rigid; doc/templates.rst gives the reason |
