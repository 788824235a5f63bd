# hu_inv_1: Wn 0.52, Wp 0.78, one finger each (the template's widest).
hu::begin hu_inv_1 3
hu::fets n 0.35 1.03 0.52 0.615
hu::fets p 0.35 1.03 0.78 0.615
hu::gate 0.615
# input on the left, gate contact in the gap between the devices
hu::pcon 0.435 $T::gcon_y
hu::rect poly 0.435 [expr {$T::gcon_y - 0.135}] 0.765 [expr {$T::gcon_y + 0.135}]
hu::pin A input 0.35 0.715 0.52 1.665
# sources to the rails
hu::cut ndc 0.475 $T::ncon_y
hu::to_rail 0.475 $T::ncon_y
hu::cut pdc 0.475 $T::pcon_y
hu::to_rail 0.475 $T::pcon_y
# drains joined by the output strip, wide enough to cover its cuts (li.5)
hu::cut ndc 0.905 $T::ncon_y
hu::cut pdc 0.905 $T::pcon_y
hu::cut pdc 0.905 1.58
hu::pin Y output 0.74 0.255 1.07 2.125
hu::finish
