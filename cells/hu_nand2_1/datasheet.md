# hu_nand2_1

Two-input NAND: **Y = !(A & B)**. The first stage of the adder's AND gate
(ccs_tg_adder_4bit, section 3.4.2 and Table 3, row "NAND").

## Pins

| pin | direction | li1 grid point (x, y um) |
|---|---|---|
| A | input | 1.53, 1.19 |
| B | input | 0.51, 1.19 |
| Y | output | 0.85, 1.19 |
| VPWR, VGND | supply rails (met1) | |
| VPB, VNB | nwell, pwell bodies | |

## Size

4 sites x 1 row: 1.84 x 2.38 um = 4.38 um2.

## Transistors

| device | type | W um | L um | gate |
|---|---|---|---|---|
| XNA | nfet_01v8 | 0.52 | 0.15 | A, next to Y |
| XNB | nfet_01v8 | 0.52 | 0.15 | B, next to VGND |
| XPA | pfet_01v8_hvt | 0.78 | 0.15 | A |
| XPB | pfet_01v8_hvt | 0.78 | 0.15 | B |

The nfets are in series on one diffusion strip (the stack node is shared
diffusion with no contact); A sits at the output side, B at the ground side, so
A is the later-arriving, faster input. The pfets are in parallel and share the
Y drain between the two gates.

## Sizing: the document's 0.18 um widths next to ours

| device | document (0.18 um) W nm | hulvet (SKY130) W um | why |
|---|---|---|---|
| NAND pull-down, each nfet | 920 | 0.52 | The document sizes the NAND to the W_eff of a 920/420 inverter, doubling the series nfets (420 -> about 920). Doubling hu_inv_1's 0.52 nfet would need 1.04 um: two fingers per nfet and two more sites. We keep one finger at the template's widest single nfet (0.52), the same width as hu_inv_1's nfet, so the pull-down is weaker than the inverter's; the sizing rule (nfets wider than the minimum 0.42 because they are stacked) is kept within one finger. |
| NAND pull-up, each pfet | 920 | 0.78 | The inverter-equivalent pfet, one per input, unchanged by the parallel connection: hu_inv_1's pfet (0.78, just under the template's widest single pfet finger 0.785). |

Minimum widths in SKY130 are 0.42 um for both devices (diff/tap.2); every device
here is a single finger, one device row each, as the 2.38 um template allows.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> Y, load 8 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_nand2_1 | 4.38 | 1.53 | 158.7 | 20.08 | 1.37 |
| sky130_fd_sc_hd__nand2_1 | 3.75 | 1.77 | 141.3 | 21.39 | 1.45 |

Timing and power over 7 slews x 7 loads: hu_nand2_1__tt_025C_1v80.lib and hu_nand2_1__ss_100C_1v60.lib (make views).
