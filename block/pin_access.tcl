# Cells the detailed router cannot route in a block, read by block/synth.tcl (ABC's
# dont_use) and block/platform.tcl (the resizer's): no synthesized block uses them until
# they are redrawn. Every pin of theirs admits the router's via alone (lib/check/pins.tcl
# pin_access), but not beside its neighbour's: their input pins sit 0.48 apart in one row
# and the router lands a horizontal via pad (0.29 wide) on each, so two neighbours' pads
# come closer than met1.2 (block allcells, 2026-12-17):
#   hu_nor3_1   B's and A's pads cannot both keep 0.14 apart and from the Y riser beside A
#               (DRT-0085, no valid access pattern);
#   hu_and3_1, hu_or3_1  the router put B's via 0.085 from C's (or3: A's from B's), B's li1
#               reaching left to its plan point x 1.19, and kept that violation after 64
#               passes (Magic DRC and the kit deck found the same);
#   hu_o21ai_1  B1's via leaves only west (Y's met1 runs east, north and south of it), towards
#               A1's: routed clean in two placements, in a third the router shorted B1 to Y.
# The five other cells of issue 19 that had no access point at all (DRT-0073) are redrawn
# and route; lib/check/pins.tcl catches a pin without one.
set ::HV_NO_PIN_ACCESS {hu_and3_1 hu_or3_1 hu_nor3_1 hu_o21ai_1}
