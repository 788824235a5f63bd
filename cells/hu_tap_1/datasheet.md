# hu_tap_1

Well tap: a p+ tap in the pwell strapped to VGND and an n+ tap in the nwell strapped to
VPWR, so the bodies VNB and VPB of the cells around it sit at the rails. No device.

Size: 2 sites, 0.92 x 2.38 um = 2.19 um2. Two sites, not one, so that the n tap keeps its
0.18 um nwell overlap (diff/tap.10) inside the cell and two taps may abut (diff/tap.3).

Placement: every 14 um along a row (tech/template.tcl, `tap_pitch`): LU.2 and LU.3 allow
15 um from any diffusion to its tap.

Tests (make test): no device is extracted; with VPWR at 1.8 V and VGND at 0 the cell draws
no current (no leakage path); Magic DRC is clean when it abuts itself in flipped rows, and
every logic cell is checked between two of it.
