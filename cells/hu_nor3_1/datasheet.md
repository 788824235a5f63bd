# hu_nor3_1

Three-input NOR: **Y = !(A | B | C)**, the library's role of
sky130_fd_sc_hd__nor3_1 (a synthesizer's NOR3), in the kit cell's 4 sites.

## Pins

| pin | direction | li1 grid point (x, y um) |
|---|---|---|
| A | input | 1.19, 1.19 |
| B | input | 0.85, 1.19 |
| C | input | 0.51, 1.19 |
| Y | output | 1.53, 1.87 |
| VPWR, VGND | supply rails (met1) | |
| VPB, VNB | nwell, pwell bodies | |

## Size

4 sites x 1 row: 1.84 x 2.38 um = 4.38 um2, 0.875 x the kit twin's 1.84 x 2.72 um.

## Transistors

| device | type | W um | L um | gate |
|---|---|---|---|---|
| XPA | pfet_01v8_hvt | 0.78 | 0.15 | A, next to Y |
| XPB | pfet_01v8_hvt | 0.78 | 0.15 | B, middle of the stack |
| XPC | pfet_01v8_hvt | 0.78 | 0.15 | C, next to VPWR |
| XNA, XNB, XNC | nfet_01v8 | 0.52 each | 0.15 | A, B, C |

The gates (C, B, A from left to right), their narrow pads (`hu::pcon_v`, 0.48
apart in the one gap) and the input pins are placed as in hu_nand3_1; the
device rows are the dual: nfet strip VGND | C | Y | B | VGND | A | Y, pfet
strip VPWR | C | stack | B | stack | A | Y with the stack nodes uncontacted
shared diffusion. The gap holds the three gate pads, so the two nfet Y drains
join on a met1 bar at y 0.55 (each via clear of its diffusion contact, 0.14
above the VGND rail's met1), which climbs the right column to the pfet Y drain.

## Sizing

| device | kit nor3_1 W um | hulvet W um | why |
|---|---|---|---|
| pfets (series) | 1.00 | 0.78 | hu_inv_1's pfet, just under the template's widest single pfet finger 0.785. Three in series make the rising edge the slow one; a doubled pull-up (the document's NOR sizing, as hu_nor2_1) would need a second finger per pfet and about four more sites, which the kit twin's 4 sites do not leave. |
| nfets (parallel) | 0.65 | 0.52 | The template's widest single nfet finger. |

Minimum widths in SKY130 are 0.42 um for both devices (diff/tap.2).

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> Y, load 8 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_nor3_1 | 4.38 | 1.33 | 251.8 | 20.04 | 1.41 |
| sky130_fd_sc_hd__nor3_1 | 5.0 | 2.26 | 251.8 | 25.71 | 1.48 |

Timing and power over 7 slews x 7 loads: hu_nor3_1__tt_025C_1v80.lib and hu_nor3_1__ss_100C_1v60.lib (make views).
