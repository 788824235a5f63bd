# hu_hs_inv_1: hu_inv_1's plan with a pfet_01v8 finger of Wp 0.65 (the widest
# below the hvtp bar, T::p_top_fast) and the same nfet, Wn 0.52.
hu::begin hu_hs_inv_1
hu::speed_hvtp
hu::fets n 0.35 1.03 0.52 0.615
hu::pfets_fast 0.35 1.03 0.65 0.615
hu::gate 0.615 "" [expr {$T::p_top_fast + 0.13}]
hu::pcon 0.435 $T::gcon_y
hu::rect poly 0.435 [expr {$T::gcon_y - 0.135}] 0.765 [expr {$T::gcon_y + 0.135}]
# sources to the rails: the pfet's contact sits lower, so A stops 0.17 below its strap (li.3)
hu::cut ndc 0.475 $T::ncon_y
hu::to_rail 0.475 $T::ncon_y
hu::cut pdc 0.475 $T::pcon_y_fast
hu::to_rail 0.475 $T::pcon_y_fast
hu::pin A input 0.35 0.715 0.52 1.53
# drains joined by the output strip; two cuts on the pfet drain
hu::cut ndc 0.905 $T::ncon_y
hu::cut pdc 0.905 $T::pcon_y_fast
hu::cut pdc 0.905 [expr {$T::pcon_y_fast - 0.34}]
hu::pin Y output 0.74 0.255 1.07 1.95
hu::finish
