# hu_tie_1

Constants through devices, never a bare rail: `HI = 1`, `LO = 0`. The pfet (source VPWR,
gate LO) drives HI; the nfet (source VGND, gate HI) drives LO; each holds the other's
gate.

| pin | direction | li1 pin-grid point (um) |
|---|---|---|
| LO | output | (0.85, 0.51) |
| HI | output | (0.85, 1.87) |

Size: 4 sites, 1.84 x 2.38 um = 4.38 um2. Transistors: pfet_01v8_hvt W 0.42, nfet_01v8
W 0.42 (SKY130's minimum: a tie only holds a level), L 0.15.

DC test (lab tie, in make test): with 20 fF on each output, HI within 1% of VPWR and LO
within 1% of VGND after extraction with R and C, at tt and ss.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc none, load 20 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_tie_1 | 4.38 | - | - | - | 0.0 |
| sky130_fd_sc_hd__conb_1 | 3.75 | - | - | - | 0.0 |

Timing and power over 7 slews x 7 loads: hu_tie_1__tt_025C_1v80.lib and hu_tie_1__ss_100C_1v60.lib (make views).
