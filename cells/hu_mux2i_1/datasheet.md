# hu_mux2i_1

Inverting 2:1 multiplexer: **Y = !(S ? A1 : A0)**, restoring: every edge of Y
is drawn from VPWR or VGND through a two-device stack, never passed from a
data input (unlike hu_mux2_tg_1). The select inverter is inside.

## Pins

| pin | direction | li1 grid point (x, y um) |
|---|---|---|
| A0 | input | 1.19, 1.19 |
| A1 | input | 2.21, 1.19 |
| S | input | 2.89, 1.19 |
| Y | output | 1.87, 0.85 |
| VPWR, VGND | supply rails (met1) | |
| VPB, VNB | nwell, pwell bodies | |

## Size

7 sites x 1 row: 3.22 x 2.38 um = 7.66 um2, 0.766 x the kit's mux2i_1
(8 sites of 2.72 um: 10.01 um2): one site fewer than the kit.

## Transistors

| device | type | W um | L um | gate | role |
|---|---|---|---|---|---|
| XNI, XPI | nfet_01v8 / pfet_01v8_hvt | 0.52 / 0.78 | 0.15 | S | select inverter, Sb |
| XNS0, XNA0 | nfet_01v8 | 0.52 each | 0.15 | Sb at Y, A0 at VGND | A0 pull-down stack |
| XPS0, XPA0 | pfet_01v8_hvt | 0.78 each | 0.15 | S at VPWR, A0 at Y | A0 pull-up stack |
| XNA1, XNS1 | nfet_01v8 | 0.52 each | 0.15 | A1 at Y, S at VGND | A1 pull-down stack |
| XPS1, XPA1 | pfet_01v8_hvt | 0.78 each | 0.15 | Sb at Y, A1 at VPWR | A1 pull-up stack |

One finger each at the template's widest single fingers (nfet 0.52, pfet
0.78); the kit sizes the stacks 0.65 / 1.0 um and its select inverter the
same. A wider stack would take fingers: two more columns and at least a site.

Layout: both rows are one unbroken strip over a common Euler path, gates
S A0 Sb A1 S:

    nfet: Sb   | S | VGND | A0 | c | Sb | Y | A1 | d    | S | VGND
    pfet: VPWR | S | a    | A0 | Y | Sb | b | A1 | VPWR | S | Sb

The first S column is the inverter's nfet and the A0 stack's pfet, the last
the A1 stack's nfet and the inverter's pfet; that sharing is what saves the
kit's eighth site. Columns are spaced unevenly (0.43 to 0.69 um) so that Sb
climbs on li1 at the left edge to a channel at y 1.45 and Y between the Sb
and A1 pads; Sb reaches its pfet drain and S joins its two pads on met1.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc S -> Y, load 8 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_mux2i_1 | 7.66 | 4.12 | 283.5 | 29.81 | 3.16 |
| sky130_fd_sc_hd__mux2i_1 | 10.01 | 4.58 | 287.2 | 35.32 | 3.67 |

Timing and power over 7 slews x 7 loads: hu_mux2i_1__tt_025C_1v80.lib and hu_mux2i_1__ss_100C_1v60.lib (make views).
