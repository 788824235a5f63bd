# hu_buf_1: X = A in four sites, both stages on one diffusion strip per device row:
#   X | G2 (n1) | shared source to the rail | G1 (A) | n1
# Each stage one finger, the template's widest (Wn 0.52, Wp 0.78), as the kit's buf_1.
# Both gate contacts sit in the gap, each beside its own gate with its pad turned
# upright (0.05 along x, 0.08 along y) so the two poly pads keep poly.2 between
# the gates. n1 climbs from its drain column over A's pad to the stage-2 contact.
hu::begin hu_buf_1
set x_col 0.42; set s_col 1.035; set n1_col 1.58
set g2 0.63; set g1 1.29
set gy $T::gcon_y
hu::fets n 0.295 1.705 0.52 [list $g2 $g1]
hu::fets p 0.295 1.705 0.78 [list $g2 $g1]
hu::gate $g2
hu::gate $g1
hu::pcon_v 0.76 $gy
hu::pcon_v 1.24 $gy
# A: the pad over its own gate contact
hu::pin A input 1.155 [expr {$gy - 0.165}] 1.325 [expr {$gy + 0.165}]
# shared sources to the rails
hu::cut ndc $s_col $T::ncon_y
hu::to_rail $s_col $T::ncon_y
hu::cut pdc $s_col $T::pcon_y
hu::to_rail $s_col $T::pcon_y
# drain columns: X on the left, n1 on the right
foreach x [list $x_col $n1_col] {
    hu::cut ndc $x $T::ncon_y
    hu::cut pdc $x $T::pcon_y
    hu::cut pdc $x 1.58
    hu::li [expr {$x - 0.085}] 0.255 [expr {$x + 0.085}] 2.125
    # 0.08 past the end cuts along x (li.5): the rail li stops the strip along y
    hu::li [expr {$x - 0.165}] 1.835 [expr {$x + 0.165}] 2.125
    hu::li [expr {$x - 0.165}] 0.255 [expr {$x + 0.165}] 0.545
}
# n1: over A's pad to the stage-2 gate contact
hu::li 0.675 1.37 [expr {$n1_col + 0.085}] 1.54
hu::li 0.675 [expr {$gy - 0.165}] 0.845 1.54
# X: the pin is the drain column with a foot onto the x = 0.51 track
hu::pin X output [expr {$x_col - 0.165}] 0.255 0.595 0.545
hu::finish
