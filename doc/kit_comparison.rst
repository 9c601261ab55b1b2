Comparison with the kit's cells
===============================

We set each central cell beside its twin in sky130_fd_sc_hd and simulate both in the same ngspice
run, each from the netlist that ``signoff extract`` writes for it with wire resistance and
capacitance (``parasitics = "rc"``). Neither side carries the kit's characterisation netlist, and
both carry the same kind of parasitics. The same run simulates both cells again from netlists with
capacitance only, so that we can see how much wire resistance slows each of them. Most rows are
stretch rows of ``signoff/re12.toml``. They are printed in every sign-off run and gate nothing.
The binding rows are the arc count of each bench and the three rows of re12_clkbuf_8, both
described below.

How it is measured
------------------

Each pair is its own command bench (``kit_inv_1``, ``kit_clkbuf_8``, ``kit_fa_1``), run by
``python3 -m benches.kit_compare PAIR`` at tt (1.80 V, 25 C) and ss (1.60 V, 100 C). Only our cell
is in the bench's ``cell`` key, so signoff hands the bench its model header and our cell's netlist
from the library's own extraction. The other three netlists are named on the bench's command line
and read by path.

==========================  ==================================================  ==========
netlist                     written by                                          parasitics
==========================  ==================================================  ==========
our cell                    signoff, from signoff/re12.toml                     rc
the kit's cell              ``signoff extract signoff/kit.toml``                rc
                            ``--to build/extracted/kit``
both, capacitance only      ``signoff extract signoff/c-only.toml``             c
                            ``--to build/extracted/c``
==========================  ==================================================  ==========

signoff/kit.toml lists the kit's three cells with the kit's GDS and SPICE, and signoff/c-only.toml
lists those and our three cells. Both are only ever passed to ``signoff extract``, never to
``signoff run``. ``make variant-netlists`` writes both sets of netlists, and CI runs it before the
re12 sign-off run, so they are remade from every new layout. The kit's cells cannot simply be named
in the bench's ``cell`` key, because signoff hands such a cell with capacitance only. Nor can they
be [[cell]] entries of signoff/re12.toml, which would make them library cells and fail original,
lef and liberty.

One transient per corner carries every point of all four netlists. ngspice takes one definition of
each subcircuit name, so the bench writes a copy of each capacitance-only netlist into its run
folder with the subcircuit renamed (``re12_inv_1__c``) and includes the copy.

The bench refuses a netlist that should carry resistance and holds no resistor, and a
capacitance-only netlist that holds one. It also refuses a capacitance-only netlist whose devices
(model, w, l and the other parameters, with the nodes left out) differ from those of the same cell
with resistance, which is what a netlist left from an older layout shows. A missing file fails as
well. The Ci placement bench and the Liberty cross-check refuse a netlist without resistors in the
same way.

The input is a straight ramp whose 20 to 80% time is 0.1 ns. It rises once and falls once, 5 ns
apart, so every output settles within 10% of its rail before the next edge. Delay is taken from
50% of the input to 50% of the output, and rise and fall name the output's edge, as in Liberty.
There are two load points.

==================  ==========================================================================
point               load on the output
==================  ==========================================================================
stated              a 50 fF capacitor
fanout of four      four copies of the same cell from the same netlist, driven on the measured
                    input, with their other inputs at the same state as the cell under test
==================  ==========================================================================

For the adders the arc is CI to COUT (CIN to COUT on the kit's fa_1) with A high and B low, so
COUT follows the carry in. The waveform is sampled at least every 10 ps and the crossings are
interpolated linearly between samples. A crossing that does not happen, an output that does not
settle, an ngspice error or a short transient makes the bench exit non-zero and print nothing.

For each cell, point, edge and corner the bench prints the delay with resistance over the delay
with capacitance only (``ours_rc_over_c_rise``, ``kit_rc_over_c_rise``), and the first over the
second (``rc_over_c_ratio_rise``). That last row is a stretch row with ``max = 1``, so signoff's
report marks it missed wherever resistance costs our cell more than the kit's.

A stretch row without its figure is only a note in signoff's report, so a bench with nothing but
stretch rows could fail to run and still leave the spec check passing. Every bench therefore
prints ``arcs_measured``, the count of arcs whose rise and fall were both measured, and a binding
row asks for the full count (8 for a pair, four netlists at two load points). Only a finished run
prints it, so a bench that cannot run fails its row. These rows must never go on
``signoff/pending``, where they would hide that failure.

Every figure is printed as the shortest decimal that reads back as the same double (Python's
``repr``), so nothing is rounded. Rounded to four places, a ratio of 1.00004 would print as 1.0000
and meet ``max = 1``.

To see how far the time step moves a delay, we ran the ``kit_inv_1``, ``kit_clkbuf_8`` and
``ci_placement`` benches by hand at tt and ss with a 1 ps step in place of 10 ps, on the model
headers and netlists of the run below. No delay moved by more than 0.32 ps (re12_clkbuf_8 at
fanout of four, rise, tt), and no ratio of resistance by more than 0.001.

Areas come from the LEF SIZE of each cell (our committed LEF, the kit's library LEF). Our rows
are 1.5 times as tall as the kit's, so an area ratio of 1.5 means the same width in sites.

Results
-------

Every figure below comes from one run: the signoff-re12 stage (``signoff run signoff/re12.toml``,
signoff 1.6c) of a clean-clone CI run of commit f2da109 on two cores, with re12_inv_1, re12_tap,
re12_clkbuf_8 and re12_fa_1 in the library. The figures are those of
``build/signoff/re12/spec/values.csv`` rounded for the tables. Both sides carry wire resistance.

Delays at the stated point (0.1 ns input, 50 fF), in ps:

=============  ===========  ====  ======  =======  =======  ===========
cell           arc          edge  corner  ours     kit's    ratio
=============  ===========  ====  ======  =======  =======  ===========
inv_1          A to Y       rise  tt      287.2    458.4    0.627
inv_1          A to Y       fall  tt      140.2    220.2    0.637
inv_1          A to Y       rise  ss      353.8    615.9    0.574
inv_1          A to Y       fall  ss      192.6    315.5    0.610
clkbuf_8       A to X       rise  tt      137.4    195.2    0.704
clkbuf_8       A to X       fall  tt      145.0    213.8    0.678
clkbuf_8       A to X       rise  ss      179.3    282.6    0.635
clkbuf_8       A to X       fall  ss      187.9    299.9    0.626
fa_1           CI to COUT   rise  tt      390.9    603.6    0.648
fa_1           CI to COUT   fall  tt      424.5    681.4    0.623
fa_1           CI to COUT   rise  ss      520.7    865.4    0.602
fa_1           CI to COUT   fall  ss      584.8    1087.0   0.538
=============  ===========  ====  ======  =======  =======  ===========

Delays at fanout of four (0.1 ns input), in ps:

=============  ===========  ====  ======  =======  =======  ===========
cell           arc          edge  corner  ours     kit's    ratio
=============  ===========  ====  ======  =======  =======  ===========
inv_1          A to Y       rise  tt      116.8    136.0    0.858
inv_1          A to Y       fall  tt      68.1     73.0     0.934
inv_1          A to Y       rise  ss      135.1    168.4    0.802
inv_1          A to Y       fall  ss      88.4     95.8     0.923
clkbuf_8       A to X       rise  tt      120.0    149.9    0.800
clkbuf_8       A to X       fall  tt      127.9    175.6    0.729
clkbuf_8       A to X       rise  ss      156.8    219.3    0.715
clkbuf_8       A to X       fall  ss      163.1    241.5    0.675
fa_1           CI to COUT   rise  tt      291.3    333.6    0.873
fa_1           CI to COUT   fall  tt      366.5    518.4    0.707
fa_1           CI to COUT   rise  ss      391.1    491.9    0.795
fa_1           CI to COUT   fall  ss      502.2    838.9    0.599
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
the load grows with the input capacitance, and the gap narrows to 7 to 20%.

re12_fa_1 carries its carry in 35 to 46% faster than the kit's fa_1 at the stated point and 13 to
40% faster at fanout of four. Its logic devices are 0.74 um (n) and 0.83 um (p) against the kit's
0.42 um, and its output inverter is 1.14 um and 1.32 um against 0.65 um and 1.00 um. It is also
19 sites wide against the kit's 16, so its area is 1.78 times the kit's where the same width would
give 1.5. doc/widths.rst gives the reason, and signoff/pending keeps the width as an open item.

Wire resistance
---------------

The tables below set each cell's delay with resistance over its delay with capacitance only, for
our cell and for the kit's, from the same run. The last column divides our ratio by the kit's, so
above 1 means resistance costs our cell more than it costs the kit's. The delays with capacitance
only are in ps.

At the stated point (0.1 ns input, 50 fF):

=========  ====  ======  =======  ========  =======  ========  ==============
cell       edge  corner  ours C   ours      kit's C  kit's     ours over
                                  RC/C               RC/C      kit's
=========  ====  ======  =======  ========  =======  ========  ==============
inv_1      rise  tt      261.5    1.098     432.9    1.059     1.037
inv_1      fall  tt      131.4    1.068     207.5    1.061     1.006
inv_1      rise  ss      326.4    1.084     585.9    1.051     1.031
inv_1      fall  ss      182.4    1.056     300.9    1.049     1.007
clkbuf_8   rise  tt      120.5    1.140     172.3    1.133     1.006
clkbuf_8   fall  tt      128.8    1.126     196.1    1.091     1.033
clkbuf_8   rise  ss      161.6    1.110     256.4    1.102     1.007
clkbuf_8   fall  ss      169.6    1.108     278.1    1.078     1.027
fa_1       rise  tt      343.7    1.137     536.5    1.125     1.011
fa_1       fall  tt      374.5    1.134     627.3    1.086     1.044
fa_1       rise  ss      470.5    1.107     787.4    1.099     1.007
fa_1       fall  ss      528.1    1.107     1024.2   1.061     1.043
=========  ====  ======  =======  ========  =======  ========  ==============

At fanout of four (0.1 ns input):

=========  ====  ======  =======  ========  =======  ========  ==============
cell       edge  corner  ours C   ours      kit's C  kit's     ours over
                                  RC/C               RC/C      kit's
=========  ====  ======  =======  ========  =======  ========  ==============
inv_1      rise  tt      109.0    1.071     130.4    1.043     1.027
inv_1      fall  tt      65.1     1.047     70.3     1.039     1.008
inv_1      rise  ss      127.1    1.063     162.2    1.038     1.024
inv_1      fall  ss      85.6     1.033     93.0     1.029     1.004
clkbuf_8   rise  tt      107.0    1.121     136.9    1.095     1.024
clkbuf_8   fall  tt      115.2    1.111     162.7    1.079     1.029
clkbuf_8   rise  ss      143.2    1.095     204.3    1.074     1.019
clkbuf_8   fall  ss      148.7    1.097     225.6    1.071     1.025
fa_1       rise  tt      256.4    1.136     302.1    1.104     1.029
fa_1       fall  tt      323.8    1.132     479.8    1.080     1.047
fa_1       rise  ss      354.3    1.104     456.8    1.077     1.025
fa_1       fall  ss      453.8    1.107     793.4    1.057     1.047
=========  ====  ======  =======  ========  =======  ========  ==============

Resistance still costs our cells more than the kit's on every edge, at both points and both
corners, by 0.4 to 4.7%. The worst case is re12_fa_1's fall at fanout of four and tt (1.132
against 1.080), and the least is re12_inv_1's fall at fanout of four and ss (1.033 against 1.029).
signoff/pending keeps one row for each of the three cells with both figures.

Two cells were redrawn to cut their resistance where it costs no width. Magic gives each p
diffusion contact 585 ohms and each n contact 185 ohms, so the contacts on a column weigh more than
its li1, and a stretched column takes as many contacts as its li1 covers with 0.08 um to spare
(li.5), unless the li1 is 0.33 um wide. In re12_inv_1 both rail stubs now run 0.40 um wide, out to
the A pad's left edge, which gives the p source a fourth contact. In re12_clkbuf_8 the p sources
are 0.33 um wide and the p drains and n sources reach 15 nm past their diffusion, which gives 15 of
the 18 short columns one contact more. At the stated point and tt, the bench's run on commit
05bcd34 (before the change) and the run above give re12_inv_1 3.4 ps faster rising and 1.9 ps
falling, and re12_clkbuf_8 4.4 ps faster rising and 4.5 ps falling, while the delays with
capacitance only stayed within 0.4 ps. This took our ratio over the kit's from 1.050
to 1.037 (inv_1 rise) and from 1.068 to 1.033 (clkbuf_8 fall). In re12_fa_1 the columns of the
carry stage that hold one contact where two would fit are hemmed in by COBAR's and B's li1 in the
dense source layout, so it was left as it was. There, the node between the B and CI pfets runs
through one p contact at each end, about 1,190 ohms, and setting the resistors of that node to zero
takes 25 ps off the COUT fall at the stated point. The taller row's longer li1 runs account for
the rest, though we have not traced each wire. With resistance on both sides our cells are still faster
than the kit's everywhere, so none of the ratio rows above is lost to it.

The kit's netlists with capacitance only are the ones that signoff handed these benches before the
kit's cells had a configuration of their own, so the kit's C column repeats, to within 0.1 ps, the
delays that this page gave then.

re12_clkbuf_8
-------------

Three rows of the ``kit_clkbuf_8`` bench are binding. At the stated point, at tt and ss, the A to X
delay of re12_clkbuf_8 must be no larger than the kit's on each edge (``ratio_rise`` and
``ratio_fall`` at most 1), and the difference of rise and fall over their mean must be at most
10%. In the run above re12_clkbuf_8 is 30 to 37% faster than the kit's cell at the stated point,
and its rise and fall are 5.4% apart at tt and 4.7% at ss. The kit's own clkbuf_8 has its rise
and fall 9.1% apart at tt and 5.9% at ss. With capacitance only, its tt figure was 13%.

Cross-check with the kit's Liberty
----------------------------------

The bench's measurement of sky130_fd_sc_hd__inv_1 at the stated point and tt is compared with the
kit's Liberty for tt_025C_1v80, which OpenSTA reads and evaluates at the same 0.1 ns input and
50 fF load. ``make liberty-crosscheck`` runs it on the netlist in build/extracted/kit, and the
pytest suite calls that target. Each edge must lie within a factor of 1.4 of the Liberty value.

====  =======  ========  =====
edge  ngspice  Liberty   ratio
====  =======  ========  =====
rise  458.4    339.7     1.349
fall  220.2    214.5     1.027
====  =======  ========  =====

The rise is 35% slower in ngspice than in the kit's Liberty (27% with capacitance only), while the
fall agrees within 3%. We have not traced the cause. Note that the rise now lies within 4% of the
band's edge. The band of 1.4 still catches a factor of 2 on either edge, and because the
inverter's rise and fall differ by a factor of 1.6 in the Liberty, a swapped pair lands at 0.65
and 2.14 and fails on both edges. The script also fails if the swapped pair would pass.

Ci placement
------------

The ``ci_placement`` bench measures CI to COUT of re12_fa_1 against the variant re12_fa_1_ciouter,
which has the CI device on the rail side of both networks. Each is measured as the third of four
adders of its own kind that ripple CI to COUT, with A high and B low on every adder and the SUM
outputs open. The same ramp drives both chains in one transient per corner.

The binding row takes the mean of rise and fall of each adder and asks that the variant be slower
by at least 1 ps (``outer_minus_inner_ps`` at least 1) at tt and ss. A tie, or a variant that is
identical to re12_fa_1, gives 0 and fails. The margin is 1 ps because the delays move by up to
0.32 ps with the time step, as measured above, so a smaller difference is not a measured one. The
ratio of the two means (``outer_over_inner``) is printed beside it as a stretch row. The bench also
has its arc count row, which asks for both chains.

The variant's netlist is read from ``build/extracted/re12_fa_1_ciouter.spice``, which ``signoff
extract signoff/variants.toml`` writes, and the bench fails when it is missing. Both adders carry
wire resistance, re12_fa_1 from the library's extraction and the variant from signoff/variants.toml,
and the bench refuses either netlist when it holds no resistor. The build extracts the variant
again before every re12 sign-off run, so the bench never reads a netlist of an older layout. The
bench does not compare file times, because signoff copies the project for its fault runs, so file
times there say nothing about which file is newer.

In the run named above the variant is slower at both corners, so the row is met. Delays in ps:

======  ==========  ==========  ==========  ==========  ==========  ==========  ===========
corner  inner rise  inner fall  outer rise  outer fall  inner mean  outer mean  outer minus
                                                                                inner
======  ==========  ==========  ==========  ==========  ==========  ==========  ===========
tt      184.6       279.7       205.6       337.3       232.1       271.4       39.3
ss      269.3       394.0       309.6       480.1       331.6       394.8       63.2
======  ==========  ==========  ==========  ==========  ==========  ==========  ===========

The variant is 17% slower at tt and 19% at ss. Note that the two layouts differ in a little more
than the carry stage. Both are 19 sites wide and share the sum stage's gate order, but in the
variant one p contact column of the sum stage has plain li1 where fa_1 has a short wide piece, and
the COUT inverter takes COBAR from a met1 drop where fa_1 uses li1. The bench measures the two
layouts as drawn, so a small part of the difference may come from that wiring and not from the CI
device's place alone. We have not separated the two.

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

At tt our transition index holds the kit's seven points, so those transitions are shared, and the
two midpoints that re12_inv_1 adds (0.4286 and 0.988 ns) fall between the kit's. The kit's ss
tables use another transition index (0.01 to 5 ns), which shares only 0.01 ns with ours. Our load
index runs from 0.5 fF to our own max_capacitance, so apart from 0.5 fF our loads fall between the
kit's at both corners. Wherever a point is not shared, the kit's table is interpolated linearly
between its neighbouring points on each index, and the point is counted as interpolated. Points
beyond the kit's table are left out and never extrapolated, so the points column can be less than
the size of our table (81 points for re12_inv_1 and 49 for re12_clkbuf_8).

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

The table below is the script's output on lib/ at commit 9be7bae, whose tables were characterised
on the netlists with wire resistance (our tables at tt and ss against the kit's tt_025C_1v80 and
ss_100C_1v60).

========  ====  ======  ======  ============  ============  ======  =====  ========  ===============
cell      edge  corner  points  interpolated  not positive  median  least  greatest  kit's own error
========  ====  ======  ======  ============  ============  ======  =====  ========  ===============
inv_1     rise  tt      81      74            0             0.874   0.798  1.079     -10.8 to +1.3%
inv_1     fall  tt      80      74            1             0.692   0.012  0.897     -15.4 to +0.5%
clkbuf_8  rise  tt      49      42            0             0.698   0.661  0.743     -9.9 to +0.3%
clkbuf_8  fall  tt      49      42            0             0.685   0.514  0.838     -7.9 to +0.6%
inv_1     rise  ss      81      80            0             0.765   0.682  0.920     -17.4 to +1.1%
inv_1     fall  ss      81      80            0             0.576   0.410  0.742     -12.9 to +1.0%
clkbuf_8  rise  ss      49      48            0             0.570   0.519  0.644     -12.8 to +0.6%
clkbuf_8  fall  ss      49      48            0             0.570   0.436  0.712     -13.0 to +0.3%
========  ====  ======  ======  ============  ============  ======  =====  ========  ===============

Our cells are faster than the kit's by a median of 13 to 43%. With resistance in our tables, six
points of re12_inv_1's rise at tt are slower than the kit's, all at input transitions up to
0.053 ns and loads up to 2.2 fF. The largest is 1.079 at 0.01 ns and 0.5 fF, and the others lie
between 1.002 and 1.048. At those loads the cell's own drain capacitance and wiring weigh most,
though we have not traced which counts for more. The one point left out is re12_inv_1's fall at
1.5 ns and 0.5 fF, where our delay is negative, because our inverter's nfet is the stronger device
and its output falls through 50% before a slow input reaches 50%. Next to it, at 1.5 ns and
1.04 fF, our fall delay is 0.6 ps, which gives the least ratio of 0.012.
