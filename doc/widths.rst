Cell widths
===========

The retargeter keeps every x coordinate, so a re12 cell is exactly as wide as its re8 source and
the library's area is decided when the source is drawn. Our goal for each cell is the kit's width
in sites for the same function. The re12 row is 1.5 times as tall as the kit's, so a cell of the
kit's width has 1.5 times its area.

What sets the width
-------------------

The re8 gate contact channel holds one row of poly contacts at y = 1.16 um (licon.14 keeps a cut
0.19 um from diffusion and licon.9 keeps it 0.11 um from psdm). Two 0.27 um poly heads at the
0.46 um gate pitch would be 0.19 um apart, short of poly.2, so a head may sit up to 0.04 um off its
gate and a run of contacted neighbours uses a pad pitch of 0.48 um. After five contacted gates in
a row the sixth must share a poly bar with a neighbour on the same net or be contacted elsewhere.
Neighbouring contacts closer than npc.2 (0.27 um) share one npc shape.

An output that joins the n and p drains on li1 crosses the channel and blocks the li1 pads of the
gates beside it. Such crossings and the internal nets that cannot cross on li1 are carried on
met1, with mcon at each end.

Widths
------

The compactor (step 8 of the retargeter) prints each cell's width before and after it runs. It
takes slack only in whole sites, from full-height corridors at least one site wide that no
vertical edge or gate crosses.

=============  ============  =================  =================  ===========================
cell           kit's width   re12 before        re12 after         width bar and reason
                             compaction         compaction
=============  ============  =================  =================  ===========================
inv_1          3             3                  3                  3, the kit's width
tap            1             1                  1                  1, one site of ties
clkbuf_8       11            11                 11                 11, the kit's width
fa_1           16            19                 19                 19, three diffusion breaks
fa_1_ciouter   16            19                 19                 19, study layout
=============  ============  =================  =================  ===========================

The widths in sites come from ``make library`` on this commit. The kit's widths are the SIZE
values of its LEF (sky130_fd_sc_hd__inv_1, __tapvpwrvgnd_1, __clkbuf_8, __fa_1). The compactor
found no corridor of a whole site in any of these cells, so every re12 cell keeps its re8 width.

re12_clkbuf_8 has three input fingers and six output fingers, each an nfet of 0.63 um and a pfet
of 1.32 um in re12. One island per band carries all nine gates. The input and the middle net are
joined by poly bars in the channel, and two of the crossings run on met1.

re12_fa_1 is 19 sites wide, three more than the kit's fa_1, and signoff/pending keeps that as an
open item. It is the conventional complementary adder of the lecture notes (Digital Integrated
Circuit Design, Lecture 11, section 5.1), so each pull-up network is the series-parallel dual of
its pull-down. The mirror adder, whose pull-ups copy the pull-downs, is a separate cell
(re12_mfa_1). The 14 gates of each network take 6.44 um at the 0.46 um gate pitch of our stack
PCell, and three diffusion breaks of about 0.52 um each and the end margins take the rest.

- The output inverters use the full bands (0.65 um and 0.67 um in re8) and the logic devices
  0.42 um. A width step beside a gate breaks poly.4, so each inverter has an island of its own,
  which costs two breaks.
- The third break lies between the sum and the carry stage. The pads of the sum stage's COBAR gate
  and of the carry stage's CI gate sit over the island ends there, and the COBAR li1 runs above
  the CI pad to reach its own pad and the carry stage's p drain.

Merging the sum and carry stages into one island would give 18 sites. The only nets the two
islands could share at the join are VGND and VPWR, and the sum stage's COBAR device touches
neither, so its pad and the COBAR and SBAR crossings of the channel lose their room. We found no
drawing that does it. A single island for both inverters (17 sites) was not tried.

Gate orders, left to right, with the nets of the diffusion columns:

=================  ========================  ========================================  ========================================
stage              gates                     n columns                                 p columns
=================  ========================  ========================================  ========================================
sum (both cells)   CI A B B A CI COBAR       sn3 VGND sn3 VGND sn5 sn4 SBAR sn3        VPWR sp3 VPWR sp3 sp4 sp5 SBAR sp3
fa_1 carry         CI A B B A                cn2 COBAR cn1 VGND cn2 VGND               COBAR cp1 VPWR cp1 cp2 COBAR
ciouter carry      B CI B A A                COBAR vn2 VGND cn1 COBAR vn2              COBAR vp1 VPWR cp2 vp1 COBAR
=================  ========================  ========================================  ========================================

The logic devices are 0.74 um nfets and 0.83 um pfets in re12, and the output inverters 1.14 um
and 1.32 um.
