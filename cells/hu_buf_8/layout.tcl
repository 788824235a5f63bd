# hu_buf_8: X = A in eleven sites, both stages on one diffusion strip per device row:
#   S | A | n1 | A | S (widened) | n1 | X | n1 | S | ... | n1 | S
# Stage 1 two fingers, stage 2 eight, every finger the template's widest (0.52 / 0.78).
# A's contact sits over the left source column (its npc 0.135 from the edge: npc.2
# against a mirrored neighbour's), its poly bar ties both stage-1 gates
# across the n1 column. The source column between the stages is 0.02 wider than the
# contacted pitch, so the stage-2 contact fits in the gap beside it, 0.21 from A's bar,
# on the poly bar that ties the eight stage-2 gates. n1 runs on li1 along the gap from
# its drain column to that contact; everything stays on li1.
hu::begin hu_buf_8
set gy $T::gcon_y
set c0 0.32; set c_n1 0.75; set c_s 1.18
set g1s {0.46 0.89}
set g2s [lmap k {0 1 2 3 4 5 6 7} {expr {1.49 + 0.43 * $k}}]
set c2s [lmap k {0 1 2 3 4 5 6 7} {expr {1.78 + 0.43 * $k}}]
hu::fets n 0.195 4.915 0.52 [concat $g1s $g2s]
hu::fets p 0.195 4.915 0.78 [concat $g1s $g2s]
foreach g [concat $g1s $g2s] { hu::gate $g }
# A: contact over the first source column, bar across n1 to the second gate
hu::pcon $c0 $gy
hu::rect poly $c0 [expr {$gy - 0.135}] [expr {[lindex $g1s 1] + $T::L}] [expr {$gy + 0.135}]
hu::pin A input 0.165 [expr {$gy - 0.165}] [expr {$c0 + 0.085}] [expr {$gy + 0.165}]
# stage 2: contact 0.21 past A's bar, its bar over the eight gates
set pc2 1.415
hu::pcon $pc2 $gy
hu::rect poly $pc2 [expr {$gy - 0.135}] [expr {[lindex $g2s end] + $T::L}] [expr {$gy + 0.135}]
hu::li [expr {$pc2 - 0.085}] [expr {$gy - 0.165}] [expr {$pc2 + 0.085}] [expr {$gy + 0.165}]
hu::shared_sources [list $c0 $c_s {*}[lmap k {1 3 5 7} {lindex $c2s $k}]]
# n1: its drain column, then along the gap over A's bar to the stage-2 contact
hu::drain_column $c_n1
hu::li [expr {$c_n1 - 0.085}] [expr {$gy - 0.085}] $pc2 [expr {$gy + 0.085}]
# X: four drain columns joined above the poly bars
set xs [lmap k {0 2 4 6} {lindex $c2s $k}]
foreach x $xs { hu::drain_column $x }
hu::li [lindex $xs 0] 1.37 [lindex $xs end] 1.54
set x1 [lindex $xs 2]
hu::pin X output [expr {$x1 - 0.085}] 0.255 [expr {$x1 + 0.085}] 2.125
hu::finish
