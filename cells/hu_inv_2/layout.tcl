# hu_inv_2: two fingers per device, each the template's widest (Wn 0.52, Wp 0.78),
# in the kit twin's three sites: S G D G S on one strip per device row at the
# contacted pitch (0.43), 0.135 from each edge (diff/tap.3 0.27 across the seam),
# so the strip fills the cell. The gate contact sits in the gap over the left
# source column, its cut 0.245 from the edge (the npc 0.1 around it keeps npc.2's
# 0.27 to a mirrored neighbour's) and its li1 0.19 from the drain column;
# one poly bar as tall as its pad (no notch beside it) ties both gates.
hu::begin hu_inv_2
set cols {0.26 0.69 1.12}
set gates {0.40 0.83}
set gy $T::gcon_y
hu::fets n 0.135 1.245 0.52 $gates
hu::fets p 0.135 1.245 0.78 $gates
# the strip is nearer the edges than diff/tap.8's 0.18: nwell 0.045 past each edge
hu::nwell_past_edges 0.135 1.245
foreach g $gates { hu::gate $g }
hu::pcon_v 0.33 $gy
hu::rect poly 0.33 [expr {$gy - 0.165}] [expr {[lindex $gates end] + $T::L}] [expr {$gy + 0.165}]
hu::shared_sources [list [lindex $cols 0] [lindex $cols 2]]
hu::drain_column [lindex $cols 1]
# pins fill the gap between the sources' rail straps (li.3 0.17 to them), A out
# to the x = 0.17 track, Y widened onto x = 0.85
hu::pin A input 0.165 0.715 0.415 1.665
hu::pin Y output 0.605 0.715 0.935 1.665
hu::finish
