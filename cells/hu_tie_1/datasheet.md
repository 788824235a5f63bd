# hu_tie_1

Constants through devices, never a bare rail: `HI = 1`, `LO = 0`. The pfet (source VPWR,
gate LO) drives HI; the nfet (source VGND, gate HI) drives LO; each holds the other's
gate.

| pin | direction | li1 pin-grid point (um) |
|---|---|---|
| LO | output | (0.85, 0.51) |
| HI | output | (0.51, 1.53) |

Size: 3 sites, 1.38 x 2.38 um = 3.28 um2, the kit twin's (sky130_fd_sc_hd__conb_1)
3 sites, 0.875 x its 3.75 um2; 4 sites (4.38 um2, 1.17x) until issue 14. Transistors: pfet_01v8_hvt W 0.42, nfet_01v8
W 0.42 (SKY130's minimum: a tie only holds a level), L 0.15.

Layout: the nfet strip (x 0.135..0.815: VGND | gate HI | LO) and the pfet strip
(x 0.565..1.245: HI | gate LO | VPWR) overlap in x by their drain column (x 0.69),
where the 4-site cell set them side by side. Each gate contact sits in the gap over
the far end of the other strip, its cut 0.32 um from the cell edge (npc.2 with a
neighbour's pad pushed the same way), so LO runs along the nfet contact row and up
the right side to the pfet's gate, and HI comes down the middle and across to the
nfet's gate on the left: the two never cross, all on li1. HI's pin moved from
(0.85, 1.87) to (0.51, 1.53) (the VPWR strap now sits beside the pfet drain).

DC test (lab tie, in make test): with 20 fF on each output, HI within 1% of VPWR and LO
within 1% of VGND after extraction with R and C, at tt and ss.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc none, load 20 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_tie_1 | 3.28 | - | - | - | 0.0 |
| sky130_fd_sc_hd__conb_1 | 3.75 | - | - | - | 0.0 |

Timing and power over 7 slews x 7 loads: hu_tie_1__tt_025C_1v80.lib and hu_tie_1__ss_100C_1v60.lib (make views).
