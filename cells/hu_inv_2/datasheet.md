# hu_inv_2

Inverter, two fingers per device. Function: `Y = !A`.

| pin | direction | li1 pin-grid point (um) |
|---|---|---|
| A | input | (0.51, 1.19) |
| Y | output | (0.85, 1.19) |
| VPWR, VGND | power (met1 rails) | |
| VPB, VNB | bodies (nwell, pwell; tied by hu_tap_1) | |

Size: 4 sites, 1.84 x 2.38 um = 4.38 um2.

Transistors: 2 x pfet_01v8_hvt W 0.78 L 0.15 (total 1.56), 2 x nfet_01v8 W 0.52 L 0.15
(total 1.04), laid out S G D G S on one diffusion strip per device: the drain between
the two gates is shared, both sources strap to the rails, one poly bar in the gap
between the devices ties both gates to the gate contact under A.

## Sizing

| device | document (0.18 um) W | hu_inv_2 W | why |
|---|---|---|---|
| pfet | buffer second inverter: 2.84 (Table 3, text of 3.4: "2840/1420") | 2 x 0.78 = 1.56 | widest single pfet finger on the template is 0.785 (poly.2 across a flipped row seam); 0.78 as hu_inv_1 |
| nfet | 1.42 | 2 x 0.52 = 1.04 | widest single nfet finger 0.52 |

Table 3 prints the buffer's second inverter as PMOS 1420 / NMOS 2840; the text of section
3.4 gives it as 2840/1420 (P/N), which is the usual orientation; we read it that way. The
document's intent is a stronger output stage built from fingers of the contact-optimal
width with shared source/drain diffusion (section 4), which is what this cell does;
hu_inv_2 is the two-finger step between hu_inv_1 and hu_inv_4. The P/N ratio is 1.5
rather than 2 because the template fixes the largest finger of each device (0.785 / 0.52)
and every finger is used at full width. Minimum widths (0.42) are not used: wider fingers
cost no extra area here.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> Y, load 16 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_inv_2 | 4.38 | 3.94 | 159.5 | 36.95 | 2.75 |
| sky130_fd_sc_hd__inv_2 | 3.75 | 4.7 | 150.0 | 39.0 | 2.92 |

Timing and power over 7 slews x 7 loads: hu_inv_2__tt_025C_1v80.lib and hu_inv_2__ss_100C_1v60.lib (make views).
