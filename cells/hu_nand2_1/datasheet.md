# hu_nand2_1

Two-input NAND: **Y = !(A & B)**. The first stage of the adder's AND gate
(ccs_tg_adder_4bit, section 3.4.2 and Table 3, row "NAND").

## Pins

| pin | direction | li1 grid point (x, y um) |
|---|---|---|
| A | input | 1.19, 1.19 |
| B | input | 0.17, 1.19 |
| Y | output | 0.85, 0.51 |
| VPWR, VGND | supply rails (met1) | |
| VPB, VNB | nwell, pwell bodies | |

## Size

3 sites x 1 row: 1.38 x 2.38 um = 3.28 um2, the kit twin's 3 sites (0.875 x its
3.75 um2). Until issue 14 it was 4 sites (4.38 um2, 1.17x).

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

## Layout (issue 14: 4 sites to 3)

Both strips run from x 0.135 to 1.245 (half of diff/tap.3's 0.27 to each cell
edge) with the two gates on the contacted 0.43 um pitch (x 0.40 and 0.83): three
contact columns, nothing else. The two gate contacts sit in the gap between the
device rows (the only place for them: licon.14 above the nfet and the psdm band
below fix the cut at y 1.035, tech/template.tcl's gcon_y) and are pushed out over
the end contact columns, cuts centred 0.32 um from each edge: no further, or the
npc that Magic draws 0.1 um around a poly contact comes within 0.27 um (npc.2) of
a neighbour's pushed the same way (with the B cut at 0.30 the kit deck finds 3
npc.2 in the abutment array). That leaves 0.57 um of li1 between the two pads,
enough for Y to cross the gap on li1 (0.23 wide, li.3 0.17 to each pad): no met1
in the cell. The 4-site cell started its strips 0.35 um in from each edge and put
the pads and pin strips beside the strips' ends.

The pfet sources reach VPWR through two cuts each (y 2.0 and 1.58): Magic's
extraction counts 585 ohm per diffusion contact on pdiff, and with one cut the
cell measured 159.3 ps; with two, 154.6 ps. The nfet contacts stay single (a
0.52 um finger holds one cut across its width).

Pins: B and A on li1 strips over their pads (x 0.15..0.405 and 0.975..1.195,
y 0.715 / 0.80 .. 1.245, under the VPWR straps); Y on the foot of its strip along
the nfet contact row, up to y 0.63 so that a via at (0.85, 0.51) sits on li1.

## Speed against the kit twin

The cell is 9% slower than sky130_fd_sc_hd__nand2_1 at the lab's 8 fF (154.6 vs
141.3 ps, table below; 158.7 ps at 4 sites). The kit's nand2_1 has Wn 0.65 and Wp 1.00 in
its 2.72 um row; here one finger is capped at Wn 0.52 (nsdm band to y 0.88, ndiff
enclosed by 0.125: nsd.5) and Wp 0.785 (psdm band from y 1.235), and a second
finger per input needs two more gate columns: 5 sites, hu_nand2_2. The delay
target stays a row in UNMET.md; area and energy are met.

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
| hu_nand2_1 | 3.28 | 1.46 | 154.6 | 19.98 | 1.37 |
| sky130_fd_sc_hd__nand2_1 | 3.75 | 1.77 | 141.3 | 21.39 | 1.45 |

Timing and power over 7 slews x 7 loads: hu_nand2_1__tt_025C_1v80.lib and hu_nand2_1__ss_100C_1v60.lib (make views).
