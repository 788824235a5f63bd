# hu_inv_8

Eight-finger inverter: **Y = !A**. The library's strongest inverting driver, for long
nets and large fan-outs (the synthesizer's and the timing repair's upsizing of inv_4).

## Pins

| pin | direction | li1 pin-grid point (x, y um) |
|---|---|---|
| A | input | 0.51, 1.19 |
| Y | output | 0.85, 1.19 |
| VPWR, VGND | supply rails (met1) | |
| VPB, VNB | nwell, pwell bodies | |

## Size

9 sites x 1 row: 4.14 x 2.38 um = 9.85 um2, 0.875x the kit twin sky130_fd_sc_hd__inv_8
(9 sites of 2.72 um rows, 11.26 um2).

## Transistors

| device | type | fingers x W um | total W um | L um |
|---|---|---|---|---|
| XP1..XP8 | pfet_01v8_hvt | 8 x 0.78 | 6.24 | 0.15 |
| XN1..XN8 | nfet_01v8 | 8 x 0.52 | 4.16 | 0.15 |

Every finger is the template's widest single finger (nfet 0.52, pfet 0.78: the 0.785 pfet
limit is poly.2 across a flipped row seam, reports/template.md). The kit's inv_8 has the
same eight fingers at 0.65 / 1.0 (5.2 / 8.0 um) in its 2.72 um row: ours is 80% of its
width in 87.5% of its area, so it is the slower of the two at the same load and the
lighter load on its driver (input cap below).

## Layout

S Y S Y ... S on one strip per device row, nine contact columns at the 0.43 um contacted
pitch, every inner contact shared by two fingers. The five source columns are strapped
to the rails; their straps leave the gap between the device rows free, so A's contact
sits in the gap over the first source column, on a poly bar that ties the eight gates.
The four drain columns are 0.17 um wide in the gap (0.33 over their end cuts, li.5) and
joined by an li1 bar above the poly bar (hu::drain_column, hu::shared_sources).

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> Y, load 61 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_inv_8 | 9.85 | 14.94 | 278.0 | 138.47 | 11.0 |
| sky130_fd_sc_hd__inv_8 | 11.26 | 19.12 | 295.7 | 149.2 | 11.64 |

Timing and power over 7 slews x 7 loads: hu_inv_8__tt_025C_1v80.lib and hu_inv_8__ss_100C_1v60.lib (make views).
