# hu_or3_1

Three-input OR: **X = A | B | C**, the library's role of sky130_fd_sc_hd__or3_1,
built as the document builds OR (a NOR followed by an output inverter, inside
one cell), in the kit cell's 5 sites.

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
| XPA | pfet_01v8_hvt | 0.78 | 0.15 | A, next to nd | NOR3 |
| XPB | pfet_01v8_hvt | 0.78 | 0.15 | B, middle of the stack | NOR3 |
| XPC | pfet_01v8_hvt | 0.78 | 0.15 | C, next to VPWR | NOR3 |
| XNA, XNB, XNC | nfet_01v8 | 0.52 each | 0.15 | A, B, C | NOR3 |
| XNI | nfet_01v8 | 0.52 | 0.15 | nd | inverter |
| XPI | pfet_01v8_hvt | 0.78 | 0.15 | nd | inverter |

The gates, the four narrow pads, the pins and the output inverter are placed as
in hu_and3_1 (see its datasheet for why the rail contact takes 0.04 um more
diffusion); the NOR's rows are the dual: nfet strip X | I | VGND | C | nd | B |
VGND | A | nd, pfet strip X | I | VPWR | C | stack | B | stack | A | nd. The two
nfet nd drains join on a met1 bar at y 0.55 that climbs the right column to the
pfet nd drain; nd runs on li1 at y 1.37 .. 1.54 to I's pad; X crosses the gap
on met1 at x 0.27.

## Sizing

| device | kit or3_1 W um | hulvet W um | why |
|---|---|---|---|
| NOR3 pfets (series) | 0.42 | 0.78 | hu_inv_1's pfet, the widest single finger: three hvt pfets in series make the NOR's rising edge (X falling) the cell's slow one. |
| NOR3 nfets | 0.42 | 0.52 | The row's single nfet width (one strip for the NOR and the inverter). |
| inverter nfet | 0.65 | 0.52 | hu_inv_1's nfet. |
| inverter pfet | 1.00 | 0.78 | hu_inv_1's pfet. A second inverter finger would take the cell past 5 sites. |

Minimum widths in SKY130 are 0.42 um for both devices (diff/tap.2).

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> X, load 8 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_or3_1 | 5.47 | 1.32 | 250.4 | 26.08 | 1.84 |
| sky130_fd_sc_hd__or3_1 | 6.26 | 1.46 | 326.8 | 26.89 | 2.62 |

Timing and power over 7 slews x 7 loads: hu_or3_1__tt_025C_1v80.lib and hu_or3_1__ss_100C_1v60.lib (make views).
