# hu_inv_1

Inverter, one finger per device. Function: `Y = !A`.

| pin | direction | li1 pin-grid point (um) |
|---|---|---|
| A | input | (0.51, 1.19) |
| Y | output | (0.85, 1.19) |
| VPWR, VGND | power (met1 rails) | |
| VPB, VNB | bodies (nwell, pwell; tied by hu_tap_1) | |

Size: 3 sites, 1.38 x 2.38 um = 3.28 um2.

Transistors: pfet_01v8_hvt W 0.78 L 0.15, nfet_01v8 W 0.52 L 0.15, one finger each:
sources strapped to the rails on the left, drains joined by the Y strip on the right,
gate contact in the gap between the devices under A.

## Sizing

| device | document (0.18 um) W | hu_inv_1 W | why |
|---|---|---|---|
| pfet | 0.88 (CLA/CCS mux inverter, Table 3) | 0.78 | the template's widest single pfet finger is 0.785 (poly.2 across a flipped row seam) |
| nfet | 0.33 | 0.52 | the widest single nfet finger; above SKY130's 0.42 minimum (diff/tap.2) and close to the kit's inv_1 drive |

The document keeps its inverters small and lets fan-out set the output stage; hu_inv_1 is
the unit the other inverters and buffers are fingered from. Drive per finger:
reports/template.md.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> Y, load 8 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_inv_1 | 3.28 | 2.11 | 141.4 | 19.5 | 1.38 |
| sky130_fd_sc_hd__inv_1 | 3.75 | 2.42 | 126.9 | 20.51 | 1.46 |

Timing and power over 7 slews x 7 loads: hu_inv_1__tt_025C_1v80.lib and hu_inv_1__ss_100C_1v60.lib (make views).
