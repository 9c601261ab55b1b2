<!-- re12_fa_1 datasheet, written by python3 -m rerow.views.datasheet from lib/re12__tt_025C_1v80.lib, lib/re12__ss_100C_1v60.lib and build/re12/gds/re12_fa_1.gds; edit the generator, not this page -->
# re12_fa_1

Function, as the Liberty states it:

- `COUT = (A&B)|(CI&(A|B))`
- `SUM = A^B^CI`

Every figure on this page is read from the Liberty files at tt (1.80 V, 25 C) and ss (1.60 V, 100 C), and the size from the cell boundary of the layout.

## Pins

| pin | direction | capacitance tt (fF) | capacitance ss (fF) | max load (fF) |
|---|---|---|---|---|
| A | input | 10.16 | 10.00 |  |
| B | input | 10.04 | 9.88 |  |
| CI | input | 7.77 | 7.66 |  |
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
| A to COUT | positive_unate | 157.5 | 330.3 | 74.7 | 72.6 | 235.2 | 472.7 | 103.0 | 102.2 |
| B to COUT | positive_unate | 159.1 | 334.2 | 73.0 | 72.6 | 239.5 | 476.6 | 99.9 | 102.3 |
| CI to COUT | positive_unate | 152.3 | 246.0 | 74.9 | 66.7 | 225.8 | 350.4 | 103.4 | 96.2 |
| A to SUM | non_unate | 444.6 | 376.6 | 77.7 | 75.3 | 638.7 | 536.4 | 106.7 | 106.0 |
| B to SUM | non_unate | 450.8 | 391.2 | 77.9 | 75.0 | 646.0 | 560.2 | 107.7 | 105.5 |
| CI to SUM | non_unate | 357.7 | 370.4 | 76.5 | 75.0 | 519.1 | 534.9 | 106.2 | 105.7 |

## Leakage

| input state | tt (nW) | ss (nW) |
|---|---|---|
| `!A&!B&!CI` | 1.138 | 5.767 |
| `!A&!B&CI` | 1.325 | 7.286 |
| `!A&B&!CI` | 1.111 | 6.422 |
| `!A&B&CI` | 1.126 | 6.5 |
| `A&!B&!CI` | 1.126 | 6.497 |
| `A&!B&CI` | 1.327 | 7.29 |
| `A&B&!CI` | 0.9067 | 5.583 |
| `A&B&CI` | 0.5126 | 4.345 |
| cell (mean) | 1.072 | 6.211 |

## Energy per edge

Internal energy per edge, drawn from the supplies less leakage and less the energy that charges the load, at the same table entry as the delays (an input pin's own table at its input transition).

| pin | related pin | rise tt (fJ) | fall tt (fJ) | rise ss (fJ) | fall ss (fJ) |
|---|---|---|---|---|---|
| COUT | A | 29.6 | 57 | 24.22 | 45.68 |
| COUT | B | 27.75 | 58.69 | 22.94 | 46.92 |
| COUT | CI | 32.34 | 53.55 | 26.06 | 43.08 |
| SUM | A | 32.08 | 32.6 | 26 | 26.26 |
| SUM | B | 33.09 | 33.45 | 26.79 | 27.07 |
| SUM | CI | 31.57 | 32.36 | 25.63 | 26.08 |

## Layout

![re12_fa_1 layout](re12_fa_1.png)
