# hu_nand2_2: Y = !(A & B), two fingers per input (Wn 2 x 0.52, Wp 2 x 0.78)
# in the kit twin's 5 sites. Gates B A A B on the contacted 0.43 pitch:
#   nfet strip: VGND | B | stack | A | Y | A | stack | B | VGND
#   pfet strip: Y | B | VPWR | A | Y | A | VPWR | B | Y
# The two A gates share one bar and one contact over the middle column, the
# two B pads lean out over the rail columns and join over met1 (hu::gates_baab);
# the nfet Y drain under A's contact climbs to the pfet drains on met1.
hu::begin hu_nand2_2
hu::gates_baab
hu::pin A input 1.065 0.87 1.235 1.2
# B: the top 0.17 square of its pad (the stacked gate contact and via under it)
hu::pin B input 0.36 1.03 0.53 1.2
# rails: nfet sources at the ends, pfet sources between A and B
foreach x {0.29 2.01} {
    hu::cut ndc $x $T::ncon_y
    hu::to_rail $x $T::ncon_y
}
foreach x {0.72 1.58} {
    hu::cut pdc $x $T::pcon_y
    hu::to_rail $x $T::pcon_y
}
# Y: pfet drains at 0.29, 1.15, 2.01 joined on li1 under the VPWR straps;
# the nfet drain at 1.15 brought up on met1
foreach x {0.29 2.01} {
    hu::cut pdc $x 1.58
}
foreach x {0.29 1.15 2.01} {
    hu::cut pdc $x $T::pcon_y
    hu::li [expr {$x - 0.165}] 1.37 [expr {$x + 0.165}] 2.125
}
hu::li 0.125 1.37 2.175 1.54
hu::n_drain_up 1.15
# it climbs at x 1.50 and lands there on the li1 bar through a turned via (0.26
# wide): A's pad keeps room for the router's via and its way out north
hu::rect metal1 1.15 0.435 1.50 0.665
hu::m1 1.50 0.55 1.50 1.455
hu::vias 1.50 1.455 li metal1 v
hu::pin Y output 0.985 1.70 1.315 1.87
hu::finish
