# hu_nor2_2

Two-input NOR with twice hu_nor2_1's pull-down: **Y = !(A | B)**, the library's
role of sky130_fd_sc_hd__nor2_2, in the kit cell's 5 sites.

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
| XNA1, XNA2, XNB1, XNB2 | nfet_01v8 | 0.52 each | 0.15 | A, B |
| XPA1, XPA2 | pfet_01v8_hvt | 0.78 each | 0.15 | A, next to Y |
| XPB1, XPB2 | pfet_01v8_hvt | 0.78 each | 0.15 | B, next to VPWR |

The dual of hu_nand2_2 on the same gates (B A A B), pads and pins: nfet strip
VGND | B | Y | A | VGND | A | Y | B | VGND, pfet strip VPWR | B | stack | A | Y |
A | stack | B | VPWR (two series stacks sharing the Y drain). The two nfet Y
drains join on a met1 bar at y 0.55 that climbs the middle column, over A's
contact, to the shared pfet drain.

## Sizing

| device | kit nor2_2 W um | hulvet W um | why |
|---|---|---|---|
| nfets | 2 x 0.65 per input | 2 x 0.52 | Two fingers of the template's widest single nfet. |
| pfets (series) | 2 x 1.00 per input | 2 x 0.78 | Two series stacks of hu_inv_1's pfet: the same pull-up as hu_nor2_1 (the document's doubled NOR pull-up, which costs hu_nor2_1 6 sites), here with twice its pull-down in 5 sites. |

The rising edge, through two 0.78 um hvt pfets in series, is the slow one;
the kit's 2.72 um row gives its pfets 1.00 um. A wider pull-up needs a second
pair of stacks and four more gates, past the kit's 5 sites.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> Y, load 16 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_nor2_2 | 5.47 | 2.49 | 211.9 | 38.35 | 2.82 |
| sky130_fd_sc_hd__nor2_2 | 6.26 | 4.14 | 212.3 | 44.77 | 2.98 |

Timing and power over 7 slews x 7 loads: hu_nor2_2__tt_025C_1v80.lib and hu_nor2_2__ss_100C_1v60.lib (make views).
