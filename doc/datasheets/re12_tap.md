<!-- re12_tap datasheet, written by python3 -m rerow.views.datasheet from lib/re12__tt_025C_1v80.lib, lib/re12__ss_100C_1v60.lib and build/re12/gds/re12_tap.gds; edit the generator, not this page -->
# re12_tap

re12_tap has no signal pins and no logic.

Every figure on this page is read from the Liberty files at tt (1.80 V, 25 C) and ss (1.60 V, 100 C), and the size from the cell boundary of the layout.

## Pins

The cell has no signal pins.

Power pins: VGND, VNB, VPB, VPWR.

## Area

1.8768 um2 in Liberty. The layout is 0.46 um wide and 4.08 um high.

## Leakage

| input state | tt (nW) | ss (nW) |
|---|---|---|
| cell (mean) | 0 | 0 |

## Layout

![re12_tap layout](re12_tap.png)
