<!-- re12_fa_1 datasheet, written by python3 -m rerow.views.datasheet from lib/re12__tt_025C_1v80.lib, lib/re12__ss_100C_1v60.lib and build/re12/gds/re12_fa_1.gds; edit the generator, not this page -->
# re12_fa_1

Function, as the Liberty states it:

- `COUT = (A&B)|(CI&(A|B))`
- `SUM = A^B^CI`

Every figure on this page is read from the Liberty files at tt (1.80 V, 25 C) and ss (1.60 V, 100 C), and the size from the cell boundary of the layout.

## Pins

| pin | direction | capacitance tt (fF) | capacitance ss (fF) | max load (fF) |
|---|---|---|---|---|
| A | input | 10.17 | 10.02 |  |
| B | input | 10.07 | 9.91 |  |
| CI | input | 7.74 | 7.63 |  |
| COUT | output |  |  | 150.00 |
| SUM | output |  |  | 150.00 |

Power pins: VGND, VNB, VPB, VPWR.

## Area

35.6592 um2 in Liberty. The layout is 8.74 um wide and 4.08 um high.

## Delay and transition

At tt the figures are the table entries at an input transition of 0.0531329 ns and a load of 8.66 fF.
At ss the figures are the table entries at an input transition of 0.0531329 ns and a load of 8.66 fF.
Delays are taken from 50% of the input to 50% of the output, transitions from 20% to 80%, all in ps.

| arc | sense | delay rise tt | delay fall tt | transition rise tt | transition fall tt | delay rise ss | delay fall ss | transition rise ss | transition fall ss |
|---|---|---|---|---|---|---|---|---|---|
| A to COUT | positive_unate | 179.2 | 353.3 | 87.6 | 80.6 | 257.4 | 498.7 | 116.6 | 111.5 |
| B to COUT | positive_unate | 183.9 | 360.6 | 85.6 | 80.6 | 265.8 | 506.4 | 113.1 | 111.6 |
| CI to COUT | positive_unate | 175.4 | 281.8 | 87.7 | 73.4 | 250.2 | 390.9 | 117.4 | 104.2 |
| A to SUM | non_unate | 486.0 | 399.3 | 89.8 | 83.3 | 683.3 | 562.2 | 119.5 | 115.0 |
| B to SUM | non_unate | 495.9 | 418.8 | 90.0 | 82.8 | 694.7 | 591.5 | 120.6 | 114.6 |
| CI to SUM | non_unate | 413.3 | 393.6 | 87.0 | 82.8 | 576.3 | 560.8 | 117.1 | 114.6 |

## Leakage

| input state | tt (nW) | ss (nW) |
|---|---|---|
| `!A&!B&!CI` | 1.138 | 5.767 |
| `!A&!B&CI` | 1.325 | 7.286 |
| `!A&B&!CI` | 1.111 | 6.422 |
| `!A&B&CI` | 1.126 | 6.5 |
| `A&!B&!CI` | 1.126 | 6.496 |
| `A&!B&CI` | 1.327 | 7.29 |
| `A&B&!CI` | 0.9067 | 5.583 |
| `A&B&CI` | 0.5126 | 4.344 |
| cell (mean) | 1.072 | 6.211 |

## Energy per edge

Internal energy per edge, drawn from the supplies less leakage and less the energy that charges the load, at the same table entry as the delays (an input pin's own table at its input transition).

| pin | related pin | rise tt (fJ) | fall tt (fJ) | rise ss (fJ) | fall ss (fJ) |
|---|---|---|---|---|---|
| COUT | A | 29.82 | 57.07 | 24.43 | 45.66 |
| COUT | B | 27.81 | 58.82 | 22.95 | 46.95 |
| COUT | CI | 33.11 | 53.69 | 26.91 | 43.1 |
| SUM | A | 32.5 | 32.71 | 26.3 | 26.35 |
| SUM | B | 33.18 | 33.52 | 26.83 | 27.08 |
| SUM | CI | 32.47 | 32.78 | 26.31 | 26.51 |

## Layout

![re12_fa_1 layout](re12_fa_1.png)
