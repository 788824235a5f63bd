# hu_nor2_2: Y = !(A | B), two fingers per input (Wn 2 x 0.52 parallel, two
# series pfet stacks of 0.78) in the kit twin's 5 sites. Gates, pads and pins
# as in hu_nand2_2 (hu::gates_baab), device rows the dual:
#   nfet strip: VGND | B | Y | A | VGND | A | Y | B | VGND
#   pfet strip: VPWR | B | stack | A | Y | A | stack | B | VPWR
# The two nfet Y drains join on a met1 bar at y 0.55 that climbs the middle
# column to the shared pfet drain.
hu::begin hu_nor2_2
hu::gates_baab
hu::pin A input 1.065 0.87 1.235 1.2
# B: the top 0.17 square of its pad (the stacked gate contact and via under it)
hu::pin B input 0.36 1.03 0.53 1.2
# rails: nfet sources at the ends and the middle, pfet stack sources at the ends
foreach x {0.29 1.15 2.01} {
    hu::cut ndc $x $T::ncon_y
    hu::to_rail $x $T::ncon_y
}
foreach x {0.29 2.01} {
    hu::cut pdc $x $T::pcon_y
    hu::to_rail $x $T::pcon_y
}
# Y: nfet drains at 0.72 and 1.58 on a met1 bar, up the middle column to the
# pfet drain at 1.15
hu::n_drain_up 0.72
hu::n_drain_up 1.58
hu::m1h 0.72 1.58 0.55
hu::cut pdc 1.15 $T::pcon_y
hu::li 0.985 1.37 1.315 2.125
# it climbs at x 1.50 and lands there, on li1 from the drain's column, through a
# turned via (0.26 wide): A's pad keeps room for the router's via and its way out north
hu::li 0.985 1.37 1.585 1.54
hu::rect metal1 1.15 0.435 1.50 0.665
hu::m1 1.50 0.55 1.50 1.455
hu::vias 1.50 1.455 li metal1 v
hu::pin Y output 0.985 1.70 1.315 1.87
hu::finish
