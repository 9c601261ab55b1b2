Design review
=============

The plan was given, with the user's requirements, to reviewers who had no part in it. They
worked concrete cases through it and reported only faults they could show. This table keeps each
finding with its fix and the test or run that covers it. Where the part is not built yet, the
entry names the part that will carry the cover, and signoff/pending holds a row for it.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A tap drawn like the kit's has its p-tap near VGND and its n-tap near VPWR. Implants
       redrawn from the template bands alone put nsdm on the p-tap and psdm on the n-tap, so the
       ties are lost and every row cell fails latch-up.
     - high
     - Each tap shape gets the implant of its own tie, at least 0.125 um around it, carried to
       the implant under its rail and cut out of the other logic implant
       (``implant_intervals`` in ``rerow/row.py``).
     - pytest tap implant case on the retargeted re8_tap; signoff drc, lvs and abutment on
       re12_tap.
   * - 2
     - With the topology comparison inside the write step, the dropped-poly-contact fault stops
       the build, so signoff sees either the old clean GDS or a crash, and neither is a catch.
     - high
     - The retargeter always writes the GDS. ``make topology`` is its own target and CI stage
       after the library is built. A fault rebuilds only ``build/re12/gds/re12_inv_1.gds``.
     - faults nwell_short (drc), poly_contact_dropped (lvs) and
       poly_contact_dropped_topology (``make topology`` says "floating in the target"); pytest
       topology case.
   * - 3
     - On a 2-core CI machine the first budget of 32 minutes grows to 72 to 106 minutes.
     - high
     - Stages are budgeted in core-minutes, at most 50 minutes on 2 cores (the review asked
       for 45, and the plan's CI budget table later settled on 50), and each CI stage prints its
       wall time. The characteriser grids and batching come with the characteriser.
     - stage times in every CI log and in the README's stage table. The characteriser took 80 s
       of wall time (about 2.7 core-minutes) for the four central cells at both corners under
       ``taskset -c 0,1``, and a whole clean-clone run of ``.ci/run`` on two cores took the time
       the README gives.
   * - 4
     - The central block has no fill cell, so gaps of one to three sites leave n-well gaps under
       nwell.2a and the routed DRC fails.
     - high
     - re12_tap is one site wide and carries rails and wells, so the central block fills with
       it until re12_fill exists (``FILL_CELLS = re12_tap`` in platform/re12/config.mk).
     - signoff routed on add4: Magic and KLayout DRC clean on the filled block.
   * - 5
     - Writers wrote into the committed paths, so ``rebuilt`` compared each file with itself.
     - medium
     - Every writer writes under build/. ``make views`` copies to lef/, and ``[[rebuilt]]``
       pairs lef/ with build/re12/lef/.
     - signoff rebuilt, and fault stale_committed_lef (a committed LEF edited by hand must fail
       rebuilt).
   * - 6
     - re12_mcc_1 has one-hot inputs G, P and D, so no legal single-input arc exists and only
       CI to CO would be characterised.
     - medium
     - The characteriser switches legal pairs together, keeps the slowest partner, and the cell
       states ``legal``.
     - signoff liberty and arcs on re12_mcc_1 (pending, cell not drawn yet). The characteriser
       already reads a ``legal`` rule from a cell's characterisation file and drops the input
       states that break it (``test_legal_rule_drops_states``). Switching legal pairs together
       is not built yet.
   * - 7
     - Taps 30 um apart put an nfet 15.1 um from both tap contacts, past Magic's 15 um latch-up
       reach.
     - medium
     - ``tap.max_spacing`` is 28 um in ``templates/re12.toml`` and the loader refuses more.
       platform/re12/tapcell.tcl passes half of it (14 um) to ``tapcell``, which staggers taps
       between rows, and puts a tap at each row end, so tap origins run 27.6 um apart at most.
     - pytest loader case at 28.01 um; signoff routed on add4 (Magic's DRC, which holds the
       latch-up reach).
   * - 8
     - The Ci-outer variant of re12_fa_1 could be simulated only as a listed cell with Liberty
       and a place in the routed block.
     - medium
     - The variant gets its own configuration, signoff/variants.toml, held to DRC and LVS.
     - the ``ci_placement`` command bench of signoff/re12.toml at tt and ss, whose binding row
       asks the variant to be at least 1 ps slower from CI to COUT.
   * - 9
     - In a 3.33 um row a 0.34 um pitch does not divide the height, and pin columns drift on a
       0.48 um site, with no step that moves shapes in x.
     - medium
     - Track pitch and offset are template values (``tracks.pitch``, ``tracks.offset``). The x
       map comes with the re333 template.
     - the re333 issue (pending).

Two points were left to the issues that build the parts. The flip-flop's setup and hold must be
settled against signoff's rule that a cell is disturbed 30% short of the stated value, which needs
care near zero. The exhaustive test of rca8 checks the sign bit against the 9-bit signed sum, not
against the carry out.

Second review of the plan
-------------------------

Both cases concern re12_mcc_1, which is not drawn yet. Each holds for the plan as written, and
each stands in signoff/pending until the cell and the rca8 block exist.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 10
     - The re12_mcc_1 model CO = G + P CI ignores D. A netlist generator that leaves the kill
       signal on D as well as G passes all 2^17 vectors and block LVS, while A = B = 0 turns the
       PMOS and the NMOS on together and A = B = 1 leaves CO floating.
     - high
     - The Verilog model drives CO to X unless exactly one of G, P and D is 1, and the
       exhaustive test fails on any X in a sampled result.
     - exhaustive rca8 test with that model (pending, library:case:mcc_model_one_hot).
   * - 11
     - Summed Liberty arcs of a four-cell Manchester chain give about 5RC where the Elmore delay
       is 14RC, because each arc is characterised from an ideal ramp into a fixed load. The arcs
       check uses the same ideal source and passes, and the one ngspice comparison covers the
       mirror-adder ripple, not this chain.
     - high
     - Each extracted four-cell segment is simulated with its driver and restoring inverter,
       that delay is annotated in OpenSTA in place of the summed arcs, and the datasheet states
       the restriction.
     - segment bench on the rca8 chain (pending, library:case:mcc_chain_timing).

Review of the settled templates
-------------------------------

Settling the templates changed the plan in three places, described in doc/templates.rst: the
re8 cells carry an hvtp strip and a lower pfet band, the re12 pfet band moved down by 0.20 um,
and the tap implant rule keeps 0.38 um from a neighbour's implant of the same kind. Two faults
were found by signoff while the first cells were built (12 and 13). The changed plan was then
given to a fresh reviewer with the requirements, who worked scratch cells (a two-input NAND, an
inverter with its own tap, mixed rows with the kit's cells) through the draw and retarget steps
and the kit's KLayout and Magic decks, and showed three more faults (14 to 16).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 12
     - re8 cells with plain pfet_01v8 and no hvtp, abutted with the kit's cells: the kit's hvtp
       of two rows met corner to corner, and KLayout reported hvtp.1 and hvtp.2 in signoff's
       abutment run on re8.
     - high
     - An hvtp strip from 2.34 um to 0.19 um above the cell in every re8 cell, with the pfet
       band at 1.49 to 2.16 um so that it stays 0.18 um clear (hvtp.4).
     - signoff drc and abutment in the partial run on signoff/re8.toml.
   * - 13
     - The re8 p-tap implant ended at 1.01 um, 0.345 um from the psdm of the inverter beside it,
       under psd.1 (0.38 um) corner to corner.
     - medium
     - The p-tap ends at 0.85 um, and the implant rule refuses a tap implant within 0.38 um of
       the logic implant of its own kind.
     - signoff drc on re8_tap and re12_tap.
   * - 14
     - A two-input NAND drawn in re8 with A's pad between two contacted columns. In re12 the
       channel (1.50 to 2.20 um) leaves only the track at 1.87 um usable beside those columns,
       and the neighbouring site column is 0.06 um from Y, so A reaches one access point. re8
       asked for one point, so the source passed and only the retarget failed.
     - medium
     - re8 asks for two access points too (``access.min_points = 2``) and the draw step checks
       every pin. A source pad that covers two site centres on the channel track reaches two
       points in re12. re8_inv_1's Y pad was lengthened to reach (1.15, 0.85).
     - pytest case in tests/test_draw.py (inv_1 with A's pad cut back, refused by draw);
       retarget pin log of every cell.
   * - 15
     - An inverter with its own p-tap: the tap implant is drawn across the whole cell width, so
       psdm covers the nfet and Magic reads it as p diffusion. Nothing refused the cell.
     - low
     - Taps live in tap cells only. Both the draw step and the retargeter refuse a cell with
       taps and transistors.
     - pytest cases in tests/test_draw.py (inv_1 with a p-tap, refused by draw and by the
       retargeter).
   * - 16
     - A template with ``implant_overhang = 0.15`` loaded and retargeted without complaint, and
       taps in one column of flipped rows then left nsdm and psdm pieces 0.30 um wide (nsd.1,
       psd.1). A pin grid offset of 0.10 um also loaded, off the mirrored tracks.
     - low
     - The loader asks for an overhang of at least half of nsd.1 and for access rows equal to the
       tracks.
     - pytest loader cases at 0.185 um and with the access rows off the tracks.

The reviewer found no fault in the hvtp strip (three mixed rows of re8 cells with the kit's inv_1,
tap, fill, decap and conb cells were clean in both decks), in the slope of exactly 1 above the
re12 pfet band, or in the tap implants of re12 taps in flipped rows.

Review of the revised plan
--------------------------

The plan was revised for dense source cells, rail stubs, pins on the grid, the ORFS platform and
the characterisation grids. A reviewer who had no part in it got the requirements and the whole
plan, worked re12_inv_1 through it in a scratch copy, and read the kit's decks and the ORFS and
OpenROAD sources. Findings 17 and 18 belong to the cells and are kept here. Findings 24 to 26
belong to the characteriser and the block, and are kept after the review of the central-cell
changes (19 to 23), because they were taken up when those parts were built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 17
     - Two staggered rows of gate contacts do not fit the re8 channel (0.885 to 1.49 um). licon.14
       and licon.9 leave one 0.17 um cut between 1.075 and 1.245 um, and 0.27 um poly pads side by
       side at the 0.46 um gate pitch are 0.19 um apart, short of poly.2 (0.21 um).
     - high
     - Gate contacts sit in one row at y = 1.16 um. A pad may sit up to 0.04 um off its gate, so
       runs of contacted gates use a pad pitch of 0.48 um, and a gate may be contacted beyond the
       end of its island. Each cell's width bar is set from a trial layout (doc/widths.rst).
     - signoff drc on every re8 and re12 cell; the widths table in doc/widths.rst.
   * - 18
     - Every re12 gate contact was 0.095 um from psdm, where licon.9 asks 0.11 um of poly licon to
       psdm. Neither signoff's KLayout deck nor Magic checks licon.9, so the cells were clean in
       CI while each broke the rule. rules.py held 0.235 um under that name.
     - medium
     - re12's psdm lower edge moved to 2.05 um, and the y map pins the channel track (re8 1.19 um
       to re12 1.87 um), which puts the cut's top edge at 1.92 um. rules.py holds licon.9 as
       0.11 um to psdm, and ``rerow.checks.licon9`` checks every built cell.
     - ``make rules`` on every re8 and re12 cell (its own stage of ``make check``), and
       tests/test_licon9.py with cases at 0.105 um and 0.11 um.


Review of the central-cell changes
----------------------------------

Building re12_clkbuf_8 and re12_fa_1 changed the plan in five places: a breakpoint at the channel
track in the y map with psdm at 2.05 um, rail stubs joined after the stretch, the whole-site
compactor, poly and met1 straps with mcon points in the stick format, and the kit comparison and
Ci placement benches. These changes were given with the requirements and the plan to a fresh
reviewer, who worked scratch cells through the draw, retarget and sign-off steps in a copy of the
project and reported the faults below. Each was fixed with the test named beside it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 19
     - The compactor's side margin looked at bounding boxes only. inv_1 moved one site right
       with A's pad at x = 0.46 um was compacted until the pad sat flush with the side, and a
       VGND li1 stub (merged with the rail, so its box spanned the cell) ended 0.03 um from the
       side. Single-cell DRC and LVS passed, and abutment failed on li.3.
     - medium
     - Every vertical edge of every shape is held half the rule from each side, flush included,
       on each layer with the rail bars taken out.
     - tests/test_compact.py: ``test_inv_1_is_not_compacted_into_its_neighbour``,
       ``test_stub_joined_to_a_rail_keeps_half_the_spacing`` (85 nm kept, 80 nm refused),
       ``test_shape_is_never_moved_flush_with_the_side``.
   * - 20
     - Gate contacts at the 0.48 um pad pitch each carry a 0.37 um npc square, 0.11 um apart,
       where npc.2 asks for 0.27 um. A scratch re8 NAND2 gave one npc.2 error in the kit's deck.
     - medium
     - The draw step closes npc gaps under npc.2 into one shape along the row of contacts.
     - signoff drc on re8_fa_1 and re12_fa_1, and a pytest case with two contacts at the pad
       pitch.
   * - 21
     - The Ci placement row was a ratio with min = 1, printed to four places. Outer 449.985 ps
       against inner 450.000 ps printed 1.0000 and passed, and a variant equal to fa_1 passed too.
     - medium
     - Figures are printed exactly. The binding row is outer minus inner with a least margin of
       1 ps. A 1 ps time step moved no measured delay by more than 0.29 ps.
     - tests/test_benches.py cases at a tie, at 0.999 ps and 1.001 ps, and rounding at the
       clkbuf_8 bounds.
   * - 22
     - A bench whose run failed was absorbed. kit_inv_1 and kit_fa_1 had only stretch rows, so a
       crossing that never happened became a note and spec passed.
     - medium
     - Every command bench prints ``arcs_measured`` and has one binding row on it that is never
       put on the pending list.
     - tests/test_benches.py: a failed run prints no count, and every command bench has exactly
       one such row that no pending key covers.
   * - 23
     - The Ci placement bench read the variant's extracted netlist by path, and nothing rebuilt
       it, so an edited variant was compared in its old form.
     - low
     - ``make variant-netlists`` extracts it again from a fresh layout, and ``make check`` runs it
       as its own stage before the re12 run.
     - the variant-netlists stage of ``make check``.


Review of the revised plan: characteriser and block
---------------------------------------------------

These findings come from the same review of the revised plan as 17 and 18. Finding 24 belongs to
the characteriser, and 25 and 26 to the block.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 24
     - The characterisation budget of 30 core-minutes did not hold for the whole core. SUM of
       re12_fa_1 is non-unate in every input, so 24 to 36 transients per table point, 14 to 21
       core-minutes for that cell alone at two corners, and 40 to 53 core-minutes for the core.
     - medium
     - Multi-output cells use one load index so that each transient serves both outputs, a
       transient carries a falling and a rising edge, and the characteriser prints its transient
       count per cell and corner. The budget is a count, 4,000 transients per corner for the whole
       core. The central cells take 610 per corner (re12_fa_1 480, 12 per table point).
     - the counts printed by the characterise stage of ``make check``, and
       ``test_central_cells_stay_within_their_share_of_transients`` in tests/test_characterise.py.
   * - 25
     - ORFS global placement runs remove_buffers and buffer_ports by default. The re12_clkbuf_8
       on carry in would be removed, port buffers added, and a block's planned cells would no
       longer be the ones routed.
     - high
     - blocks/add4/config.mk sets ``DONT_BUFFER_PORTS = 1`` and ``GPL_TIMING_DRIVEN = 0``, and
       platform/re12/no_resizer.tcl replaces the resizer's repair steps, which would otherwise
       stop because re12 has no data buffer yet.
     - tests/test_block.py compares the count of each master in the routed netlist with the
       planned netlist.
   * - 26
     - ORFS synthesis maps tie cells through TIEHI_CELL_AND_PORT and TIELO_CELL_AND_PORT, and the
       floorplan runs repair_tie_fanout, but re12_tiehilo is not drawn yet.
     - medium
     - add4 enters through ``SYNTH_NETLIST_FILES``, which skips synthesis, and sets
       ``SKIP_REPAIR_TIE_FANOUT = 1``. The tie variables are left unset, with the reason in
       platform/re12/config.mk.
     - the block stage of ``make check``, which runs add4 through ORFS's own make.

Third review of the plan
------------------------

After the central four signed off, the plan was revised for extraction with wire resistance and
body labels, LEF antenna areas, energy and leakage beside the kit, the platform with the resizer,
tie cells and clock tree buffers, registers and a clock tree in rca8, the package in layers and a
new build order. A reviewer who had no part in it got the requirements and the whole plan, worked
cases through the changed parts and ran small checks in a scratch copy. The review numbered its
findings 15 to 19; they are 27 to 31 here. Findings 28, 30 and 31 belong to rca8 and to the
platform with the resizer, which are not built yet, so signoff/pending carries their cover.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 27
     - The kit's reference cells as ``[[cell]]`` entries of signoff/re12.toml become library
       cells, which fails original, lef and liberty. Left as bench cells, they are extracted
       with capacitance only, so every ratio sets our netlist with resistance beside the kit's
       without.
     - high
     - The kit's cells have a configuration of their own, signoff/kit.toml, which is only passed
       to ``signoff extract ... --to build/extracted/kit``. The benches read those netlists by
       path, and each bench's ``cell`` key names only our cell.
     - the kit comparison benches at tt and ss in every run of signoff/re12.toml, and the bench
       tests in tests/test_benches.py that refuse a kit netlist without a resistor.
   * - 28
     - CTS with both clock buffers in its list chose clkbuf_8 for the root and the sinks, so
       rca8 would lack re12_clkbuf_16 and fail routed's "uses every row cell". CTS's own buffers
       and dummy loads also break a count test by master.
     - medium
     - re12_clkbuf_16 is the named root, the count test accepts clock buffers by their role,
       and a test checks that the routed netlist holds every row cell before signoff runs.
     - rca8's count test and signoff routed on rca8 (pending, ``library:block:rca8``). For add4
       and add32 the count tests in tests/test_block.py and tests/test_add32.py already check
       every row cell before signoff runs.
   * - 29
     - re12_fa_1 at ss takes 0.49 s a transient with resistance against 0.24 s without, so
       4,000 transients a corner would cost about 65 core-minutes for both corners, against 40
       budgeted.
     - medium
     - The budget is 2,000 transients a corner on the netlists with resistance. The characteriser
       refuses a larger plan before it starts ngspice, and prints its transient count and its
       ngspice seconds for each cell and corner.
     - ``test_budget_at_the_limit_passes`` and
       ``test_budget_one_past_the_limit_fails_in_either_order`` in tests/test_characterise.py,
       ``test_central_cells_stay_within_their_share_of_transients`` (610 a corner, within a
       third of the budget), and the counts printed by the library stage of every CI log.
   * - 30
     - Icarus prints "Timing checks are not supported" for every ``$setup`` and ``$hold``, so a
       runner that fails on any compiler message fails on the flip-flop model, and inputs that
       change on the clock edge race the delayed clock with no X to show it.
     - low
     - The testbench changes inputs on the falling edge, the runner accepts exactly that warning,
       and setup and hold are held by OpenSTA alone.
     - the rca8 exhaustive test with a planted netlist that must still fail (pending,
       ``library:study:exhaustive``).
   * - 31
     - Dropping SKIP_REPAIR_TIE_FANOUT makes repair_tie_fanout create one re12_tiehilo per
       constant pin, so a planned count no longer holds.
     - low
     - Structural blocks keep ``SKIP_REPAIR_TIE_FANOUT = 1``.
     - add4 and add32 set it in their config.mk, and their count tests compare every master with
       the plan. rca8's count test carries it on (pending, ``library:block:rca8``).

Two more faults were found while the resistance work was built. They are kept here with their
cover.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 32
     - Routed in blocks that were not planned around it, re12_fa_1 failed DRC (mcon.2 in Magic,
       ct.2 in KLayout): the router dropped an mcon on pin B's li1 0.06 um from the cell's own B
       mcon, which the LEF did not show.
     - high
     - The LEF writer keeps a router from placing such a cut; doc/lef.rst gives the choice.
     - the dense block add32 through signoff's routed check in CI, and the LEF writer's planted
       hidden-cut cases in tests/test_lef.py.
   * - 33
     - A stick with a 0.70 um nfet against the 0.65 um re8 band drew with exit 0, and only
       signoff's DRC caught it (li.5, licon.14, poly.4).
     - medium
     - draw refuses a stack wider than its band, naming the stack and the band.
     - ``test_stack_past_its_band_is_refused_by_draw`` (0.655, 0.70 and 0.675 um) and
       ``test_stack_that_fills_its_band_is_drawn`` in tests/test_draw.py.

Liberty between its index points
--------------------------------

OpenSTA reads a table bilinearly between its index points, and the first tables held only at
those points. The plan was changed to per-cell grids that hold between them and to a bench that
shows it. A reviewer who had no part in the change got the requirements and the changed plan, and
worked cases through it with the characteriser's own code on the netlists with resistance.
Finding 34 is the fault itself, and 35 to 38 are the review's.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 34
     - The 5 by 5 tables were up to 19% optimistic between index points (re12_inv_1 fall at
       0.651 ns and 4.5 fF, tt).
     - high
     - Denser grids for each cell, from sweeps.
     - the between-point benches at tt and ss.
   * - 35
     - The kit's seven transitions cannot make re12_inv_1 hold with any load count. Its fall at
       0.988 ns and 2.2 fF is 2.55 ps off against 2 ps, and more loads leave a grid load inside
       the failing band.
     - high
     - A grid may add the geometric midpoint of two neighbouring kit points. re12_inv_1 takes
       0.4286 and 0.988 ns, and re12_fa_1 takes 0.4286 ns.
     - ``between_inv_1`` and ``between_fa_1`` rows; the cell file cases midpoints.toml and
       off_grid.toml in tests/test_characterise.py.
   * - 36
     - At 7 by 7 for every cell, the planned core needs about 2,800 transients a corner against
       the cap of 2,000.
     - high
     - Grids are set per cell, and the central four take 610 a corner, within their third of the
       cap. The rest of the core does not fit at this density without cheaper transients, which
       stays open.
     - ``test_central_cells_stay_within_their_share_of_transients``; the pending row
       ``library:budget:core``.
   * - 37
     - The between-point benches over the whole core at 7 by 7 cost 69 to 96 core-minutes, past
       CI's 60 minutes on two cores. For the central four they add about 26.
     - high
     - For the central four, per-cell grids, measured in a clean-clone run on two cores. For the
       whole core, open with 36.
     - the stage times in the README; the pending row ``library:budget:core``.
   * - 38
     - The rows that count the items compared kept the 5 by 5 counts, so a table that fell back
       to 5 by 5 would still pass them.
     - low
     - Each count follows its cell's grid.
     - ``test_item_rows_match_the_cell_files`` in tests/test_between.py.

Two more faults were found, one in the documents and one in the characteriser.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 39
     - At 1.60 V the cells slow down when cold, so the ss file (100 C) does not bound a slow part
       at room temperature.
     - medium
     - The README says so. No cold corner is characterised.
     - the README's Characterisation section.
   * - 40
     - Each rise followed a fall on one cell. re12_fa_1's COUT rise at ss came out 3% narrower,
       1.08 times the allowance between points.
     - medium
     - Every edge on its own copy, from the operating point.
     - the between-point benches.
