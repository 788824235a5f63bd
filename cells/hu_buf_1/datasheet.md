# hu_buf_1

Smallest buffer: two inverting stages in one cell. Function: **X = A**. The library's
non-inverting gate of unit drive, for the synthesizer's buffering and for timing repair
(hold fixes, splitting a long net).

## Pins

| pin | direction | li1 pin-grid point (x, y um) |
|---|---|---|
| A | input | 1.19, 1.19 |
| X | output | 0.51, 0.51 |
| VPWR, VGND | supply rails (met1) | |
| VPB, VNB | nwell, pwell bodies | |

## Size

4 sites x 1 row: 1.84 x 2.38 um = 4.38 um2. The kit twin sky130_fd_sc_hd__buf_1 is 3
sites (3.75 um2): this cell is 1.17x its area, not the 0.875x target (UNMET.md).

Why not 3 sites: both stages share one diffusion strip per row (X | G2 | shared source |
G1 | n1), which is 1.11 um long and would just fit 3 sites (1.38 um, 0.135 um to each
edge for diff/tap.3 across the abutment). What does not fit is the gap between the
device rows: it holds one poly-contact row (its cut between licon.14 above the nfet and
licon.9 under the full-width psdm band), and both gate contacts must sit in it, beside
gates 0.43 um apart. With the strip at 1.11 um, every arrangement of the two contacts
leaves one li1 shape 0.04 um short of li.3 (0.17 um) against a drain column or the
cell edge; it fits only with a met1 jumper over a pin, which would block the router's
access to that pin. The fourth site spreads the shared-source column (gates 0.66 um
apart), so both contacts sit beside their gates on li1 alone.

## Transistors

| device | type | W um | L um | gate |
|---|---|---|---|---|
| XMN1 | nfet_01v8 | 0.52 | 0.15 | A (stage 1, drain n1) |
| XMP1 | pfet_01v8_hvt | 0.78 | 0.15 | A |
| XMN2 | nfet_01v8 | 0.52 | 0.15 | n1 (stage 2, drain X) |
| XMP2 | pfet_01v8_hvt | 0.78 | 0.15 | n1 |

Every device is one finger at the template's widest (nfet 0.52, pfet 0.78, just under
the 0.785 limit, reports/template.md): the kit's buf_1 uses the same 0.52 / 0.79 in both
stages, so the input cap and the drive match the twin. A smaller first stage would cut
the input cap, but a narrower strip segment under one gate only adds a diffusion jog
and saves no site. The two sources share one contact column to each rail.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> X, load 8 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_buf_1 | 4.38 | 1.94 | 179.0 | 24.24 | 2.75 |
| sky130_fd_sc_hd__buf_1 | 3.75 | 2.05 | 176.7 | 24.62 | 2.76 |

Timing and power over 7 slews x 7 loads: hu_buf_1__tt_025C_1v80.lib and hu_buf_1__ss_100C_1v60.lib (make views).
