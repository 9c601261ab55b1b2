Cell abstracts
==============

A router and an antenna checker see a cell only through its LEF. ``rerow.lef`` reads each
retargeted GDS and writes the abstract to build/re12/lef/, and ``make views`` copies it to lef/.
Nothing in a LEF is typed by hand.

What a macro holds
------------------

=============  ==============================================================================
part           taken from the layout as
=============  ==============================================================================
signal pin     every li1 and met1 piece that the pin's label reaches through mcon
VPWR, VGND     the labelled met1 rail only, as in the kit
VPB            the n-well under the VPB label (64/5), overhang included
VNB            the cell's boundary outside the n-well, which holds the VNB label (64/59)
OBS li1        every li1 piece that belongs to no signal pin, the rail li1 included
OBS mcon       every mcon of the cell
OBS met1       every met1 piece that belongs to no pin
antenna areas  ANTENNAGATEAREA and ANTENNADIFFAREA on each signal pin, described below
=============  ==============================================================================

The p-well is not a drawn layer in our cells or the kit's, so VNB is given as the area it
occupies inside the cell. Without a PORT on VPB and VNB, OpenROAD warned ODB-0034 ("Can not find
physical location of iterm") once for every instance. ``make block`` on add4 logged 1,067 of
these before the ports were added (66 in detailed placement, 1,001 in the final report) and none
after.

Every cut is shown
------------------

A pin declared on li1 invites the router to drop its own mcon on it, and the router keeps ct.2
(0.19 um of mcon spacing) only from the cuts that the LEF shows. Our first abstracts held no
mcon. In a dense block the router then put an mcon on the access point (2.53, 2.21) of
re12_fa_1's B, 0.06 um from B's own mcon under its met1 strap. We reproduced this with a scratch
block, not kept in the repository: a 32-bit ripple of re12_fa_1 routed by ORFS on the re12
platform (seed 1) in a core of 100 sites by 9 rows, 68% of it covered by adders. With the old
LEFs, signoff's routed check found 6 ct.2 errors in KLayout and 24 mcon.2 errors in Magic. All
six KLayout markers lie at (2.645, 2.245) inside an adder, between that access point and B's mcon.
In a core of 100 sites by 13 rows (47% adders) there were 5 and 20 errors, all at the same spot.
With the LEFs described here both blocks passed both decks.

The kit avoids the case another way. A pin with a met1 strap (fa_1's A and B) is declared on
met1 only, and its li1 is left in OBS, so the router never lands an mcon on it. We list every
mcon in OBS instead and keep both metals on the pin, for two reasons:

- Cuts of other nets lie next to li1-only pins too. In re12_inv_1 the rail mcons at x 0.69 and
  1.15 are 0.17 um above the top of Y's li1, and Y has no met1 to move to.
- The template asks every signal pin to reach two points of the 0.46 by 0.34 um access grid, and
  the retargeter measures and widens that on li1. A pin declared on met1 alone would offer the
  router shapes that no step of our flow has measured.

The writer checks its own result before it writes. An mcon that is missing from OBS and lies
within ct.2 of a signal pin's declared li1 (or on it) stops the build with its place and the
pin's name.

Antenna areas
-------------

Each signal pin carries the areas that the kit's LEF gives, in um2, before its PORT:

- ANTENNAGATEAREA is the poly of the pin's net over diffusion, so W times L summed over every
  gate the net drives. The net is followed from the pin's li1 through licon to poly.
- ANTENNADIFFAREA is the diffusion outside poly that a licon of the net lands on, so the drains
  that the net connects to.

An input whose net reaches no gate and an output whose net reaches no drain stop the build, as
does a licon of the net that lands on neither poly nor diffusion. A figure is written only when it
is not zero, so in our cells inputs carry a gate area and outputs a diffusion area.

For re12_inv_1 both figures can be checked by hand. The gate is one poly finger 0.15 um long over
the 1.14 um nfet band and the 1.32 um pfet band, 0.15 x (1.14 + 1.32) = 0.369 um2. The Y side of
the diffusion runs from the gate edge at x 0.765 to the diffusion edge at 1.045, so the drain is
0.28 x (1.14 + 1.32) = 0.6888 um2. The tests hold both, and they hold every input's gate area to
the sum of w times l over the devices of the cell's schematic, which is written apart from the
layout.

The figures below are from ``make lef`` at commit f2da109, beside the kit's LEF.

===============  =====  ====================  ==============  =========  =========
cell             pin    kit twin pin          area            re12       kit
===============  =====  ====================  ==============  =========  =========
re12_inv_1       A      inv_1 A               gate            0.369000   0.247500
re12_inv_1       Y      inv_1 Y               drain           0.688800   0.429000
re12_clkbuf_8    A      clkbuf_8 A            gate            0.877500   0.426000
re12_clkbuf_8    X      clkbuf_8 X            drain           1.813500   1.590400
re12_fa_1        A      fa_1 A                gate            0.942000   0.504000
re12_fa_1        B      fa_1 B                gate            0.942000   0.504000
re12_fa_1        CI     fa_1 CIN              gate            0.706500   0.378000
re12_fa_1        COUT   fa_1 COUT             drain           0.688800   0.429000
re12_fa_1        SUM    fa_1 SUM              drain           0.688800   0.429000
===============  =====  ====================  ==============  =========  =========

Our gate areas are 1.5 to 2.1 times the kit's. The re12 devices are wider (the inverter has
1.14 and 1.32 um against the kit's 0.65 and 1.00), and re12_fa_1 is a 28-transistor adder in which
A and B each drive eight gates. A larger gate area lets more wire hang on a net before the antenna
ratio is reached, which is why the tests hold the figures to the schematic. The drain areas are
1.1 to 1.6 times the kit's.

The technology LEF gives each antenna ratio as a function of the diffusion area on the net. For
met1 the side-area ratio is 400 with no diffusion and rises to 2,609 at 0.0225 um2, so every net
driven by one of our outputs (0.6888 um2 or more) gets the larger limit. The nets most at risk are
those fed only from a block port. OpenROAD's ``check_antennas`` found no violating net or pin on
the routed add4 with these LEFs.
