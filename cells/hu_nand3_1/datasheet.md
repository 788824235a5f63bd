# hu_nand3_1

Three-input NAND: **Y = !(A & B & C)**, the library's role of
sky130_fd_sc_hd__nand3_1 (a synthesizer's NAND3), in the kit cell's 4 sites.

## Pins

| pin | direction | li1 grid point (x, y um) |
|---|---|---|
| A | input | 1.19, 1.19 |
| B | input | 0.85, 0.85 |
| C | input | 0.51, 1.19 |
| Y | output | 1.53, 1.87 |
| VPWR, VGND | supply rails (met1) | |
| VPB, VNB | nwell, pwell bodies | |

## Size

4 sites x 1 row: 1.84 x 2.38 um = 4.38 um2, 0.875 x the kit twin's 1.84 x 2.72 um.

## Transistors

| device | type | W um | L um | gate |
|---|---|---|---|---|
| XNA | nfet_01v8 | 0.52 | 0.15 | A, next to Y |
| XNB | nfet_01v8 | 0.52 | 0.15 | B, middle of the stack |
| XNC | nfet_01v8 | 0.52 | 0.15 | C, next to VGND |
| XPA, XPB, XPC | pfet_01v8_hvt | 0.78 each | 0.15 | A, B, C |

Gates C, B, A from left to right on one strip per row, on the contacted 0.43 um
pitch (the pfet strip has a contact between every two gates: VPWR | C | Y | B |
VPWR | A | Y). The nfets are in series on shared diffusion with no contact
(VGND | C | stack | B | stack | A | Y); A is at the output, the last-arriving,
faster input. The strip spans 0.15 .. 1.69 of the 1.84 um cell, 0.15 from each
edge (0.30 to a mirrored neighbour, diff/tap.3 asks 0.27).

Three gate contacts share the one gap between the device rows only as narrow
pads (0.27 x 0.33, licon.8a's 0.08 taken along y: `hu::pcon_v`), 0.48 apart so
that poly.2 (0.21) holds between pads; the C pad leans left, A's right. With all
three pads in the gap, no li1 crosses it at the strip's ends, so the nfet Y
drain reaches the pfet drains on a short met1 strap in the cell's right column
(x 1.565, y 0.55 .. 1.5, each via clear of the diffusion contacts). The two pfet Y drains join on li1 at y 1.37 .. 1.54,
under the middle VPWR strap.

## Sizing

| device | kit nand3_1 W um | hulvet W um | why |
|---|---|---|---|
| nfets (series) | 0.65 | 0.52 | The template's widest single nfet finger; a second finger per nfet would cost three sites. The pull-down of three 0.52 nfets in series is the cell's slow edge and the reason it is slower than the kit cell at the same load (the kit's row is 2.72 um tall). |
| pfets (parallel) | 1.00 | 0.78 | hu_inv_1's pfet, just under the widest single pfet finger 0.785. |

Minimum widths in SKY130 are 0.42 um for both devices (diff/tap.2).

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> Y, load 8 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_nand3_1 | 4.38 | 1.45 | 176.4 | 20.81 | 1.03 |
| sky130_fd_sc_hd__nand3_1 | 5.0 | 1.77 | 161.8 | 22.95 | 1.09 |

Timing and power over 7 slews x 7 loads: hu_nand3_1__tt_025C_1v80.lib and hu_nand3_1__ss_100C_1v60.lib (make views).
