# hu_hs_buf_2

Speed buffer: hu_buf_2 (the CCS slice's carry-out buffer, stage 1 one finger, stage 2
three) with pfet_01v8 (standard Vt) fingers in place of the pfet_01v8_hvt.
Function: `X = A`. Pins, pin plan and outline are hu_buf_2's, so the two swap in place.

| pin | direction | li1 pin-grid point (um) |
|---|---|---|
| A | input | (0.51, 1.19) |
| X | output | (1.87, 1.19) |
| VPWR, VGND | power (met1 rails) | |
| VPB, VNB | bodies (nwell, pwell; tied by hu_tap_1) | |

Size: 7 sites, 3.22 x 2.38 um = 7.66 um2.

Transistors (L 0.15):

| stage | net | pfet_01v8 | nfet_01v8 |
|---|---|---|---|
| 1 (A -> n1) | inner node n1 | 1 x 0.65 | 1 x 0.52 |
| 2 (n1 -> X) | output X | 3 x 0.65 = 1.95 | 3 x 0.52 = 1.56 |

Layout: stage 1 is drawn as hu_hs_inv_1; a diffusion break (0.27); stage 2 S G D G S G D
with the sources strapped to the rails. n1 runs on li1 through the gap to the stage-2 gate
contact; one poly bar ties the three stage-2 gates; the two X drain columns are joined on
li1 at y 1.30 to 1.47, 0.17 below the sources' pfet straps (which start lower than in
hu_buf_2, as the pfet contacts do).

The pfet fingers are 0.65, not 0.78: the speed cell's hvtp (a bar across the nwell seam
and strips at both edges, tech/template.tcl) leaves the pfet gate room up to y 2.01 only
(hvtp.4). Both stages lose the same pfet width, so the stage ratio of hu_buf_2 (three
fingers on one, from the square-root fan-out rule in its datasheet) is kept, not
recomputed; the pfet_01v8 finger carries more current than the hvt finger it replaces
(reports/speed.md).

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> X, load 15 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow, and so is the hvt cell this speed cell varies (both corners: reports/speed.md).

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_buf_2 | 7.66 | 2.02 | 199.6 | 45.36 | 5.51 |
| hu_hs_buf_2 | 7.66 | 1.9 | 180.9 | 43.95 | 409.19 |
| sky130_fd_sc_hd__buf_2 | 5.0 | 1.76 | 195.5 | 41.36 | 4.21 |

Timing and power over 7 slews x 7 loads: hu_hs_buf_2__tt_025C_1v80.lib and hu_hs_buf_2__ss_100C_1v60.lib (make views).
