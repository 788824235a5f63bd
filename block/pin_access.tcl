# Cells the detailed router could not reach a pin of (DRT-0073 "No access point"), read by
# block/synth.tcl (ABC's dont_use) and block/platform.tcl (the resizer's): until a cell's pins
# are redrawn for access, no synthesized block uses it. Found by routing lab RTL
# (block/designs/counter.v stopped on DRT-0073) and then a probe of every row cell four
# times in one block (2026-12-16; the speed cells and hu_dfrtp_tspc_1 were not in it):
#   hu_nand3_1 A, hu_nor3_1 A, hu_and3_1 A, hu_or3_1 A, hu_nand2_2 A, hu_nor2_2 A,
#   hu_o21ai_1 B1, hu_a21oi_1 A1, hu_xnor2_1 Y; every other row cell was reached.
# make test routes the first-release cells and the TSPC flop (ccs8, radd8) every run.
set ::HV_NO_PIN_ACCESS {hu_nand3_1 hu_nor3_1 hu_and3_1 hu_or3_1 hu_nand2_2 hu_nor2_2 hu_o21ai_1 hu_a21oi_1 hu_xnor2_1}
