# hu_or2_1

Two-input OR: `X = A | B`, built as the document builds it (section 3.4.2): a
NOR2 followed by an output inverter, both inside this cell.

| pin | direction | grid point (um) |
|---|---|---|
| A | input | (0.51, 1.19) |
| B | input | (1.53, 1.19) |
| X | output | (3.23, 0.85) |
| VPWR, VGND | rails (met1) | row edges |
| VPB, VNB | bodies | nwell, pwell |

Size: 9 sites, 4.14 x 2.38 um = 9.85 um2.

Transistors (L 0.15 um everywhere):
- NOR2 stage (the same drawing as hu_nor2_1): nfet_01v8 A and B in parallel, one
  0.52 um finger each; pfet_01v8_hvt A and B in series, two stacks of 0.78 um
  fingers (gates A B B A), i.e. 1.56 um per input. Its output n reaches the
  inverter's gate pad over a met1 track at y 0.60 (up to the pad at y 1.035),
  clear of the B pad so that B keeps a met1 via landing; the two A columns are
  joined over met1 at y 1.45.
- Output inverter: nfet_01v8 2 x 0.52 = 1.04 um, pfet_01v8_hvt 2 x 0.78 = 1.56 um,
  two fingers sharing the X contact.

## Sizing

| device | document 0.18 um W (nm) | SKY130 W (um) | why |
|---|---|---|---|
| NOR nfet A, B (parallel) | 420 | 0.52 | the equivalent inverter's nfet (hu_inv_1, the template's widest single nfet finger; minimum width is 0.42) |
| NOR pfet A, B (series) | 1920 | 2 x 0.78 = 1.56 | doubled from hu_inv_1's 0.78 as the document doubles its 920; one pfet finger is at most 0.785, so two fingers |
| OR inverter nfet | 1420 | 2 x 0.52 = 1.04 | two fingers of the widest single nfet |
| OR inverter pfet | 2840 | 2 x 0.78 = 1.56 | two fingers of the widest single pfet |

The document's text gives the output inverter as 2840/1420 (Wp/Wn, its notation
for the 920/420 inverter); Table 3's "OR inverter" row prints 1420 under PMOS and
2840 under NMOS, which we read as the two columns swapped: with 2840 nfet the
stage would be strongly skewed, against the document's equal-edge sizing. Its
intent is an output inverter several times the NOR's equivalent inverter, to
drive fan-out. This is a drive-1 cell, so we keep the intent at two fingers per
device (twice hu_inv_1, Wp/Wn ratio 1.5 as in hu_inv_1); the document's full
three-fold size belongs to a drive-2 or drive-4 variant (three or more fingers).

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> X, load 8 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_or2_1 | 9.85 | 3.25 | 212.7 | 35.54 | 4.26 |
| sky130_fd_sc_hd__or2_1 | 6.26 | 1.34 | 244.1 | 25.43 | 2.93 |

Timing and power over 7 slews x 7 loads: hu_or2_1__tt_025C_1v80.lib and hu_or2_1__ss_100C_1v60.lib (make views).
