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
fa_1           16            20                 20                 20, four diffusion breaks
fa_1_ciouter   16            22                 22                 22, study layout, one more
                                                                   break for B
=============  ============  =================  =================  ===========================

The widths in sites come from ``make library`` on this commit. The kit's widths are the SIZE
values of its LEF (sky130_fd_sc_hd__inv_1, __tapvpwrvgnd_1, __clkbuf_8, __fa_1). The compactor
found no corridor of a whole site in any of these cells, so every re12 cell keeps its re8 width.

re12_clkbuf_8 has three input fingers and six output fingers, each an nfet of 0.63 um and a pfet
of 1.32 um in re12. One island per band carries all nine gates. The input and the middle net are
joined by poly bars in the channel, and two of the crossings run on met1.

re12_fa_1 is 20 sites wide, four more than the kit's fa_1, and signoff/pending keeps that as an
open item. The 14 gates of each network take 6.44 um at the 0.46 um gate pitch of our stack PCell.
Each network has four nodes of odd degree (COUT, SUM, the node under CI and the rail), so no single
Euler path covers it and at least one diffusion break per row is needed. A break costs 0.52 um.
That gives a floor of 17 sites for this stack PCell. Three more breaks were needed in the trial
layout:

- The output inverters are wider than the logic devices (0.65 um against 0.42 um in re8) and get
  islands of their own, because a width step beside a gate breaks poly.4.
- The carry stage is split at COBAR. An li1 crossing of the channel fits only where no gate pad
  sits beside it, and the break gives it that room.
- SBAR crosses the channel in the breaks at both ends of the sum stage, and the pad of the sum
  stage's COBAR gate sits in the break next to the COBAR strap.

The logic devices are 0.42 um in re8 (0.74 um nfets and 0.83 um pfets in re12) and the output
inverters use the full bands (1.14 um and 1.32 um in re12). The pull-up networks have the same
series and parallel shape as the pull-downs, which is valid because the adder is self-dual, as in
the lecture notes (Digital Integrated Circuit Design, Lecture 11, section 5.1).
