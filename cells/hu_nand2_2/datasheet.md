# hu_nand2_2

Two-input NAND at twice hu_nand2_1's drive: **Y = !(A & B)**, the library's
role of sky130_fd_sc_hd__nand2_2 (a timing repair's upsized NAND2), in the kit
cell's 5 sites.

## Pins

| pin | direction | li1 grid point (x, y um) |
|---|---|---|
| A | input | 1.19, 1.19 |
| B | input | 0.51, 1.19 (its second pad, 1.87, 1.19, is joined over met1) |
| Y | output | 1.19, 1.87 |
| VPWR, VGND | supply rails (met1) | |
| VPB, VNB | nwell, pwell bodies | |

## Size

5 sites x 1 row: 2.30 x 2.38 um = 5.47 um2, 0.875 x the kit twin's 2.30 x 2.72 um.

## Transistors

| device | type | W um | L um | gate |
|---|---|---|---|---|
| XNA1, XNA2 | nfet_01v8 | 0.52 each | 0.15 | A, next to Y |
| XNB1, XNB2 | nfet_01v8 | 0.52 each | 0.15 | B, next to VGND |
| XPA1, XPA2, XPB1, XPB2 | pfet_01v8_hvt | 0.78 each | 0.15 | A, B |

Gates B A A B on the contacted 0.43 um pitch, one strip per row (0.165 .. 2.135):
nfet strip VGND | B | stack | A | Y | A | stack | B | VGND (two series stacks
sharing the Y drain), pfet strip Y | B | VPWR | A | Y | A | VPWR | B | Y. The two
A gates are one poly bar with one narrow contact (`hu::pcon_v`) over the middle
column; the bar is as tall as the pad, since a shorter bar leaves 0.005 um poly
notches beside it (poly.2). The B pads lean out over the rail columns and join
over met1 (y 1.87, 0.14 above the Y via's pad, 0.155 below the VPWR rail). The
nfet Y drain, under A's contact, climbs to the pfet drains on met1; the three
pfet Y drains join on li1 at y 1.37 .. 1.54, under the two VPWR straps.

## Sizing

| device | kit nand2_2 W um | hulvet W um | why |
|---|---|---|---|
| nfets | 2 x 0.65 per input | 2 x 0.52 | Two fingers of the template's widest single nfet, twice hu_nand2_1. |
| pfets | 2 x 1.00 per input | 2 x 0.78 | Two fingers of hu_inv_1's pfet (the widest single pfet finger is 0.785). |

The kit's 2.72 um row gives its fingers 25% more width than ours; at the same
FO4 load the cell is slower than the kit twin by about that ratio (measured by
`hulvet compare nand2x2`). A third finger per input would take the cell past the
kit's 5 sites.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> Y, load 16 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_nand2_2 | 5.47 | 2.72 | 177.3 | 39.21 | 2.75 |
| sky130_fd_sc_hd__nand2_2 | 6.26 | 3.39 | 169.6 | 41.36 | 2.91 |

Timing and power over 7 slews x 7 loads: hu_nand2_2__tt_025C_1v80.lib and hu_nand2_2__ss_100C_1v60.lib (make views).
