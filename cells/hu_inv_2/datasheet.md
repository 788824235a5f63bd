# hu_inv_2

Inverter, two fingers per device. Function: `Y = !A`.

| pin | direction | li1 pin-grid point (um) |
|---|---|---|
| A | input | (0.17, 1.19) |
| Y | output | (0.85, 1.19) |
| VPWR, VGND | power (met1 rails) | |
| VPB, VNB | bodies (nwell, pwell; tied by hu_tap_1) | |

Size: 3 sites, 1.38 x 2.38 um = 3.28 um2, 0.875x the kit twin sky130_fd_sc_hd__inv_2
(3 sites of 2.72 um rows, 3.75 um2).

Transistors: 2 x pfet_01v8_hvt W 0.78 L 0.15 (total 1.56), 2 x nfet_01v8 W 0.52 L 0.15
(total 1.04), laid out S G D G S on one diffusion strip per device: the drain between
the two gates is shared, both sources strap to the rails, one poly bar in the gap
between the devices ties both gates to the gate contact under A.

## Layout (issue 14: redrawn from 4 sites to the kit twin's 3)

The first release drew the strip with the gate contact left of it (x 0.435) and the
diffusion from x 0.35, which took a fourth site. Now the three contact columns sit at the
0.43 um contacted pitch (x 0.26, 0.69, 1.12: contact 0.17, licon.11 0.055 to each gate,
gate 0.15) and the strip 0.135 from each edge (diff/tap.3 0.27 to any neighbour's
diffusion, the library's smallest edge distance): 0.135 + 0.04 + 3 x 0.17 + 4 x 0.055 +
2 x 0.15 + 0.04 + 0.135 = 1.38 um, exactly three sites. The source straps leave the gap
between the device rows free, so the gate contact sits there over the left source
column, at x 0.33: its cut 0.245 from the edge (npc.2: the npc Magic draws 0.1 around
it must keep 0.27 from a mirrored neighbour's, so the cut no nearer than 0.235) and its li1 0.19 from the
drain column (li.3). One poly bar as tall as the contact's pad (0.33: a shorter bar
leaves a notch beside the pad) ties both gates. A is that li1 widened out to the x 0.17
track, Y the drain column widened onto x 0.85, both 0.17 from the rail straps.
Devices and schematic are unchanged.

The pfet strip lies 0.135 from each edge, nearer than diff/tap.8's 0.18 of nwell around
pdiff: in a row the neighbour's nwell band (the same heights in every cell, taps and fill
included) encloses it, but the block flow places no end cap, and at a bare row end
nothing would (the first routed ccs8 put hu_inv_4 at a row's end: Magic diff/tap.8, 8
boxes). So the nwell band runs on 0.045 past both edges (`hu::nwell_past_edges`), as
the kit's cells run theirs 0.19 past; the LEF's VPB port shows it.

What three sites cannot give: each finger is already the template's widest (nfet
0.235 .. 0.755, pfet 1.365 .. 2.145: the outer ends are set by poly.2 across a flipped
row seam, the inner ends by the implant and nwell bands every cell shares and by the
gate contact's spacings in the gap, tech/template.tcl), and the contacted pitch of 0.43
fits exactly two fingers in 1.38 um, so the cell keeps 80% of
the kit's inv_2 device width (1.04 / 1.56 um against 1.30 / 2.00 um). At the same load
it is the slower of the two (below: 159.5 ps against 150.0, 1.06x, at the lab's 16 fF), so
the issue's speed target (no slower than the kit twin) is not met and cannot be in three
sites; energy per transition is 0.95x the kit's. The first release's 4-site cell measured
the same on this bench (4.38 um2, 159.5 ps, 36.95 fJ: reports/cells.md at 182597c):
three sites cost no speed.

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
| hu_inv_2 | 3.28 | 3.95 | 159.5 | 37.01 | 2.75 |
| sky130_fd_sc_hd__inv_2 | 3.75 | 4.7 | 150.0 | 39.0 | 2.92 |

Timing and power over 7 slews x 7 loads: hu_inv_2__tt_025C_1v80.lib and hu_inv_2__ss_100C_1v60.lib (make views).
