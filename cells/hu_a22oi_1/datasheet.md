# hu_a22oi_1

Two-by-two AND-OR-INVERT: **Y = !((A1 & A2) | (B1 & B2))**. One of the complex gates the
synthesizer asked for (issue 14): an AND-OR in one stage, where NAND2s and a NAND2 (or a
NAND2 per product and an OR) cost two levels.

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

6 sites x 1 row: 2.76 x 2.38 um = 6.57 um2, 0.875x the kit twin sky130_fd_sc_hd__a22oi_1
(6 sites of 2.72 um rows, 7.51 um2).

## Transistors

| device | type | W um | L um | gate | between |
|---|---|---|---|---|---|
| XNA1 | nfet_01v8 | 0.52 | 0.15 | A1 | Y, na |
| XNA2 | nfet_01v8 | 0.52 | 0.15 | A2 | na, VGND |
| XNB1 | nfet_01v8 | 0.52 | 0.15 | B1 | Y, nb |
| XNB2 | nfet_01v8 | 0.52 | 0.15 | B2 | nb, VGND |
| XPA1 | pfet_01v8_hvt | 0.78 | 0.15 | A1 | VPWR, m |
| XPA2 | pfet_01v8_hvt | 0.78 | 0.15 | A2 | VPWR, m |
| XPB1 | pfet_01v8_hvt | 0.78 | 0.15 | B1 | m, Y |
| XPB2 | pfet_01v8_hvt | 0.78 | 0.15 | B2 | m, Y |

Every device is one finger at the template's widest (nfet 0.52, pfet 0.78,
reports/template.md). The nfets stand two in series and the pfets two in series, so
both networks would want doubled widths for the drive of hu_inv_1; doubling takes two
fingers per device, a strip twice as long and about four more sites, so the stacks stay
at the widest single finger, as in hu_nand2_1, and the cell is a unit-drive AOI that is
slower than an inverter at the same load. The kit's a22oi_1 uses 0.65 / 1.0 um single
fingers (its 2.72 um row). A1 and B1 sit at the output side of their stacks, so they are
the later-arriving, faster inputs (the lab's arc is A1 -> Y).

## Layout

Gates A2 A1 B1 B2 left to right on one strip per device row:

    nfet: VGND | A2 | na | A1 | Y | B1 | nb | B2 | VGND
    pfet:    m | A2 | VPWR | A1 | m | B1 | Y | B2 | m

The columns are 0.56 um apart, not the 0.43 um contacted pitch: all four gate contacts
share the one contact row of the gap between the device rows (between licon.14 above the
nfets and licon.9 under the psdm band), and each contact (turned upright, 0.27 um of poly
along x) must keep poly.2 (0.21 um) from its neighbours, with Y crossing the gap between
B1's and B2's contacts. The three m columns are joined on li1: the left pair by a bar
under the VPWR strap, the right pair by a bar along the top of the pfet strip, over Y's
column; Y's pfet contact sits low in its column (y 1.51) to leave room for that bar, and
Y runs down the gap and along the nfet strip to its nfet contact. All on li1.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A1 -> Y, load 8 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_a22oi_1 | 6.57 | 1.42 | 214.5 | 23.52 | 1.79 |
| sky130_fd_sc_hd__a22oi_1 | 7.51 | 1.82 | 217.7 | 27.57 | 1.9 |

Timing and power over 7 slews x 7 loads: hu_a22oi_1__tt_025C_1v80.lib and hu_a22oi_1__ss_100C_1v60.lib (make views).
