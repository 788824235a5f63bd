# hu_buf_4

Four-finger buffer: an inverter driving a four-finger inverter inside one cell.
Function: **X = A**. For the synthesizer's and the timing repair's larger fan-outs.

## Pins

| pin | direction | li1 pin-grid point (x, y um) |
|---|---|---|
| A | input | 0.51, 1.19 |
| X | output | 1.87, 0.51 |
| VPWR, VGND | supply rails (met1) | |
| VPB, VNB | nwell, pwell bodies | |

## Size

6 sites x 1 row: 2.76 x 2.38 um = 6.57 um2, 0.875x the kit twin sky130_fd_sc_hd__buf_4
(6 sites of 2.72 um rows, 7.51 um2).

## Transistors

| stage | net | pfet_01v8_hvt | nfet_01v8 |
|---|---|---|---|
| 1 (A -> n1) | inner node n1 | 1 x 0.78 | 1 x 0.52 |
| 2 (n1 -> X) | output X | 4 x 0.78 = 3.12 | 4 x 0.52 = 2.08 |

Every finger is the template's widest single finger (nfet 0.52, pfet 0.78; the 0.785 pfet
limit is poly.2 across a flipped row seam, reports/template.md). The kit's buf_4 has
fingers of 0.65 / 1.0 in both stages (stage 2: 2.6 / 4.0): our row is 2.38 um, so the
same four fingers give 80% of the kit's stage-2 width. Stage 1 is one finger, as in the
kit, so the stage ratio is 4 (the kit's is 4 too); a fifth stage-2 finger would need a
seventh site.

## Layout

One diffusion strip per device row, eleven columns at the 0.43 um contacted pitch:
n1 | A | S | n1 | X | n1 | S | n1 | X | n1 | S (gates in capitals are poly, the rest
contact columns). Stage 1 shares its source column with stage 2. The four stage-2 gates
are tied by a 0.33 um poly bar across the gap between the device rows; its contact sits on
the first stage-2 gate, 0.21 um (poly.2) from A's contact. Both contacts are turned
upright (hu::pcon_v: 0.05 past the cut along x, 0.08 along y) so they fit beside
gates 0.43 um apart.

n1 leaves its drain column at the left edge, steps out to the edge around A's pad and
crosses over it to the stage-2 contact. The first X drain column sits right of that
contact, 0.045 um short of li.3 to cross the gap on li1: its two drains and the second X
column are joined by a met1 jumper (vias at y 0.55 and 1.885, clear of the rails by
met1.2). The jumper stays in the left half; the pins are on li1.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> X, load 31 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_buf_4 | 6.57 | 1.93 | 237.8 | 75.27 | 6.87 |
| sky130_fd_sc_hd__buf_4 | 7.51 | 2.41 | 222.2 | 80.69 | 7.35 |

Timing and power over 7 slews x 7 loads: hu_buf_4__tt_025C_1v80.lib and hu_buf_4__ss_100C_1v60.lib (make views).
