# hu_hs_mux2_tg_2: speed 2:1 transmission-gate mux, CLA_MUX role

**Function:** X = S ? A1 : A0, as hu_mux2_tg_2 (transmission gates of two fingers, the
select inverter SB = !S inside), with pfet_01v8 (standard Vt) in place of the
pfet_01v8_hvt. **Output:** X is the raw transmission-gate node (non-restoring); the lab's
bench asks X within 5% of the rails at the end of every vector (swing 0.05), at tt and ss.

**Pins** (li1, on the 0.34 um grid, hu_mux2_tg_2's plan so the two swap in place): S (0.51,
1.19), A0 (2.21, 1.19), X (2.55, 1.19), A1 (2.89, 1.19); VPWR, VGND, VPB, VNB.

**Size:** 10 sites, 4.60 x 2.38 um = 10.95 um2.

**Transistors** (L 0.15 um):

| device | gate | W (um) |
|---|---|---|
| select inverter nfet_01v8 / pfet_01v8 | S | 0.42 / 0.42 |
| TG0 nfet / pfet (A0 - X) | SB / S | 2 x 0.42 / 2 x 0.42 |
| TG1 nfet / pfet (A1 - X) | S / SB | 2 x 0.42 / 2 x 0.42 |

## Layout (hu::speed_tg_mux, nf 2)

hu_mux2_tg_2's frame (verticals X A0 X A1 X, the paired halves joined by poly arms) with
the pfet row at 1.59 to 2.01, below the speed cell's hvtp bar (tech/template.tcl), and the
contacts beyond the strip 0.02 further right (0.215 past the pfet corner: licon.9 +
psdm.5a). hu_hs_mux2_tg_1's datasheet says why no column carries a gate pad. The Liberty's
load index reaches 0.16 pF (hu_mux2_tg_2: 0.14): the faster X edge stays under 1.5 ns at
0.14 pF, which would leave max_capacitance outside the table.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc S -> X, load 6 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow, and so is the hvt cell this speed cell varies (both corners: reports/speed.md).

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_mux2_tg_2 | 10.95 | 3.53 | 238.0 | 31.7 | 10.17 |
| hu_hs_mux2_tg_2 | 10.95 | 3.5 | 218.1 | 31.61 | 15.55 |
| sky130_fd_sc_hd__mux2_1 | 11.26 | 3.51 | 360.8 | 31.42 | 6.64 |

Timing and power over 7 slews x 7 loads: hu_hs_mux2_tg_2__tt_025C_1v80.lib and hu_hs_mux2_tg_2__ss_100C_1v60.lib (make views).
