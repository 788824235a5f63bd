# hu_o21ai_1

Two-input OR into a two-input NAND, inverted: **Y = !((A1 | A2) & B1)**. One
stage, restoring; the dual of hu_a21oi_1.

## Pins

| pin | direction | li1 grid point (x, y um) |
|---|---|---|
| A1 | input | 0.85, 1.19 |
| A2 | input | 0.51, 1.19 |
| B1 | input | 1.53, 1.19 |
| Y | output | 1.53, 0.51 |
| VPWR, VGND | supply rails (met1) | |
| VPB, VNB | nwell, pwell bodies | |

## Size

4 sites x 1 row: 1.84 x 2.38 um = 4.38 um2, 0.875 x the kit's o21ai_1
(4 sites of 2.72 um: 5.00 um2).

## Transistors

| device | type | W um | L um | gate | role |
|---|---|---|---|---|---|
| XNA1, XNA2 | nfet_01v8 | 0.52 each | 0.15 | A1, A2 (parallel, VGND to q) | pull-down |
| XNB1 | nfet_01v8 | 0.52 | 0.15 | B1 (q to Y) | pull-down |
| XPA1 | pfet_01v8_hvt | 0.78 | 0.15 | A1, at Y | series pair |
| XPA2 | pfet_01v8_hvt | 0.78 | 0.15 | A2, at VPWR | series pair |
| XPB1 | pfet_01v8_hvt | 0.78 | 0.15 | B1 | parallel to the pair |

One finger each at the template's widest single fingers (nfet 0.52, pfet
0.78); more would take sites beyond the kit's 4. The kit sizes the same
devices 0.65 / 1.0 um (its B1 pfet 0.7). A1 is the series pfet next to the
output, the faster input.

Layout, gates A2 A1 B1 at the 0.43 pitch, upright gate pads (hu::gpad) as
in hu_a21oi_1:

    nfet: q    | A2 | VGND | A1 | q | B1 | Y
    pfet: VPWR | A2 | m    | A1 | Y | B1 | VPWR

The nfet row (0.52 um) leaves no room for a li1 channel beside its VGND
strap, so the two q contacts join on met1 at y 0.60; Y goes from its nfet end
contact up the right edge on met1 to the pfet drain between A1 and B1.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A1 -> Y, load 8 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_o21ai_1 | 4.38 | 1.33 | 229.6 | 21.43 | 1.73 |
| sky130_fd_sc_hd__o21ai_1 | 5.0 | 2.14 | 215.2 | 24.58 | 1.79 |

Timing and power over 7 slews x 7 loads: hu_o21ai_1__tt_025C_1v80.lib and hu_o21ai_1__ss_100C_1v60.lib (make views).
