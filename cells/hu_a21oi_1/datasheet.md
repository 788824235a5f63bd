# hu_a21oi_1

Two-input AND into a two-input NOR, inverted: **Y = !((A1 & A2) | B1)**. One
stage, restoring; the AOI a synthesizer uses for carry and select logic.

## Pins

| pin | direction | li1 grid point (x, y um) |
|---|---|---|
| A1 | input | 0.85, 1.19 |
| A2 | input | 0.51, 1.19 |
| B1 | input | 1.53, 1.19 |
| Y | output | 1.19, 0.51 |
| VPWR, VGND | supply rails (met1) | |
| VPB, VNB | nwell, pwell bodies | |

## Size

4 sites x 1 row: 1.84 x 2.38 um = 4.38 um2, 0.875 x the kit's a21oi_1
(4 sites of 2.72 um: 5.00 um2).

## Transistors

| device | type | W um | L um | gate | role |
|---|---|---|---|---|---|
| XNA1 | nfet_01v8 | 0.52 | 0.15 | A1, at Y | series pair |
| XNA2 | nfet_01v8 | 0.52 | 0.15 | A2, at VGND | series pair |
| XNB1 | nfet_01v8 | 0.52 | 0.15 | B1 | parallel to the pair |
| XPA1, XPA2 | pfet_01v8_hvt | 0.78 each | 0.15 | A1, A2 (parallel, VPWR to q) | pull-up |
| XPB1 | pfet_01v8_hvt | 0.78 | 0.15 | B1 (q to Y) | pull-up |

One finger each at the template's widest single fingers (nfet 0.52, pfet
0.78): a second finger would need two more gate columns and at least one more
site than the kit's 4. The kit sizes the same devices 0.65 / 1.0 um. A1 is
the series nfet next to the output (the later-arriving, faster input), as in
hu_nand2_1.

Layout, gates A2 A1 B1 at the 0.43 pitch:

    nfet: VGND | A2 | m    | A1 | Y | B1 | VGND
    pfet: q    | A2 | VPWR | A1 | q | B1 | Y

Three gates at 0.43 cannot all be contacted in the one contact row with the
0.33-wide pads of hu::pcon (adjacent pads would be 0.10 apart, poly.2 asks
0.21). Upright pads 0.27 wide (hu::gpad: licon.8a's 0.08 above and below
the cut, 0.05 at the sides) fit: the middle pad on its column keeps 0.21 to
both neighbours, the outer pads shift 0.05 outwards. The two q contacts join
along a li1 channel at y 1.58 under the VPWR strap; Y joins its nfet and
pfet drains on met1.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A1 -> Y, load 8 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_a21oi_1 | 4.38 | 1.45 | 223.2 | 21.59 | 1.42 |
| sky130_fd_sc_hd__a21oi_1 | 5.0 | 1.89 | 206.3 | 24.03 | 1.51 |

Timing and power over 7 slews x 7 loads: hu_a21oi_1__tt_025C_1v80.lib and hu_a21oi_1__ss_100C_1v60.lib (make views).
