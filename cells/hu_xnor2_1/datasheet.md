# hu_xnor2_1

Two-input exclusive NOR: **Y = !(A ^ B)**, restoring. Built as the kit's
xnor2_1 is: a NAND2 makes n2 = !(A & B), and an OAI21 makes
Y = !((A | B) & n2); it is hu_xor2_1 with the two networks exchanged.

## Pins

| pin | direction | li1 grid point (x, y um) |
|---|---|---|
| A | input | 2.21, 1.19 |
| B | input | 0.51, 1.19 |
| Y | output | 0.85, 0.85 |
| VPWR, VGND | supply rails (met1) | |
| VPB, VNB | nwell, pwell bodies | |

## Size

7 sites x 1 row: 3.22 x 2.38 um = 7.66 um2, 0.875 x the kit's xnor2_1
(7 sites of 2.72 um: 8.76 um2).

## Transistors

| device | type | W um | L um | gate | stage |
|---|---|---|---|---|---|
| XNA1, XNB1 | nfet_01v8 | 0.52 each | 0.15 | A at VGND, B at n2 (series) | NAND2 |
| XPA1, XPB1 | pfet_01v8_hvt | 0.78 each | 0.15 | A, B (parallel) | NAND2 |
| XNN | nfet_01v8 | 0.52 | 0.15 | n2, at VGND | OAI21 |
| XNA2, XNB2 | nfet_01v8 | 0.52 each | 0.15 | A, B (parallel, at Y) | OAI21 |
| XPN | pfet_01v8_hvt | 0.78 | 0.15 | n2 | OAI21 |
| XPA2, XPB2 | pfet_01v8_hvt | 0.78 each | 0.15 | A at Y, B at VPWR (series) | OAI21 |

One finger each at the template's widest single fingers (nfet 0.52, pfet
0.78): more drive would take fingers and sites beyond the kit's 7. The kit
sizes the same devices 0.65 / 1.0 um.

Layout: one unbroken strip per row, gates B A N A B (N carries n2):

    nfet: q    | B | Y | A | q | N | VGND | A | p1 | B | n2
    pfet: VPWR | B | m | A | Y | N | VPWR | A | n2 | B | VPWR

The nfet row is too short for a li1 channel beside its contacts, so the two q
contacts either side of Y join on met1 at y 0.60; Y climbs straight up on
li1 between the B and A pads (pads off their columns, poly pitch 0.54 as in
hu_xor2_1). A, B and n2's nfet end contact cross on met1. The core is
::hu::xnor2_core (lib/magic/draw.tcl), which hu_ha_1 places too.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> Y, load 8 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_xnor2_1 | 7.66 | 3.07 | 241.9 | 24.12 | 3.48 |
| sky130_fd_sc_hd__xnor2_1 | 8.76 | 4.47 | 241.6 | 28.26 | 3.63 |

Timing and power over 7 slews x 7 loads: hu_xnor2_1__tt_025C_1v80.lib and hu_xnor2_1__ss_100C_1v60.lib (make views).
