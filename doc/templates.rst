Row templates
=============

A template fixes what every cell of a library shares: the row height, the site, the rails, the
track grid, the wells and implants, and the two device bands. rerow draws the source cells in
the re8 template and moves them into re12. The values live in ``templates/re8.toml`` and
``templates/re12.toml``, each with its reason, and ``rerow.template`` refuses a file whose values
break the kit's rules listed below.

Settled values
--------------

All values are in um. The re12 column started from the plan's proposal. Where the settled value
differs, the reason is given under the table.

==================  ==================  ==================  ==================
parameter           re8 (source)        re12 proposal       re12 settled
==================  ==================  ==================  ==================
height              2.72                4.08                4.08
site                unithd, 0.46        re12site, 0.46      re12site, 0.46
met1 rails          0.48 on the edges   same                same
tracks              8 at 0.34, first    12 at 0.34, first   12 at 0.34, first
                    at 0.17             at 0.17             at 0.17
n-well lower edge   1.305               1.96                1.96
nsdm upper edge     1.015               1.71                1.71
psdm lower edge     1.355               2.13                2.05
nfet band           0.235 to 0.885      0.36 to 1.50        0.36 to 1.50
pfet band           1.49 to 2.16        2.40 to 3.72        2.20 to 3.52
hvtp                2.34 to 2.91        none                none
tap spacing         the kit's           at most 28          at most 28
==================  ==================  ==================  ==================

The re12 pfet band moved down by 0.20. The retargeter's y map must have a slope of at least 1 in
every segment, so no gap can shrink. Above the pfet band re8 keeps 0.56 um for the hvtp strip,
which means re12 must keep at least 0.56 um there too. With the band at 2.20 to 3.52 the top
segment has a slope of exactly 1, the band is still 1.32 um wide, and the gate contact channel is
0.70 um (re8 has 0.605). The psdm edge first followed the band down to 2.00. That left every
re12 gate contact 0.095 um from psdm, short of licon.9 (0.11 um of poly licon to psdm), which
neither of signoff's decks checks. psdm now starts at 2.05, 0.13 um above the cuts and 0.15 um
below the pfet band, and our own check ``rerow.checks.licon9`` holds every cell to the rule.

The re8 pfet band and the hvtp strip were not in the plan. Every cell of sky130_fd_sc_hd carries
hvtp from 1.25 um up to its top edge, because its pfets are pfet_01v8_hvt. Our pfets are
pfet_01v8, so a re8 cell without hvtp leaves a gap in the kit's hvtp. In a mixed row the kit's
hvtp shapes of two rows then meet corner to corner, which KLayout's deck reports as hvtp.1 and
hvtp.2. We found this in signoff's abutment check on the first re8 inverter. Each re8 cell now
carries an hvtp strip from 2.34 um to 0.19 um above its top edge. The strip meets the kit's hvtp
over 0.38 um (hvtp.1), and the pfet band stops 0.18 um below it (hvtp.4), so no pfet of ours is
under hvtp. The re12 template has no hvtp, because re12 never abuts the kit.

Checks against the kit's rules
------------------------------

``rerow.template`` holds every template to these rules and names the key that breaks one.

==========================================  ==========  ========  =========
condition                                   rule        needs     re12 has
==========================================  ==========  ========  =========
n-well lower edge above the nfet band       difftap.9   0.34      0.46
pfet band above the n-well lower edge       difftap.8   0.18      0.24
nsdm upper edge above the nfet band         nsd.5a      0.125     0.21
pfet band above the psdm lower edge         psd.5a      0.125     0.15
poly licon below the psdm lower edge        licon.9     0.11      0.13
n-well height in the cell                   nwell.1     0.84      2.31
tracks times pitch equals the height        (grid)      exact     exact
tap contacts apart in a row                 (latch-up)  28 max    28
==========================================  ==========  ========  =========

The n-well and the implants are drawn from these edges across the whole cell. Tap cells are the
exception. Each tap shape gets the implant of its own tie (psdm on the p-tap, nsdm on the n-tap),
grown by at least 0.125 um and carried to the implant that stays under its rail. That box is cut
out of the logic implant of the other kind, and any piece left narrower than 0.38 um (nsd.1,
psd.1) is dropped. A tap implant must also keep 0.38 um from the logic implant of its own kind,
because a neighbour's implant runs up to the shared cell edge. In re8 this limits the p-tap to
0.85 um, and the retargeter stops with a message if a tap breaks it.

Stretch map
-----------

The y map has its breakpoints at the cell edges, at the band edges and at each track inside the
gate contact channel. A channel track of the source maps onto the target track nearest its linear
image (re8 1.19 to re12 1.87), so a gate pad that covers its landing square in re8 covers it in
re12 too. Without that point the pad of re12_inv_1's A came out 5 nm short of the 1.87 um
landing, and the pin step added a sliver of 0.17 by 0.005 um. For re8 to re12 the segment slopes
are 1.53 (below the nfet band), 1.75 (nfet band), 1.21 and 1.10 (channel), 1.97 (pfet band) and
1.00 (above it). Only the cuts (licon and mcon) are rigid. They keep their 0.17 um size and move with the map of
their centre. Every other shape is stretched vertex by vertex, which departs from the plan, where
poly contact heads, their npc, li1 pads and horizontal wires were rigid too. A rigid shape that is
not a cut moves with its own centre, so when an enclosing shape has another centre (an npc merged
over two heads, say) one side of the enclosure shrinks by the difference of their moves. A
stretched shape cannot lose anything, because with slopes of at least 1 and rounding half up onto
the 5 nm grid no distance between two edges gets smaller. The cost is a little more npc and li1
in the channel. The pytest case for a rigid npc stays in as a listed miss.

Device widths follow the band ratio, 1.754 for nfets and 1.970 for
pfets, rounded half up to 0.01 um. The re8 inverter (0.65 and 0.67 um) becomes 1.14 and 1.32 um in
re12, which are the widths in the re12 schematic.
