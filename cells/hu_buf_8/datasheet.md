# hu_buf_8

Eight-finger buffer: a two-finger inverter driving an eight-finger inverter inside one
cell. Function: **X = A**. The library's strongest non-inverting driver.

## Pins

| pin | direction | li1 pin-grid point (x, y um) |
|---|---|---|
| A | input | 0.17, 1.19 |
| X | output | 3.57, 1.19 |
| VPWR, VGND | supply rails (met1) | |
| VPB, VNB | nwell, pwell bodies | |

## Size

11 sites x 1 row: 5.06 x 2.38 um = 12.04 um2, 0.80x the kit twin sky130_fd_sc_hd__buf_8
(12 sites of 2.72 um rows, 15.01 um2).

## Transistors

| stage | net | pfet_01v8_hvt | nfet_01v8 |
|---|---|---|---|
| 1 (A -> n1) | inner node n1 | 2 x 0.78 = 1.56 | 2 x 0.52 = 1.04 |
| 2 (n1 -> X) | output X | 8 x 0.78 = 6.24 | 8 x 0.52 = 4.16 |

Every finger is the template's widest single finger (nfet 0.52, pfet 0.78, reports/template.md).
The kit's buf_8 has 3 + 6 fingers of 0.65 / 1.0 (stage 2: 3.9 / 6.0 um): our eight
stage-2 fingers give 1.04-1.07x its output width in 0.80x its area. Stage 1 is two fingers,
a stage ratio of 4; two stage-1 fingers also put A's contact over a source column at the
cell edge, where it needs no room beside n1.

## Layout

One strip per device row: S | A | n1 | A | S | n1 | X | n1 | S | ... | n1 | S (gates in
capitals are poly: A twice, n1 eight times; the rest contact columns). A's contact sits
over the left source column (whose rail straps leave the gap free), its npc 0.135 um
from the cell edge (npc.2 against a mirrored neighbour), on a poly bar that ties both
stage-1 gates across the n1 column. The source column between the stages is 0.02 um
wider than the contacted pitch: that is enough for the stage-2 contact to sit in the gap
beside it, 0.21 um (poly.2) from A's bar, on the poly bar that ties the eight stage-2
gates. n1 runs on li1 along the gap, over A's bar, from its drain column to that contact.
The four X drain columns are joined by an li1 bar above the poly bars
(hu::drain_column). No met1 inside the cell.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> X, load 61 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_buf_8 | 12.04 | 3.74 | 259.3 | 146.8 | 13.77 |
| sky130_fd_sc_hd__buf_8 | 15.01 | 6.97 | 252.1 | 165.42 | 16.07 |

Timing and power over 7 slews x 7 loads: hu_buf_8__tt_025C_1v80.lib and hu_buf_8__ss_100C_1v60.lib (make views).
