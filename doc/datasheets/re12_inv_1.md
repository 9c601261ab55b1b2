<!-- re12_inv_1 datasheet, written by python3 -m rerow.views.datasheet from lib/re12__tt_025C_1v80.lib, lib/re12__ss_100C_1v60.lib and build/re12/gds/re12_inv_1.gds; edit the generator, not this page -->
# re12_inv_1

Function, as the Liberty states it:

- `Y = !A`

Every figure on this page is read from the Liberty files at tt (1.80 V, 25 C) and ss (1.60 V, 100 C), and the size from the cell boundary of the layout.

## Pins

| pin | direction | capacitance tt (fF) | capacitance ss (fF) | max load (fF) |
|---|---|---|---|---|
| A | input | 3.68 | 3.62 |  |
| Y | output |  |  | 180.00 |

Power pins: VGND, VNB, VPB, VPWR.

## Area

5.6304 um2 in Liberty. The layout is 1.38 um wide and 4.08 um high.

## Delay and transition

At tt the figures are the table entries at an input transition of 0.0531329 ns and a load of 9.49 fF.
At ss the figures are the table entries at an input transition of 0.0531329 ns and a load of 9.49 fF.
Delays are taken from 50% of the input to 50% of the output, transitions from 20% to 80%, all in ps.

| arc | sense | delay rise tt | delay fall tt | transition rise tt | transition fall tt | delay rise ss | delay fall ss | transition rise ss | transition fall ss |
|---|---|---|---|---|---|---|---|---|---|
| A to Y | negative_unate | 81.2 | 46.4 | 79.9 | 32.1 | 99.0 | 61.0 | 101.2 | 43.7 |

## Leakage

| input state | tt (nW) | ss (nW) |
|---|---|---|
| `!A` | 0.003759 | 0.01092 |
| `A` | 0.557 | 2.862 |
| cell (mean) | 0.2804 | 1.437 |

## Energy per edge

Internal energy per edge, drawn from the supplies less leakage and less the energy that charges the load, at the same table entry as the delays (an input pin's own table at its input transition).

| pin | related pin | rise tt (fJ) | fall tt (fJ) | rise ss (fJ) | fall ss (fJ) |
|---|---|---|---|---|---|
| Y | A | 10.21 | -1.062 | 8.463 | -0.5804 |

## Layout

![re12_inv_1 layout](re12_inv_1.png)
