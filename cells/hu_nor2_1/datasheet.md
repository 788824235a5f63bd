# hu_nor2_1

Two-input NOR: `Y = !(A | B)`.

| pin | direction | grid point (um) |
|---|---|---|
| A | input | (0.51, 1.19) |
| B | input | (1.53, 1.19) |
| Y | output | (0.85, 0.85) |
| VPWR, VGND | rails (met1) | row edges |
| VPB, VNB | bodies | nwell, pwell |

Size: 6 sites, 2.76 x 2.38 um = 6.57 um2.

Transistors (L 0.15 um everywhere): nfet_01v8 A and B in parallel, one finger of
0.52 um each; pfet_01v8_hvt A and B in series, two stacks of 0.78 um fingers side
by side (VPWR-A-m-B-Y-B-m-A-VPWR, gates A B B A sharing the Y contact), so each
input's pull-up is 2 x 0.78 = 1.56 um. The two A columns are joined over met1 at
y 1.45; the two B columns by a poly bar in the gap.

## Sizing

The document (ccs_tg_adder_4bit, section 3.4.2 and Table 3 "NOR") sizes its NOR
with the W_eff of its 920/420 (Wp/Wn) inverter and standard CMOS sizing: the
pull-down keeps the inverter's nfet width, the series pull-up doubles the pfet.
Our equivalent inverter is hu_inv_1 (Wp 0.78 / Wn 0.52, the template's widest
single fingers), so the same rule gives Wn 0.52 and Wp 2 x 0.78.

| device | document 0.18 um W (nm) | SKY130 W (um) | why |
|---|---|---|---|
| nfet A, B (parallel) | 420 | 0.52 | the inverter's nfet (hu_inv_1); the template's widest single nfet finger is 0.52, minimum width is 0.42 |
| pfet A, B (series) | 1920 (about 2 x 920) | 2 fingers x 0.78 = 1.56 | doubled from hu_inv_1's 0.78 as the document doubles 920; one pfet finger is at most 0.785 on the template, so two fingers per input |

The document rounds 1840 up to 1920 to fit its contacts; we keep exactly twice
the inverter's pfet, which is what the two 0.78 fingers give.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> Y, load 8 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_nor2_1 | 6.57 | 3.2 | 178.1 | 25.99 | 2.76 |
| sky130_fd_sc_hd__nor2_1 | 3.75 | 2.17 | 180.1 | 22.76 | 1.49 |

Timing and power over 7 slews x 7 loads: hu_nor2_1__tt_025C_1v80.lib and hu_nor2_1__ss_100C_1v60.lib (make views).
