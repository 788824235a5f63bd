# Cells kept out of synthesized blocks, read by block/synth.tcl (ABC's dont_use) and
# block/platform.tcl (the resizer's). These nine had a pin the detailed router could not
# reach (DRT-0073, issue 19); redrawn, every pin passes lib/check/pins.tcl and they route
# in make test's block of every row cell (allcells) and in a probe of 33 instances. But
# the RTL lab design block/designs/counter.v, synthesized with them (8 nand3, 6 o21ai, 2
# a21oi, 3 nand2_2, nor3, nor2_2, xnor2), still had 27 violations after 64 routing passes
# (2026-12-17), most over nor3, o21ai and nand3: several now cross their contact row on
# met2, where the router lifts its own wires off their pins. Until a synthesized design
# routes clean with them, synthesis and the resizer do not use them.
set ::HV_NO_PIN_ACCESS {hu_nand3_1 hu_nor3_1 hu_and3_1 hu_or3_1 hu_nand2_2 hu_nor2_2 hu_o21ai_1 hu_a21oi_1 hu_xnor2_1}
