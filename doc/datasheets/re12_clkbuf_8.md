<!-- re12_clkbuf_8 datasheet, written by python3 -m rerow.views.datasheet from lib/re12__tt_025C_1v80.lib, lib/re12__ss_100C_1v60.lib and build/re12/gds/re12_clkbuf_8.gds; edit the generator, not this page -->
# re12_clkbuf_8

Function, as the Liberty states it:

- `X = A`

Every figure on this page is read from the Liberty files at tt (1.80 V, 25 C) and ss (1.60 V, 100 C), and the size from the cell boundary of the layout.

## Pins

| pin | direction | capacitance tt (fF) | capacitance ss (fF) | max load (fF) |
|---|---|---|---|---|
| A | input | 8.61 | 8.49 |  |
| X | output |  |  | 900.00 |

Power pins: VGND, VNB, VPB, VPWR.

## Area

20.6448 um2 in Liberty. The layout is 5.06 um wide and 4.08 um high.

## Delay and transition

At tt the figures are the table entries at an input transition of 0.0531329 ns and a load of 6.08 fF.
At ss the figures are the table entries at an input transition of 0.0531329 ns and a load of 6.08 fF.
Delays are taken from 50% of the input to 50% of the output, transitions from 20% to 80%, all in ps.

| arc | sense | delay rise tt | delay fall tt | transition rise tt | transition fall tt | delay rise ss | delay fall ss | transition rise ss | transition fall ss |
|---|---|---|---|---|---|---|---|---|---|
| A to X | positive_unate | 80.4 | 90.7 | 22.9 | 20.4 | 108.2 | 117.8 | 30.9 | 28.5 |

## Leakage

| input state | tt (nW) | ss (nW) |
|---|---|---|
| `!A` | 3.352 | 17.18 |
| `A` | 1.691 | 8.629 |
| cell (mean) | 2.522 | 12.91 |

## Energy per edge

Internal energy per edge, drawn from the supplies less leakage and less the energy that charges the load, at the same table entry as the delays (an input pin's own table at its input transition).

| pin | related pin | rise tt (fJ) | fall tt (fJ) | rise ss (fJ) | fall ss (fJ) |
|---|---|---|---|---|---|
| X | A | 38.79 | 64.06 | 32.11 | 51.29 |

## Layout

![re12_clkbuf_8 layout](re12_clkbuf_8.png)
