# hu_xor2_1

Two-input exclusive OR: **X = A ^ B**, restoring (every output edge comes from
the rails). Built as the kit's xor2_1 is: a NOR2 makes n1 = !(A | B), and an
AOI21 makes X = !((A & B) | n1). The cell a synthesizer needs for sums,
comparators and parity (without it a 16-bit adder maps to a 34-deep NAND2 ripple).

## Pins

| pin | direction | li1 grid point (x, y um) |
|---|---|---|
| A | input | 2.21, 1.19 |
| B | input | 0.51, 1.19 |
| X | output | 1.19, 1.53 |
| VPWR, VGND | supply rails (met1) | |
| VPB, VNB | nwell, pwell bodies | |

## Size

7 sites x 1 row: 3.22 x 2.38 um = 7.66 um2, 0.875 x the kit's xor2_1
(7 sites of 2.72 um: 8.76 um2).

## Transistors

| device | type | W um | L um | gate | stage |
|---|---|---|---|---|---|
| XNA1, XNB1 | nfet_01v8 | 0.52 each | 0.15 | A, B (parallel) | NOR2 |
| XPA1, XPB1 | pfet_01v8_hvt | 0.78 each | 0.15 | A at VPWR, B at n1 (series) | NOR2 |
| XNN | nfet_01v8 | 0.52 | 0.15 | n1 | AOI21 |
| XNA2, XNB2 | nfet_01v8 | 0.52 each | 0.15 | A at X, B at VGND (series) | AOI21 |
| XPN | pfet_01v8_hvt | 0.78 | 0.15 | n1, at VPWR | AOI21 |
| XPA2, XPB2 | pfet_01v8_hvt | 0.78 each | 0.15 | A, B (parallel, at X) | AOI21 |

Every device is one finger at the template's widest (nfet 0.52, pfet 0.78 of
the 0.785 limit, reports/template.md): a second finger of any device would
add at least one site, and 7 sites is the kit's count. The kit sizes the same
ten devices 0.65 / 1.0 um; ours are 0.8 x and 0.78 x as wide, which is what
the 2.38 um row costs in delay (see the figures).

Layout: both networks share one Euler path, so each row is one unbroken strip
with the gates B A N A B (N carries n1):

    nfet: VGND | B | m | A | X | N | VGND | A | n1 | B | VGND
    pfet: q    | B | X | A | q | N | VPWR | A | p1 | B | n1

The AOI pull-up is drawn with the n1 pfet at VPWR and the parallel A/B pfets
at X (the other order of the same series path would break the pfet strip).
Five gate contacts in the single contact row set the poly pitch at 0.54 um
(pads 0.33 wide, 0.21 apart); the pads sit off their columns so that X climbs
on li1 between the A and N pads. A, B and the NOR's nfet drain n1 cross on met1.

The graded arc A -> X (B = 0) goes through both stages: X rises when n1 has
fallen, and falls only after n1 has risen through the NOR's two series hvt
pfets; that series pull-up, 0.78 um against the kit's 1.0 um, is most of the
gap to the kit's delay below (a target not met: UNMET.md).

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> X, load 8 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_xor2_1 | 7.66 | 3.04 | 339.0 | 32.88 | 2.88 |
| sky130_fd_sc_hd__xor2_1 | 8.76 | 4.32 | 287.3 | 34.03 | 2.42 |

Timing and power over 7 slews x 7 loads: hu_xor2_1__tt_025C_1v80.lib and hu_xor2_1__ss_100C_1v60.lib (make views).
