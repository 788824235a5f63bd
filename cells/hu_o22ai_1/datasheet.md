# hu_o22ai_1

Two-by-two OR-AND-INVERT: **Y = !((A1 | A2) & (B1 | B2))**, the dual of hu_a22oi_1.

## Pins

| pin | direction | li1 pin-grid point (x, y um) |
|---|---|---|
| A2 | input | 0.51, 1.19 |
| A1 | input | 1.19, 1.19 |
| B1 | input | 1.53, 1.19 |
| Y | output | 1.87, 1.19 |
| B2 | input | 2.21, 1.19 |
| VPWR, VGND | supply rails (met1) | |
| VPB, VNB | nwell, pwell bodies | |

## Size

6 sites x 1 row: 2.76 x 2.38 um = 6.57 um2. The kit twin sky130_fd_sc_hd__o22ai_1 is 5
sites (6.26 um2): this cell is 1.05x its area, not the 0.875x target (UNMET.md).

Why not 5 sites: the four gate contacts share the one contact row of the gap between the
device rows (its cut between licon.14 above the nfets and licon.9 under the psdm band).
Each contact's poly, turned upright, is 0.27 um wide and must keep 0.21 um (poly.2) from
the next contact and from every other gate crossing the gap, and Y must cross the gap
between two contacts on li1 (0.17 um each side). The outer gates cannot sit under
their contacts, because the strip's end contact columns need 0.265 um beyond them, so
their contacts hang outward beside them and widen the row of contacts. Laid out at
these minimums, the contact row needs about 2.4 um of the 5 sites' 2.30 um.

## Transistors

| device | type | W um | L um | gate | between |
|---|---|---|---|---|---|
| XNA1 | nfet_01v8 | 0.52 | 0.15 | A1 | VGND, m |
| XNA2 | nfet_01v8 | 0.52 | 0.15 | A2 | VGND, m |
| XNB1 | nfet_01v8 | 0.52 | 0.15 | B1 | m, Y |
| XNB2 | nfet_01v8 | 0.52 | 0.15 | B2 | m, Y |
| XPA1 | pfet_01v8_hvt | 0.78 | 0.15 | A1 | Y, pa |
| XPA2 | pfet_01v8_hvt | 0.78 | 0.15 | A2 | pa, VPWR |
| XPB1 | pfet_01v8_hvt | 0.78 | 0.15 | B1 | Y, pb |
| XPB2 | pfet_01v8_hvt | 0.78 | 0.15 | B2 | pb, VPWR |

Every device is one finger at the template's widest (nfet 0.52, pfet 0.78). Both networks
stand two in series; doubling the widths for inverter drive would take two fingers per
device and about four more sites, so, as in hu_a22oi_1 and hu_nand2_1, the stacks stay at
the widest single finger. The kit's o22ai_1 uses 0.65 / 1.0 um. A1 and B1 sit at the
output side of their pfet stacks: they are the faster inputs (the lab's arc A1 -> Y).

## Layout

hu_a22oi_1's frame (hu::gates_22: gates A2 A1 B1 B2, columns 0.56 um apart, contacts
upright in the gap):

    nfet:    m | A2 | VGND | A1 | m | B1 | Y | B2 | m
    pfet: VPWR | A2 | pa   | A1 | Y | B1 | pb | B2 | VPWR

The three m columns are in the nfet strip. In hu_a22oi_1 the same three columns (there
in the pfet strip) join on li1 above and below the rail strap; here they cannot: between
the VGND strap's top (0.545) and the contact row's li (0.87) there are 0.325 um, not the
0.51 an li1 bar needs with its two spacings (the contact row sits low in the gap, under
the psdm band). A met1 bar joins them instead, just above the VGND rail (0.165 um from
it), with a via on each m column; the pins stay on li1 in the middle of the cell. Y leaves
its pfet contact (between A1 and B1) along the top of the strip, crosses the gap between
B1's and B2's contacts and ends on its nfet contact.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A1 -> Y, load 8 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_o22ai_1 | 6.57 | 1.3 | 246.0 | 22.78 | 2.11 |
| sky130_fd_sc_hd__o22ai_1 | 6.26 | 2.14 | 233.5 | 27.7 | 2.22 |

Timing and power over 7 slews x 7 loads: hu_o22ai_1__tt_025C_1v80.lib and hu_o22ai_1__ss_100C_1v60.lib (make views).
