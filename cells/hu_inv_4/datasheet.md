# hu_inv_4

Inverter, four fingers per device. Function: `Y = !A`.

| pin | direction | li1 pin-grid point (um) |
|---|---|---|
| A | input | (0.17, 1.19) |
| Y | output | (0.85, 1.19); drain columns at x 0.72 and 1.58 |
| VPWR, VGND | power (met1 rails) | |
| VPB, VNB | bodies (nwell, pwell; tied by hu_tap_1) | |

Size: 5 sites, 2.30 x 2.38 um = 5.47 um2, 0.875x the kit twin sky130_fd_sc_hd__inv_4
(5 sites of 2.72 um rows, 6.26 um2).

Transistors: 4 x pfet_01v8_hvt W 0.78 L 0.15 (total 3.12), 4 x nfet_01v8 W 0.52 L 0.15
(total 2.08), laid out S G D G S G D G S on one diffusion strip per device: every inner contact
is shared by two fingers, the three sources strap to the rails, the two drain columns
are joined on li1 by a bar crossing the middle source column between its rail straps,
and one poly bar in the gap between the devices ties the four gates to the contact under A.

## Layout (issue 14: redrawn from 6 sites to the kit twin's 5)

The first release drew the strip with the gate contact left of it (x 0.435) and the
diffusion from x 0.35, which took a sixth site. Now the five contact columns sit at the
0.43 um contacted pitch (x 0.29 ... 2.01) and the strip 0.165 from each edge (at least
diff/tap.3's half, 0.135, to any neighbour's diffusion): 1.97 um of strip in 2.30. The
source straps leave the gap between the device rows free, so the gate contact sits there
over the left source column, at x 0.35: its cut 0.265 from the edge (npc.2: the npc Magic
draws 0.1 around it must keep 0.27 from a mirrored neighbour's) and its li1 0.2 from the
first drain column (li.3). One poly bar as tall as the contact's pad ties the four gates.
A is that li1 widened out to the x 0.17 track, Y the first drain column widened onto
x 0.85, both 0.17 from the rail straps; the drain columns are joined at y 1.37 .. 1.54.
Devices and schematic are unchanged.
The first release's 6-site cell measured 6.57 um2, 200.7 ps, 71.18 fJ on this bench
(reports/cells.md at 182597c); five sites give 200.4 ps and 71.19 fJ (below), against the
kit's inv_4 at 203.3 ps and 76.22 fJ.

The pfet strip lies 0.165 from each edge, nearer than diff/tap.8's 0.18 of nwell around
pdiff: in a row the neighbour's nwell band (the same heights in every cell, taps and fill
included) encloses it, but the block flow places no end cap, and at a bare row end
nothing would (the first routed ccs8 put hu_inv_4 at a row's end: Magic diff/tap.8, 8
boxes). So the nwell band runs on 0.015 past both edges (`hu::nwell_past_edges`), as
the kit's cells run theirs 0.19 past; the LEF's VPB port shows it.

## Sizing

| device | document (0.18 um) W | hu_inv_4 W | why |
|---|---|---|---|
| pfet | buffer second inverter: 2.84 (Table 3, text of 3.4: "2840/1420") | 4 x 0.78 = 3.12 | widest single pfet finger on the template is 0.785 (poly.2 across a flipped row seam); 0.78 as hu_inv_1 |
| nfet | 1.42 | 4 x 0.52 = 2.08 | widest single nfet finger 0.52 |

Table 3 prints the buffer's second inverter as PMOS 1420 / NMOS 2840; the text of section
3.4 gives it as 2840/1420 (P/N), which is the usual orientation; we read it that way. The
document's intent is a stronger output stage built from fingers of the contact-optimal
width with shared source/drain diffusion (section 4), which is what this cell does;
hu_inv_4 is the four-finger cell, the nearest of our inverters to the 2840/1420 stage. The P/N ratio is 1.5
rather than 2 because the template fixes the largest finger of each device (0.785 / 0.52)
and every finger is used at full width. Minimum widths (0.42) are not used: wider fingers
cost no extra area here.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> Y, load 31 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_inv_4 | 5.47 | 7.66 | 200.4 | 71.19 | 5.5 |
| sky130_fd_sc_hd__inv_4 | 6.26 | 9.6 | 203.3 | 76.22 | 5.78 |

Timing and power over 7 slews x 7 loads: hu_inv_4__tt_025C_1v80.lib and hu_inv_4__ss_100C_1v60.lib (make views).
