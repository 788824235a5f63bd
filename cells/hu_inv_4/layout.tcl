# hu_inv_4: four fingers per device, each the template's widest (Wn 0.52, Wp 0.78),
# S G D G S G D G S on one diffusion strip: every inner contact is shared by two
# fingers, the three sources go to the rails, the two drain columns are joined
# on li1 by a bar that crosses the middle source column between its rail straps.
hu::begin hu_inv_4
set gates {0.615 1.045 1.475 1.905}
hu::fets n 0.35 2.32 0.52 $gates
hu::fets p 0.35 2.32 0.78 $gates
foreach g $gates { hu::gate $g }
# input on the left; one poly bar in the gap ties the four gates to the contact
hu::pcon 0.435 $T::gcon_y
hu::rect poly 0.435 [expr {$T::gcon_y - 0.135}] 2.055 [expr {$T::gcon_y + 0.135}]
hu::pin A input 0.35 0.715 0.52 1.665
# sources to the rails
foreach x {0.475 1.335 2.195} {
    hu::cut ndc $x $T::ncon_y
    hu::to_rail $x $T::ncon_y
    hu::cut pdc $x $T::pcon_y
    hu::to_rail $x $T::pcon_y
}
# the two drain columns, each 0.33 wide to cover its cuts by 0.08 along x (li.5)
foreach x {0.905 1.765} {
    hu::cut ndc $x $T::ncon_y
    hu::cut pdc $x $T::pcon_y
    hu::cut pdc $x 1.58
    hu::li [expr {$x - 0.165}] 0.255 [expr {$x + 0.165}] 2.125
}
# joined on li1 in the gap between the middle source's rail straps
hu::li 0.82 1.105 1.85 1.275
hu::pin Y output 0.74 0.255 1.07 2.125
hu::finish
