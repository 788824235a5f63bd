# hu_hs_mux2_tg_1: speed 2:1 transmission-gate mux, CCS_MUX role

**Function:** X = S ? A1 : A0, as hu_mux2_tg_1 (TG0 passes A0 while S = 0, TG1 passes A1
while S = 1, the select inverter SB = !S inside), with pfet_01v8 (standard Vt) in place of
the pfet_01v8_hvt. **Output:** X is the raw transmission-gate node (non-restoring); the lab's
bench asks X within 5% of the rails at the end of every vector (swing 0.05), at tt and ss.

**Pins** (li1, on the 0.34 um grid, hu_mux2_tg_1's plan so the two swap in place): S (0.51,
1.19), A0 (1.53, 1.19), X (2.21, 1.19), A1 (2.89, 1.19); VPWR, VGND, VPB, VNB.

**Size:** 8 sites, 3.68 x 2.38 um = 8.76 um2.

**Transistors** (L 0.15 um, every device 0.42 um as in hu_mux2_tg_1):

| device | gate | W (um) |
|---|---|---|
| select inverter nfet_01v8 / pfet_01v8 | S | 0.42 / 0.42 |
| TG0 nfet / pfet (A0 - X) | SB / S | 0.42 / 0.42 |
| TG1 nfet / pfet (A1 - X) | S / SB | 0.42 / 0.42 |

## Layout (hu::speed_tg_mux, nf 1)

The speed cell's hvtp (a bar across the nwell seam, 2.19 to 2.57, and 0.38 strips at both
edges: tech/template.tcl) keeps every pfet gate below y 2.01, so the pfet row sits at 1.59 to
2.01 instead of hu_mux2_tg_1's 1.725 to 2.145. The gap between the rows is then 0.135 shorter:
a gate pad on a column under the pfets (licon.9 + psdm.5a: 0.235 to the pfet) would come
0.13 from the arm of the same column below it (poly.2 asks 0.21). The cell is therefore
drawn on hu_mux2_tg_2's frame, where no column carries a pad: TG0's pfet half (S) reaches the
inverter's gate column by a poly arm at y 1.405, TG0's nfet half (SB) an arm to a contact
beside the inverter drain, TG1's halves arms to two contacts beyond the strip (SB at y 1.42,
S at 0.93), 0.215 past the pfet corner. S and SB run on met1 tracks at 0.93 and 1.81.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc S -> X, load 4 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow, and so is the hvt cell this speed cell varies (both corners: reports/speed.md).

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_mux2_tg_1 | 8.76 | 2.9 | 185.5 | 19.45 | 6.11 |
| hu_hs_mux2_tg_1 | 8.76 | 2.89 | 170.8 | 19.61 | 13.47 |
| sky130_fd_sc_hd__mux2_1 | 11.26 | 3.51 | 344.5 | 28.1 | 6.64 |

Timing and power over 7 slews x 7 loads: hu_hs_mux2_tg_1__tt_025C_1v80.lib and hu_hs_mux2_tg_1__ss_100C_1v60.lib (make views).
