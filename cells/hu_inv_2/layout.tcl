# hu_inv_2: two fingers per device, each the template's widest (Wn 0.52, Wp 0.78),
# S G D G S on one diffusion strip: the drain between the gates is shared,
# both sources go to the rails, the drain column is Y.
hu::begin hu_inv_2
set gates {0.615 1.045}
hu::fets n 0.35 1.46 0.52 $gates
hu::fets p 0.35 1.46 0.78 $gates
foreach g $gates { hu::gate $g }
# input on the left; one poly bar in the gap ties both gates to the contact
hu::pcon 0.435 $T::gcon_y
hu::rect poly 0.435 [expr {$T::gcon_y - 0.135}] 1.195 [expr {$T::gcon_y + 0.135}]
hu::pin A input 0.35 0.715 0.52 1.665
# sources to the rails
foreach x {0.475 1.335} {
    hu::cut ndc $x $T::ncon_y
    hu::to_rail $x $T::ncon_y
    hu::cut pdc $x $T::pcon_y
    hu::to_rail $x $T::pcon_y
}
# the shared drain: Y strip over its cuts (li.5)
hu::cut ndc 0.905 $T::ncon_y
hu::cut pdc 0.905 $T::pcon_y
hu::cut pdc 0.905 1.58
hu::pin Y output 0.74 0.255 1.07 2.125
hu::finish
