# hu_inv_8: eight fingers per device on one diffusion strip, each the template's
# widest (Wn 0.52, Wp 0.78): S G Y G S ... S, every inner contact shared by two
# fingers, the five sources strapped to the rails. A's contact sits in the gap over
# the first source column (its straps leave the gap free) on a poly bar that ties
# the eight gates; the four drain columns are 0.17 wide in the gap, 0.33 at their
# end cuts (li.5), and joined by an li1 bar above the poly bar, between the
# sources' rail straps.
hu::begin hu_inv_8
set cols [lmap k {0 1 2 3 4 5 6 7 8} {expr {0.35 + 0.43 * $k}}]
set gates [lmap c [lrange $cols 0 end-1] {expr {$c + 0.14}}]
set gy $T::gcon_y
hu::fets n 0.225 3.915 0.52 $gates
hu::fets p 0.225 3.915 0.78 $gates
foreach g $gates { hu::gate $g }
hu::pcon [lindex $cols 0] $gy
hu::rect poly [lindex $cols 0] [expr {$gy - 0.135}] [expr {[lindex $gates end] + $T::L}] [expr {$gy + 0.135}]
# A: the pad over its cut, stretched right onto the x = 0.51 track
hu::pin A input [expr {[lindex $cols 0] - 0.085}] [expr {$gy - 0.165}] 0.525 [expr {$gy + 0.165}]
hu::shared_sources [lmap k {0 2 4 6 8} {lindex $cols $k}]
set drains [lmap k {1 3 5 7} {lindex $cols $k}]
foreach x $drains { hu::drain_column $x }
hu::li [lindex $drains 0] 1.37 [lindex $drains end] 1.54
set d0 [lindex $drains 0]
hu::pin Y output [expr {$d0 - 0.085}] 0.255 [expr {$d0 + 0.085}] 2.125
hu::finish
