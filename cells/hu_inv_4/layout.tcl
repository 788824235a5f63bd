# hu_inv_4: four fingers per device, each the template's widest (Wn 0.52, Wp 0.78),
# in the kit twin's five sites: S G D G S G D G S on one strip per device row at
# the contacted pitch (0.43), 0.165 from each edge (diff/tap.3 0.27 across the
# seam). The gate contact sits in the gap over the left source column, its cut
# 0.265 from the edge (the npc 0.1 around it keeps npc.2's 0.27 to a mirrored
# neighbour's) and its li1 0.2 from the first drain column; one poly bar as tall
# as its pad ties the four gates. The two drain columns are joined on li1 in the
# gap between the middle source's rail straps.
hu::begin hu_inv_4
set cols {0.29 0.72 1.15 1.58 2.01}
set gates {0.43 0.86 1.29 1.72}
set gy $T::gcon_y
hu::fets n 0.165 2.135 0.52 $gates
hu::fets p 0.165 2.135 0.78 $gates
# the strip is nearer the edges than diff/tap.8's 0.18: nwell 0.015 past each edge
hu::nwell_past_edges 0.165 2.135
foreach g $gates { hu::gate $g }
hu::pcon_v 0.35 $gy
hu::rect poly 0.35 [expr {$gy - 0.165}] [expr {[lindex $gates end] + $T::L}] [expr {$gy + 0.165}]
hu::shared_sources [list [lindex $cols 0] [lindex $cols 2] [lindex $cols 4]]
set drains [list [lindex $cols 1] [lindex $cols 3]]
foreach x $drains { hu::drain_column $x }
hu::li [lindex $drains 0] 1.37 [lindex $drains end] 1.54
# pins fill the gap between the rail straps (li.3 0.17 to them), A out to the
# x = 0.17 track, Y (the first drain column) widened onto x = 0.85
hu::pin A input 0.165 0.715 0.435 1.665
hu::pin Y output 0.635 0.715 0.965 1.665
hu::finish
