Energy and leakage beside the kit
=================================

We set the internal energy, the leakage and the input capacitance of each central cell beside
those of its twin in sky130_fd_sc_hd. Every figure is read from the two Liberty files, ours in
lib/ and the kit's for the same corner, so the study costs no simulation. Once, at one point, a
second ngspice run checks that both files are read the right way round, with the right sign and
unit, from the right edge and with the load's energy taken off.

``python3 -m rerow.views.energy lib/re12__tt_025C_1v80.lib lib/re12__ss_100C_1v60.lib`` prints the
study, and ``make energy`` runs it together with the second simulation
(``python3 -m benches.energy_check``).

The pairs
---------

=============  ==========  =========================  ============  =====================
ours           arc         kit's twin                 kit's arc     kit's outputs read
=============  ==========  =========================  ============  =====================
re12_inv_1     A to Y      sky130_fd_sc_hd__inv_1     A to Y        Y
re12_clkbuf_8  A to X      sky130_fd_sc_hd__clkbuf_8  A to X        X
re12_fa_1      CI to COUT  sky130_fd_sc_hd__fa_1      CIN to COUT   COUT, or COUT and SUM
=============  ==========  =========================  ============  =====================

Leakage is ``cell_leakage_power`` of each cell, which in both files is the mean over the input
states. Input capacitance is the ``capacitance`` of the arc's input pin.

Energy over a rise and a fall
-----------------------------

A Liberty ``internal_power`` table holds the energy that a cell draws from its supplies for one
output edge, less the energy that ends up in the load. The two files take the load's energy off in
different ways. Our characteriser takes the whole CV^2 of the load from the rising output edge, so
our falling edge holds only what the cell itself burns. The kit's files take half of CV^2 from
each edge, so its falling edge goes negative as the load grows. At 0.181 pF the kit's inv_1 has
0.298 pJ rising and -0.294 pJ falling, and half of CV^2 is 0.294 pJ. Only the sum over a rise and
a fall is the same quantity in both files, so that sum is what the study compares.

The point is 0.1224745 ns input transition and 50 fF load. The transition is one of the kit's
seven points, which every table of ours holds, so no table is interpolated in that direction. 50 fF lies
between load points in every table of both files, and the study interpolates linearly between the
two loads around it. That is close to exact here, because the energy of a table row is nearly
linear in the load (the kit's rows are dominated by the half CV^2). The command states which files
were interpolated, and a point outside any table's index fails instead of being extrapolated.

The adder needs care. Where a CI edge switches both outputs of re12_fa_1, our file gives the whole
energy of that edge to each output pin (the README's paragraph on the energy tables gives the
reason). So our COUT table already holds the energy of the whole cell for a CI edge, SUM included,
and our SUM table must not be added to it. The kit's file does not say how it shares such an edge
between its pins, nor which side state its tables hold, so the study prints the kit's adder twice:
with COUT alone and with COUT and SUM added. The second simulation below shows that neither reading
matches the kit's cell. A to SUM is left out, because our SUM table is a mean over side states in
which COUT sometimes switches and sometimes does not, and the kit's table names no state.

Units
-----

Each file's header gives its units, and the command reads them from there instead of assuming the
kit's. Leakage is in ``leakage_power_unit`` and capacitance in ``capacitive_load_unit``. Liberty
gives no unit of its own for internal energy. It follows from the other units, and we read it two
ways: ``capacitive_load_unit`` times ``voltage_unit`` squared, and ``voltage_unit`` times
``current_unit`` times ``time_unit``. A file whose two readings differ fails. All four files give
1 pF, 1 V, 1 mA and 1 ns, so both readings give 1 pJ, and leakage is in nW. The kit's own tables
confirm the energy unit, since their falling edge at the largest load is minus half of CV^2 in pJ.

Results
-------

These figures come from ``make energy`` at commit 9be7bae of main, on the committed
Liberty of lib/ (characterised on the netlists with wire resistance) and the kit's Liberty files
in $PDK_ROOT. Energy is the sum of rise and fall at the point above. Ratios are ours over the
kit's.

====================  ======  ===========  ===========  =====  =============  ============  ======  =========  =========  =====
pair                  corner  energy ours  energy kit   ratio  leakage ours   leakage kit   ratio   input      input      ratio
                              (fJ)         (fJ)                (nW)           (nW)                  ours (fF)  kit (fF)
====================  ======  ===========  ===========  =====  =============  ============  ======  =========  =========  =====
inv_1                 tt      9.64         5.42         1.78   0.2804         0.0053        52.63   3.68       2.30       1.60
clkbuf_8              tt      106.10       89.92        1.18   2.5217         0.0072        350.73  8.61       3.92       2.20
fa_1                  tt      87.91        43.34        2.03   1.0717         0.0073        146.82  7.74       4.52       1.71
fa_1, kit COUT + SUM  tt      87.91        86.58        1.02   1.0717         0.0073        146.82  7.74       4.52       1.71
inv_1                 ss      8.21         5.05         1.63   1.4365         4.0264        0.36    3.62       2.24       1.61
clkbuf_8              ss      85.89        74.40        1.15   12.9055        10.7547       1.20    8.49       3.94       2.16
fa_1                  ss      71.36        32.37        2.20   6.2110         9.6992        0.64    7.63       4.40       1.73
fa_1, kit COUT + SUM  ss      71.36        64.70        1.10   6.2110         9.6992        0.64    7.63       4.40       1.73
====================  ======  ===========  ===========  =====  =============  ============  ======  =========  =========  =====

Our cells take more energy per cycle and load their inputs more than the kit's, because their
devices are wider (the comparison with the kit's cells gives the widths) and their wires are longer in a row
1.5 times as tall. The input capacitance ratio of 1.6 to 2.2 is the price of the speed that the
kit comparison shows.

The leakage at tt is 50 to 350 times the kit's. Every pfet of the kit's cells is
pfet_01v8_hvt, while ours are pfet_01v8, as the specification asks. In the input state where the
pfet is off, re12_inv_1 leaks 0.557 nW against the kit's 0.0105 nW. At ss the ratio drops below 1
for the inverter and the adder, but that comes from the kit's ss file, not from our cells. The
second simulation gives 0.0077 nW for the kit's inv_1 at ss with the kit's own ss models, where
its file says 4.03 nW, about 500 times as much. Its tt file agrees with ngspice within 12%. The
kit's ss leakage should therefore not be read as a measure of its cells.

Second simulation
-----------------

``benches/energy_check.py`` simulates four cells in one ngspice run at tt (1.80 V, 25 C) with the
kit's combined models, ``set num_threads=1``: re12_inv_1 and re12_fa_1 on the netlists that
``signoff extract signoff/re12.toml`` writes for them, and sky130_fd_sc_hd__inv_1 and __fa_1 as the
configuration signoff/kit.toml extracts them (with ``parasitics = "rc"``, like ours). A second run holds the kit's
inv_1 as its own SPICE file gives it, in libs.ref/sky130_fd_sc_hd/spice, since it shares the
subcircuit name with the extracted cell. A third run gives the leakage of both inverters at ss.

==================  ===========================================================================
setting             value
==================  ===========================================================================
supply              one source per cell, on VPWR and VPB, so each cell's supply current is its own
input               a straight ramp whose 20 to 80% time is 0.1224745 ns, rising at 0.2 ns and
                    falling 3 ns later
load                50 fF on every output (Y, or COUT and SUM)
adder side inputs   A high and B low, so COUT follows the carry in and SUM is its inverse
leakage             supply power at an operating point with the input low and with it high
edge energy         the supply power integrated over the 3 ns after each input edge, less the
                    leakage of the state after the edge times 3 ns
time step           at most 1 ps
==================  ===========================================================================

Every output must cross 50% in its window and end it within 2% of its rail. The leakage taken off
is below 0.01 fJ per window, so its share does not matter at this point.

From the two edge energies the bench forms what each file would hold. The rise plus fall is the
energy of both edges less the CV^2 of every output, since each output rises once per cycle, and it
does not depend on how a file shares the load. The rise minus fall does. For ours the whole CV^2
of an output comes off the edge on which it rises. For re12_fa_1 that means one CV^2 off each
edge, since COUT rises with CI and SUM rises as CI falls. For the kit's inverter half of CV^2 comes
off each edge. A file that swapped its rise and fall tables would flip the sign of the rise minus
fall, and a file that added CV^2 instead of taking it off would be 2CV^2 (324 fJ) over on the sum,
so both figures are compared.

The band is 1.1 either way for our cells and 1.35 for the kit's. Our cells run on the netlists they
were characterised on and agree within 3%. This still catches bookkeeping errors (a factor, a sign,
an edge) in the characteriser, though not an error in the models, which both runs share. The
kit's inverter was characterised by the kit's own flow on a netlist we do not have, and ngspice
on the extracted cell gives 25% more than its sum, so it gets the 1.35 that signoff's arcs check allows
for energy. A halved sum would then read 2.50 and a doubled one 0.62, both outside. The leakage and
the input capacitance of both inverters are held to the same bands at tt, and our inverter's leakage
also at ss.

Results of ``make energy`` at commit 9be7bae, in the same run as the study above (the whole target
took 19 s):

=======================================  =========  ===========  =======  =======  =====  =============
arc                                      netlist    figure       ngspice  Liberty  ratio  band
                                                                 (fJ)     (fJ)
=======================================  =========  ===========  =======  =======  =====  =============
re12_inv_1 A to Y                        ours       rise + fall  9.86     9.64     1.023  0.909 to 1.10
re12_inv_1 A to Y                        ours       rise - fall  11.48    11.29    1.017  0.909 to 1.10
sky130_fd_sc_hd__inv_1 A to Y            kit        rise + fall  6.77     5.42     1.248  0.741 to 1.35
sky130_fd_sc_hd__inv_1 A to Y            kit        rise - fall  169.53   169.24   1.002  0.741 to 1.35
re12_fa_1 CI to COUT                     ours       rise + fall  87.86    87.91    0.999  0.909 to 1.10
re12_fa_1 CI to COUT                     ours       rise - fall  -21.60   -20.45   1.056  0.909 to 1.10
sky130_fd_sc_hd__inv_1 A to Y            kit SPICE  rise + fall  3.81     5.42     0.703  printed only
sky130_fd_sc_hd__inv_1 A to Y            kit SPICE  rise - fall  168.65   169.24   0.997  printed only
sky130_fd_sc_hd__fa_1 CIN to COUT        kit        rise + fall  56.39    43.34    1.301  printed only
sky130_fd_sc_hd__fa_1 CIN to COUT + SUM  kit        rise + fall  56.39    86.58    0.651  printed only
=======================================  =========  ===========  =======  =======  =====  =============

======================  ======  =================  =======  =======  =====  =============
cell                    corner  figure             ngspice  Liberty  ratio  band
======================  ======  =================  =======  =======  =====  =============
re12_inv_1              tt      leakage (nW)       0.2804   0.2804   1.000  0.909 to 1.10
re12_inv_1              tt      input (fF)         3.6847   3.6836   1.000  0.909 to 1.10
sky130_fd_sc_hd__inv_1  tt      leakage (nW)       0.0047   0.0053   0.882  0.741 to 1.35
sky130_fd_sc_hd__inv_1  tt      input (fF)         2.4231   2.3020   1.053  0.741 to 1.35
re12_inv_1              ss      leakage (nW)       1.4365   1.4365   1.000  0.909 to 1.10
sky130_fd_sc_hd__inv_1  ss      leakage (nW)       0.0077   4.0264   0.002  printed only
======================  ======  =================  =======  =======  =====  =============

Every judged row lies inside its band, so the run ends with ``energy check: PASS``.

Four rows are printed and not judged. The kit's own SPICE file gives the transistors no drain
and source areas, so it leaves out their junction capacitance, and the kit's inverter then burns
30% less per cycle than its Liberty says. On the extracted cell it burns 25% more. The two
netlists bracket the kit's file, and the extracted one is the one that both sides of every other
comparison use, so it is the one that is judged. The rise minus fall agrees within 0.3% on both
netlists, since it is dominated by the load.

The kit's fa_1 burns 56.4 fJ per carry in cycle with A high and B low, which lies between its COUT
table alone (43.3 fJ) and its COUT and SUM tables added (86.6 fJ). Its file therefore holds neither
the whole edge on one pin nor a clean split between the two. Against ngspice on both adders, ours
burns 87.9 fJ against the kit's 56.4 fJ, a ratio of 1.56. That is the fairer figure for the adder,
and the study's 2.03 (COUT alone) and 1.02 (COUT and SUM) bracket it.

Tests
-----

``tests/test_energy.py`` holds the study to hand-worked values on small invented Liberty files in
tests/cases/energy/, one laid out like ours and one like the kit's. It covers a point on the grid,
a load and a transition just inside and just outside a table, ratios above and below 1, the adder's
carry in group wherever it stands among the others, and the kit's adder with and without SUM. A
missing pin, table, cell or unit, a doubled group, a transposed template, a garbled file, a file in
fF and fJ, units that disagree, and a corner named nokit all fail or read as documented. The second
simulation's judgement is tested on doctored figures: a swapped sense, swapped edges, a factor of 2
either way, a ratio just inside and just past each end of the band, unlike signs and a zero. The
suite also runs ``make energy`` and checks the kit's inverter in the printed table against a
value worked by hand from the kit's file.
