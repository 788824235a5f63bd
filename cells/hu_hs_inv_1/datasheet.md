# hu_hs_inv_1

Speed inverter: hu_inv_1 with a pfet_01v8 (standard Vt) in place of the pfet_01v8_hvt.
Function: `Y = !A`. Pins, pin plan and outline are hu_inv_1's, so the two swap in place.

| pin | direction | li1 pin-grid point (um) |
|---|---|---|
| A | input | (0.51, 1.19) |
| Y | output | (0.85, 1.19) |
| VPWR, VGND | power (met1 rails) | |
| VPB, VNB | bodies (nwell, pwell; tied by hu_tap_1) | |

Size: 3 sites, 1.38 x 2.38 um = 3.28 um2.

Transistors: pfet_01v8 W 0.65 L 0.15, nfet_01v8 W 0.52 L 0.15, one finger each, drawn
as in hu_inv_1 (sources to the rails on the left, drains joined by the Y strip, gate
contact in the gap under A). The pfet's contacts sit at y 1.865 and 1.525.

## Why Wp 0.65, and the hvtp

Every hulvet cell carries hvtp over its nwell band up to the row seam. A speed cell keeps
hvtp as a bar across the nwell seam (y 2.19 to 2.57, mirror-symmetric about it) and as the
band's full height in 0.38 um strips at both edges (tech/template.tcl: `hvtp_fast`,
`hvtp_fast_edge`). The pfet gate keeps 0.18 from both (hvtp.3/hvtp.4), so its diffusion
runs from p_bot_min 1.36 to at most 2.01: one finger of 0.65 instead of hu_inv_1's 0.78.
The pfet_01v8 finger still carries more current (121.5 uA against 104.6 uA at tt,
reports/speed.md) on 17% less gate area: the inverter is faster and its input lighter.
The price is leakage: the pfet_01v8 leaks about 80 times the hvt device.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> Y, load 8 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow, and so is the hvt cell this speed cell varies (both corners: reports/speed.md).

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_inv_1 | 3.28 | 2.11 | 141.4 | 19.5 | 1.38 |
| hu_hs_inv_1 | 3.28 | 1.98 | 131.4 | 19.02 | 102.3 |
| sky130_fd_sc_hd__inv_1 | 3.75 | 2.42 | 126.9 | 20.51 | 1.46 |

Timing and power over 7 slews x 7 loads: hu_hs_inv_1__tt_025C_1v80.lib and hu_hs_inv_1__ss_100C_1v60.lib (make views).
