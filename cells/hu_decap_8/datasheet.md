# hu_decap_8

Decoupling capacitor: MOS capacitance between VPWR and VGND, no logic, no pins but the
rails and bodies. The block flow places it in gaps of a row (where a fill cell would
otherwise go) to hold the supply up under switching current. Kit twin:
sky130_fd_sc_hd__decap_8 (8 sites of 2.72 um rows, 10.01 um2; nfet 0.55 and pfet 0.87 um
wide, both L 2.89 um).

Size: 8 sites, 3.68 x 2.38 um = 8.76 um2 (0.875x the kit twin's area).

## Devices

| device | type | W um | L um | gate | drain, source | body |
|---|---|---|---|---|---|---|
| X1 | nfet_01v8 | 0.52 | 2.28 | VPWR | VGND | VNB |
| X0 | pfet_01v8_hvt | 0.78 | 2.88 | VGND | VPWR | VPB |

Widths are the template's widest single fingers (nfet 0.52, pfet 0.78: the poly endcap
across a flipped row seam bounds them as it bounds every finger, reports/template.md).

Layout (hu::decap in lib/magic/draw.tcl): a poly contact may not sit in psdm (licon.9),
so the pfet gate's contact sits in the gap between the device rows, on a poly tab at the
right end. The nfet gate cannot also reach the gap (its poly would come within poly.2 of
the pfet gate above), so its contact sits in the nfet band left of its strip (0.19 um
from the diffusion, licon.14; its npc 0.135 um from the cell edge for npc.2 against a
mirrored neighbour) and the strip's left end lies under the gate: the nfet has one
diffusion terminal, contacted on the right, and its gate stops 0.21 um short of the
pfet's tab. The nfet gate contact reaches VPWR up the left pfet contact column; the tab
contact reaches VGND down through the nfet contact's strap.

## Measured capacitance (extracted with R and C, ngspice, tt_025C_1v80)

`tclsh cells/hu_decap_4/measure_cap.tcl hu_decap_8`: the charge the supply delivers on a
1 ns ramp of VPWR (VGND at 0), over the voltage step, on the extracted netlist (devices,
junctions and wiring); the kit's twin is extracted from its own layout by the same flow
(`tclsh cells/hu_decap_4/measure_cap.tcl sky130_fd_sc_hd__decap_8`).

| figure | hu_decap_8 | sky130_fd_sc_hd__decap_8 (same flow) |
|---|---|---|
| C from 0 to 1.8 V (charge / 1.8 V) | 20.32 fF, 2.32 fF/um2 | 24.69 fF, 2.47 fF/um2 |
| C at the operating point (1.7 -> 1.8 V) | 28.88 fF, 3.30 fF/um2 | 34.74 fF, 3.47 fF/um2 |

Tests (make test, nologic job): with VPWR at 1.8 V and VGND at 0 the cell draws no more
than 1 pA (measured: about 1.4 fA for decap_4, 4.5 fA for decap_8); every extracted
device must be a MOS capacitor (drain and source on one rail, gate on the other:
lib/check/tapdc.tcl, cell record kind decap); Magic DRC is clean when it abuts itself in
flipped rows. A gate moved to the wrong rail is caught (the device is no longer a
capacitor between the rails).
