# hu_hs_xor3_tg_1: speed three-input transmission-gate XOR

**Function:** X = A ^ B ^ C, as hu_xor3_tg_1 (stage 1: P = A ? Bb : B; stage 2: X = C ? Pb : P;
inverters Ab, Bb, Cb, Pb inside), with pfet_01v8 (standard Vt) in place of the
pfet_01v8_hvt. **Output:** X is a transmission-gate node (non-restoring); the lab's bench
asks X within 5% of the rails by the end of every 3 ns vector, at tt and ss.

**Pins** (li1, on the 0.34 um grid, hu_xor3_tg_1's plan): B (0.51, 1.19), A (4.59, 0.85),
X (6.97, 1.19), C (9.69, 0.85); VPWR, VGND, VPB, VNB.

**Size:** 24 sites, 11.04 x 2.38 um = 26.28 um2: one site more than hu_xor3_tg_1, whose
stage-2 select inverter has its pfet gate 0.47 from the right edge; a speed cell keeps its
pfet gates 0.56 from its edges (the 0.38 strip of hvtp there and hvtp.4's 0.18).

**Transistors** (L 0.15 um): 16 devices, every nfet_01v8 0.42 (the minimum), every
pfet_01v8 0.65 (hu_xor3_tg_1: pfet_01v8_hvt 0.78), the widest single finger below the
speed cell's hvtp bar (tech/template.tcl).

## Layout

hu_xor3_tg_1's plan, drawn by the same procedure (hu::xor3_tg in lib/magic/draw.tcl, speed
1): each stage one island of a TG pair with split crossed gates, the data inverter and the
select inverter; the pfet diffusion runs 1.36 to 2.01 and its contact row sits at 1.865.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> X, load 8 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow, and so is the hvt cell this speed cell varies (both corners: reports/speed.md).

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_xor3_tg_1 | 25.18 | 3.75 | 432.2 | 47.85 | 10.73 |
| hu_hs_xor3_tg_1 | 26.28 | 3.65 | 396.0 | 46.75 | 666.42 |
| sky130_fd_sc_hd__xor3_1 | 23.77 | 2.41 | 399.0 | 62.87 | 15.59 |

Timing and power over 7 slews x 7 loads: hu_hs_xor3_tg_1__tt_025C_1v80.lib and hu_hs_xor3_tg_1__ss_100C_1v60.lib (make views).
