# hu_and3_1

Three-input AND: **X = A & B & C**, the library's role of
sky130_fd_sc_hd__and3_1, built as the document builds AND (a NAND followed by
an output inverter, inside one cell), in the kit cell's 5 sites.

## Pins

| pin | direction | li1 grid point (x, y um) |
|---|---|---|
| A | input | 1.87, 1.19 |
| B | input | 1.19, 1.19 |
| C | input | 0.85, 1.19 |
| X | output | 0.17, 1.87 |
| VPWR, VGND | supply rails (met1) | |
| VPB, VNB | nwell, pwell bodies | |

## Size

5 sites x 1 row: 2.30 x 2.38 um = 5.47 um2, 0.875 x the kit twin's 2.30 x 2.72 um.

## Transistors

| device | type | W um | L um | gate | stage |
|---|---|---|---|---|---|
| XNA | nfet_01v8 | 0.52 | 0.15 | A, next to nd | NAND3 |
| XNB | nfet_01v8 | 0.52 | 0.15 | B, middle of the stack | NAND3 |
| XNC | nfet_01v8 | 0.52 | 0.15 | C, next to VGND | NAND3 |
| XPA, XPB, XPC | pfet_01v8_hvt | 0.78 each | 0.15 | A, B, C | NAND3 |
| XNI | nfet_01v8 | 0.52 | 0.15 | nd | inverter |
| XPI | pfet_01v8_hvt | 0.78 | 0.15 | nd | inverter |

Gates I, C, B, A from left to right, one strip per row (0.145 .. 2.155): nfet
strip X | I | VGND | C | stack | B | stack | A | nd, pfet strip X | I | VPWR | C |
nd | B | VPWR | A | nd. The inverter shares the NAND's rail contacts. Four gate
pads share the one gap (`hu::pcon_v`, 0.48 apart); a pad may lean 0.05 off its
gate only where no other gate is within poly.2's 0.21, so the shared rail
contact takes 0.04 um more diffusion (I to C pitch 0.47 instead of 0.43) and
C's pad leans towards I, B's is centred, A's leans right, I's leans left over
the X column. X therefore crosses the gap on met1 (x 0.27), as the NAND output
nd does on the right (x 2.03); nd runs on li1 at y 1.37 .. 1.54, under the
VPWR straps, to I's pad.

## Sizing

| device | kit and3_1 W um | hulvet W um | why |
|---|---|---|---|
| NAND3 nfets | 0.42 | 0.52 | The template's widest single nfet finger, as in hu_nand3_1: three in series, the wider the faster the inverter's input falls. The strip's width is one for the row, so the NAND and the inverter share it. |
| NAND3 pfets | 0.42 | 0.78 | hu_nand3_1's pfets; they cost input capacitance (1.91 fF against the kit's 1.54) and buy the rising nd edge. |
| inverter nfet | 0.65 | 0.52 | hu_inv_1's nfet, the widest single finger. |
| inverter pfet | 1.00 | 0.78 | hu_inv_1's pfet. A second inverter finger would take the cell past 5 sites. |

Minimum widths in SKY130 are 0.42 um for both devices (diff/tap.2).

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> X, load 8 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_and3_1 | 5.47 | 1.42 | 213.5 | 25.86 | 3.35 |
| sky130_fd_sc_hd__and3_1 | 6.26 | 1.16 | 227.7 | 25.42 | 3.94 |

Timing and power over 7 slews x 7 loads: hu_and3_1__tt_025C_1v80.lib and hu_and3_1__ss_100C_1v60.lib (make views).
