Carry path timing of add4
=========================

add4 is the central block, a 4-bit ripple adder of re12_fa_1 routed by ORFS on the re12 platform.
Its slowest path runs from the carry in to the carry out, and we time it twice: OpenSTA on the
routed netlist with its SPEF, and ngspice on the same path extracted from the routed GDS. The two
must agree closely enough that a delay off by a factor of 2, or a rise and fall swapped, fails.

The path
--------

================  =============  =====================
instance          cell           arc
================  =============  =====================
carry_in_buffer   re12_clkbuf_8  A to X
bit0 to bit3      re12_fa_1      CI to COUT, each
carry_out_first   re12_inv_1     A to Y
carry_out_second  re12_inv_1     A to Y
================  =============  =====================

The path is non-inverting, so a rising ``ci`` gives a rising ``co``. COUT follows CI only while A
and B differ, and our Liberty holds the slower of the two such side states in every table. We
therefore simulate both (a = 0b1111 with b = 0b0000, and a = 0b0000 with b = 0b1111) and keep the
slower for each edge.

How it is run
-------------

``make block-timing`` runs the whole comparison on the ORFS results folder named by
``ADD4_RESULTS`` (by default ``build/blocks/add4/results/re12/add4/base``). It reads
``6_final.v``, ``6_final.spef``, ``6_final.sdc`` and ``6_final.gds`` from there and writes
its reports, logs and decks to ``build/block_timing/``.

OpenSTA (``blocks/add4/timing/sta.tcl``) reads our Liberty at tt and then at ss, the routed
netlist, the SPEF and the SDC, and reports the worst path from ``ci`` to ``co`` for each edge at
``ci``. The delay is the arrival at ``co`` less the arrival at ``ci``, so the SDC's input and
output delays drop out. The run fails when a file is missing, when any driver is left without
parasitics (read_spef only warns about nets it cannot find, so ``report_parasitic_annotation``
is checked), when there is no path for an edge, or when the path passes other cells than the
table above.

For ngspice, Magic flattens the GDS with the kit's tech file, extracts it with wire resistance
(``extresist`` after ``ext2sim``) and every coupling capacitance (``ext2spice cthresh 0``), and
writes one flat netlist. Resistance splits a net into nodes named after it (``VSS.t74``,
``co.n2``), and the run fails when the netlist holds no resistor. Every nfet body must land on a
node of the ground net and every pfet body on a node of the supply net, which holds only when the
taps are in place. The testbench holds every node of the two supply nets at its rail, because
OpenSTA's SPEF gives the rails no resistance either, so only the signal wires add resistance to
the path. The deck uses the kit's combined models, ``set num_threads=1``, and these settings:

==================  ===========================================================================
setting             value
==================  ===========================================================================
corners             tt (1.80 V, 25 C) and ss (1.60 V, 100 C), the Liberty corners
input               a straight ramp on ``ci`` whose 20 to 80% time is the SDC's 0.1 ns,
                    rising at 1 ns and falling one period later
period              five times the larger STA delay, in whole tenths of a ns
load                the SDC's 10 fF on ``co`` and on every ``s`` output
side inputs         DC sources on ``a[3:0]`` and ``b[3:0]`` in each side state
time step           at most 5 ps, crossings interpolated between samples
delay               50% of ``ci`` to the next 50% crossing of ``co``, which must then settle
                    within 10% of its rail before the next input edge
==================  ===========================================================================

The time step was checked once against a 2 ps step with ten delays per edge, and no delay moved by
more than 0.3 ps. That check was run on the netlist with capacitance only and has not been repeated
on the netlist with resistance.

The band
--------

The ngspice delay over the STA delay must lie between 0.833 and 1.2 on every edge, and the output
edge must be the same in both. Our Liberty is made by ngspice from the same cells with the same
models, so the cells agree within a few percent, and what remains is the wiring (Magic against
OpenRCX) and the choice of side state. A factor of 2 lies far outside the band. A swapped edge
sets a fall delay against a rise delay, and on this path the fall is 1.30 to 1.45 times the rise
in either tool, which also lies outside. The check does not take that on trust. On every run it also
compares the ngspice figures with their rise and fall swapped, and fails when those would pass.

Results
-------

======  ============  ========  ============  =====  =================
corner  ci edge       STA (ps)  ngspice (ps)  ratio  slower side state
======  ============  ========  ============  =====  =================
tt      rise to rise  925.0     962.0         1.040  a=0000 b=1111
tt      fall to fall  1343.6    1286.8        0.958  a=1111 b=0000
ss      rise to rise  1326.2    1393.7        1.051  a=0000 b=1111
ss      fall to fall  1866.9    1814.5        0.972  a=1111 b=0000
======  ============  ========  ============  =====  =================

The other side state is faster by 6.6 ps (tt rise), 130.3 ps (tt fall), 12.1 ps (ss rise) and
138.0 ps (ss fall). With the ngspice rise and fall swapped the ratios would be 0.716 and 1.391 at
tt, and 0.747 and 1.368 at ss, so the swap fails as it should.

These figures come from the block-timing stage of a clean-clone CI run of commit f2da109 on two
cores, on the add4 block that the same run had routed, with the Liberty characterised on the
netlists with wire resistance. The stage took 133 s: 57.7 s (tt) and 70.9 s (ss) of ngspice for
two transients each on the netlist with resistance, 4.0 s of Magic, and well under a second each
of OpenSTA. Before the path was extracted with resistance, and with the Liberty characterised on
netlists with capacitance only, STA gave 795.9 and 1170.8 ps at tt, and the stage took 33 s.

Tests
-----

``tests/test_block_timing.py`` holds the check to known delays, to a factor of 2 either way, to
ratios just inside and just outside the band on each edge, to swapped delays, swapped output edges
and edges too alike for a swap to show, and to missing and garbled reports. It runs ``sta.tcl`` on
a hand-written two-cell path (``tests/cases/timing/``, re12_clkbuf_8 into re12_inv_1 with its own
SPEF and SDC) with a missing SPEF, a SPEF of other net names, a SPEF cut short and paths that are
not there. It also builds that path as a layout from the library's cells, extracts it with Magic
and compares ngspice with OpenSTA at tt, and checks that a layout without a tap, or with a split
supply, fails.
