Comparison with the kit's cells
===============================

We set each central cell beside its twin in sky130_fd_sc_hd and simulate both in the same ngspice
run, each from the netlist that ``signoff extract`` writes for it. The kit's cells are extracted
by the same command, so both sides carry Magic's capacitance and neither carries the kit's
characterisation netlist. Most rows are stretch rows of ``signoff/re12.toml``. They are printed in
every sign-off run and gate nothing. The binding rows are the arc count of each bench and the three
rows of re12_clkbuf_8, both described below.

How it is measured
------------------

Each pair is its own command bench (``kit_inv_1``, ``kit_clkbuf_8``, ``kit_fa_1``), run by
``python3 -m benches.kit_compare PAIR`` at tt (1.80 V, 25 C) and ss (1.60 V, 100 C). signoff hands
the bench its model header and the extracted netlists of both cells, because both are listed in
the bench's ``cell`` key. One transient per corner carries every point of both cells.

The input is a straight ramp whose 20 to 80% time is 0.1 ns. It rises once and falls once, 5 ns
apart, so every output settles within 10% of its rail before the next edge. Delay is taken from
50% of the input to 50% of the output, and rise and fall name the output's edge, as in Liberty.
There are two load points.

==================  ==========================================================================
point               load on the output
==================  ==========================================================================
stated              a 50 fF capacitor
fanout of four      four copies of the same cell, driven on the measured input, with their
                    other inputs at the same state as the cell under test
==================  ==========================================================================

For the adders the arc is CI to COUT (CIN to COUT on the kit's fa_1) with A high and B low, so
COUT follows the carry in. The waveform is sampled at least every 10 ps and the crossings are
interpolated linearly between samples. A crossing that does not happen, an output that does not
settle, an ngspice error or a short transient makes the bench exit non-zero and print nothing.

A stretch row without its figure is only a note in signoff's report, so a bench with nothing but
stretch rows could fail to run and still leave the spec check passing. Every bench therefore
prints ``arcs_measured``, the count of arcs whose rise and fall were both measured, and a binding
row asks for the full count (4 for a pair, two cells at two load points). Only a finished run
prints it, so a bench that cannot run fails its row. These rows must never go on
``signoff/pending``, where they would hide that failure.

Every figure is printed as the shortest decimal that reads back as the same double (Python's
``repr``), so nothing is rounded. Rounded to four places, a ratio of 1.00004 would print as 1.0000
and meet ``max = 1``.

To see how far the time step moves a delay, we ran the ``kit_inv_1`` and ``kit_clkbuf_8`` benches by
hand at tt and ss with a 1 ps step in place of 10 ps, on the model headers and netlists of the run
below. No delay moved by more than 0.29 ps.

Areas come from the LEF SIZE of each cell (our committed LEF, the kit's library LEF). Our rows
are 1.5 times as tall as the kit's, so an area ratio of 1.5 means the same width in sites.

Results
-------

Every figure below comes from one run: the signoff-re12 stage of ``.ci/run`` (``signoff run
signoff/re12.toml``, signoff 1.6c) on a clean clone of the commit that made re12_fa_1 a 19-site
complementary adder, under ``taskset -c 0,1``, with re12_inv_1, re12_tap, re12_clkbuf_8 and re12_fa_1 in the
library. The figures are those of ``build/signoff/re12/spec/values.csv`` rounded for the tables.

Delays at the stated point (0.1 ns input, 50 fF), in ps:

=============  ===========  ====  ======  =======  =======  ===========
cell           arc          edge  corner  ours     kit's    ratio
=============  ===========  ====  ======  =======  =======  ===========
inv_1          A to Y       rise  tt      261.5    432.9    0.604
inv_1          A to Y       fall  tt      131.4    207.5    0.633
inv_1          A to Y       rise  ss      326.4    585.9    0.557
inv_1          A to Y       fall  ss      182.4    300.9    0.606
clkbuf_8       A to X       rise  tt      120.3    172.3    0.698
clkbuf_8       A to X       fall  tt      128.5    196.1    0.656
clkbuf_8       A to X       rise  ss      161.3    256.4    0.629
clkbuf_8       A to X       fall  ss      169.3    278.1    0.609
fa_1           CI to COUT   rise  tt      343.7    536.5    0.641
fa_1           CI to COUT   fall  tt      374.5    627.3    0.597
fa_1           CI to COUT   rise  ss      470.5    787.4    0.598
fa_1           CI to COUT   fall  ss      528.1    1024.2   0.516
=============  ===========  ====  ======  =======  =======  ===========

Delays at fanout of four (0.1 ns input), in ps:

=============  ===========  ====  ======  =======  =======  ===========
cell           arc          edge  corner  ours     kit's    ratio
=============  ===========  ====  ======  =======  =======  ===========
inv_1          A to Y       rise  tt      108.7    130.4    0.833
inv_1          A to Y       fall  tt      64.9     70.3     0.924
inv_1          A to Y       rise  ss      126.7    162.2    0.781
inv_1          A to Y       fall  ss      85.3     93.0     0.917
clkbuf_8       A to X       rise  tt      106.8    136.9    0.780
clkbuf_8       A to X       fall  tt      115.0    162.7    0.707
clkbuf_8       A to X       rise  ss      143.0    204.3    0.700
clkbuf_8       A to X       fall  ss      148.4    225.6    0.658
fa_1           CI to COUT   rise  tt      256.4    302.1    0.849
fa_1           CI to COUT   fall  tt      323.8    479.7    0.675
fa_1           CI to COUT   rise  ss      354.3    456.8    0.776
fa_1           CI to COUT   fall  ss      453.8    793.4    0.572
=============  ===========  ====  ======  =======  =======  ===========

Areas, in um2:

=============  =======  =======  =======
cell           ours     kit's    ratio
=============  =======  =======  =======
inv_1          5.6304   3.7536   1.50
clkbuf_8       20.6448  13.7632  1.50
fa_1           35.6592  20.0192  1.78
=============  =======  =======  =======

Our inverter is faster than the kit's at the stated point because its devices are wider (an nfet
of 1.14 um and a pfet of 1.32 um, against 0.65 um and an hvt pfet of 1.00 um). At fanout of four
the load grows with the input capacitance, and the gap narrows to 8 to 22%.

re12_fa_1 carries its carry in 36 to 48% faster than the kit's fa_1 at the stated point and 15 to
43% faster at fanout of four. Its logic devices are 0.74 um (n) and 0.83 um (p) against the kit's
0.42 um, and its output inverter is 1.14 um and 1.32 um against 0.65 um and 1.00 um. It is also
19 sites wide against the kit's 16, so its area is 1.78 times the kit's where the same width would
give 1.5. doc/widths.rst gives the reason, and signoff/pending keeps the width as an open item.

re12_clkbuf_8
-------------

Three rows of the ``kit_clkbuf_8`` bench are binding. At the stated point, at tt and ss, the A to X
delay of re12_clkbuf_8 must be no larger than the kit's on each edge (``ratio_rise`` and
``ratio_fall`` at most 1), and the difference of rise and fall over their mean must be at most
10%. In the run above re12_clkbuf_8 is 30 to 39% faster than the kit's cell at the stated
point, and its rise and fall are 6.6% apart at tt and 4.9% at ss. Note that the kit's own clkbuf_8 misses that balance at tt, where
its rise and fall are 13% apart.

Cross-check with the kit's Liberty
----------------------------------

The bench's measurement of sky130_fd_sc_hd__inv_1 at the stated point and tt is compared with the
kit's Liberty for tt_025C_1v80, which OpenSTA reads and evaluates at the same 0.1 ns input and
50 fF load. ``make liberty-crosscheck`` runs it, and the pytest suite calls that target. Each edge
must lie within a factor of 1.4 of the Liberty value.

====  =======  ========  =====
edge  ngspice  Liberty   ratio
====  =======  ========  =====
rise  432.9    339.7     1.274
fall  207.5    214.5     0.967
====  =======  ========  =====

The rise is 27% slower in ngspice than in the kit's Liberty, while the fall agrees within 4%. We
have not traced the cause. The band of 1.4 still catches a factor of 2 on either edge, and because
the inverter's rise and fall differ by a factor of 1.6 in the Liberty, a swapped pair lands at
0.61 and 2.02 and fails on both edges. The script also fails if the swapped pair would pass.

Ci placement
------------

The ``ci_placement`` bench measures CI to COUT of re12_fa_1 against the variant re12_fa_1_ciouter,
which has the CI device on the rail side of both networks. Each is measured as the third of four
adders of its own kind that ripple CI to COUT, with A high and B low on every adder and the SUM
outputs open. The same ramp drives both chains in one transient per corner.

The binding row takes the mean of rise and fall of each adder and asks that the variant be slower
by at least 1 ps (``outer_minus_inner_ps`` at least 1) at tt and ss. A tie, or a variant that is
identical to re12_fa_1, gives 0 and fails. The margin is 1 ps because the delays move by up to
0.29 ps with the time step, as measured above, so a smaller difference is not a measured one. The
ratio of the two means (``outer_over_inner``) is printed beside it as a stretch row. The bench also
has its arc count row, which asks for both chains.

The variant's netlist is read from ``build/extracted/re12_fa_1_ciouter.spice``, which ``signoff
extract signoff/variants.toml`` writes, and the bench fails when it is missing. The build extracts
it again before every re12 sign-off run, so the bench never reads a netlist of an older layout. The
bench does not compare file times, because signoff copies the project for its fault runs, so file
times there say nothing about which file is newer.

In the run named above the variant is slower at both corners, so the row is met. Delays in ps:

======  ==========  ==========  ==========  ==========  ==========  ==========  ===========
corner  inner rise  inner fall  outer rise  outer fall  inner mean  outer mean  outer minus
                                                                                inner
======  ==========  ==========  ==========  ==========  ==========  ==========  ===========
tt      157.7       241.8       178.4       316.0       199.8       247.2       47.5
ss      240.1       351.1       278.4       455.6       295.6       367.0       71.4
======  ==========  ==========  ==========  ==========  ==========  ==========  ===========

The variant is 24% slower at both corners. Note that the two layouts differ in a little more than
the carry stage. Both are 19 sites wide and share the sum stage's gate order, but in the variant
one p contact column of the sum stage has plain li1 where fa_1 has a short wide piece, and the
COUT inverter takes COBAR from a met1 drop where fa_1 uses li1. The bench measures the two layouts
as drawn, so a small part of the difference may come from that wiring and not from the CI device's
place alone. We have not separated the two.

Liberty tables beside the kit's
-------------------------------

Once the characteriser has written our Liberty, the tables of re12_inv_1 and re12_clkbuf_8 can be
read point by point beside those of sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__clkbuf_8 in the
kit's Liberty of the same corner (tt_025C_1v80 and ss_100C_1v60). The script

::

    python3 -m rerow.views.kit_ratio lib/re12__tt_025C_1v80.lib lib/re12__ss_100C_1v60.lib

divides each entry of our cell_rise and cell_fall tables (A to Y, A to X) by the kit's entry at the
same input transition and load. For each cell, edge and corner it prints the number of points
compared, how many of them needed interpolation in the kit's table, and the median, least and
greatest ratio. A ratio below 1 means our cell is faster at that point. The script fails when a cell
or its arc is missing on either side, when the two arcs have different timing senses, or when our
file and the kit's name different corners.

At tt our transition index is five of the kit's seven points, so every transition is shared. The
kit's ss tables use another transition index (0.01 to 5 ns), which shares only 0.01 ns with ours.
Our load index runs from 0.5 fF to our own max_capacitance, so apart from 0.5 fF our loads fall
between the kit's at both corners. Wherever a point is not shared, the kit's table is interpolated
linearly between its neighbouring points on each index, and the point is counted as interpolated.
Points beyond the kit's table are left out and never extrapolated, so the points column can be less
than 25.

To show how much the interpolation itself can move a ratio, the last column takes each inner point
of the kit's own table, interpolates it from its two neighbours on either index across a double
step, and gives the least and greatest error. Our points sit within a single step of the kit's, so
we expect the error in the ratios to be smaller than this. The column depends on the kit's tables
alone. In a run of the script at this commit the double step fell below the kit's value by up to
17.4% (the inverter's rise at ss) and 13.0% (clkbuf_8), and never rose above it by more than 1.3%. A
single ratio at an interpolated point can therefore be off by several percent.

A slow input into a light load can give a delay of zero or less, because the output crosses its
50% point before the input does. A ratio means nothing there, so such points are counted in their
own column and left out of the median, least and greatest.

The table below is the script's output on lib/ at the commit that added the characteriser's
Liberty files (our tables at tt and ss against the kit's tt_025C_1v80 and ss_100C_1v60).

========  ====  ======  ======  ============  ============  ======  =====  ========  ===============
cell      edge  corner  points  interpolated  not positive  median  least  greatest  kit's own error
========  ====  ======  ======  ============  ============  ======  =====  ========  ===============
inv_1     rise  tt      25      20            0             0.817   0.743  0.960     -10.8 to +1.3%
inv_1     fall  tt      24      20            1             0.654   0.202  0.788     -15.4 to +0.5%
clkbuf_8  rise  tt      25      20            0             0.623   0.556  0.673     -9.9 to +0.3%
clkbuf_8  fall  tt      25      20            0             0.626   0.479  0.752     -7.9 to +0.6%
inv_1     rise  ss      25      24            0             0.720   0.625  0.861     -17.4 to +1.1%
inv_1     fall  ss      25      24            0             0.567   0.393  0.699     -12.9 to +1.0%
clkbuf_8  rise  ss      25      24            0             0.516   0.457  0.606     -12.8 to +0.6%
clkbuf_8  fall  ss      25      24            0             0.528   0.412  0.656     -13.0 to +0.3%
========  ====  ======  ======  ============  ============  ======  =====  ========  ===============

Our cells are faster than the kit's at every point compared, by a median of 18 to 48%. The one
point left out is re12_inv_1's fall at 1.5 ns and 0.5 fF, where our delay is -16.1 ps and the
kit's 31.7 ps. Our inverter's nfet is the stronger device, so its output falls through 50%
before a slow input reaches 50%.
