# hu_nor3_1: Y = !(A | B | C) in the kit twin's 4 sites. nfets in parallel,
# pfets in series (C at VPWR, A at the output); Wn 0.52, Wp 0.78, one finger
# each. The gates, their narrow pads (hu::gates_cba) and the pins sit as in
# hu_nand3_1:
#   nfet strip: VGND | C | Y | B | VGND | A | Y
#   pfet strip: VPWR | C | stack | B | stack | A | Y
# The two nfet Y drains join over met1 at y 0.55 (each via clear of its
# diffusion contact), which climbs the right column on met2 to the pfet Y drain (the
# gap is full of gate pads).
hu::begin hu_nor3_1
hu::gates_cba
hu::pin C input 0.355 0.87 0.525 1.2
hu::pin B input 0.835 0.87 1.005 1.2
hu::pin A input 1.175 0.87 1.485 1.2
# rails: nfet sources at 0.275 and 1.135, the pfet stack's source at 0.275
foreach x {0.275 1.135} {
    hu::cut ndc $x $T::ncon_y
    hu::to_rail $x $T::ncon_y
}
hu::cut pdc 0.275 $T::pcon_y
hu::to_rail 0.275 $T::pcon_y
# Y: nfet drains at 0.705 and 1.565 on met1, up on met2 to the pfet drain at 1.565
hu::n_drain_up 0.705
hu::n_drain_up 1.565
hu::m1h 0.705 1.565 0.55
hu::cut pdc 1.565 $T::pcon_y
hu::li 1.40 1.37 1.73 2.125
# it crosses on met2: on met1 beside A it left no room for A's via next to B's
hu::riser2 1.565 1.5
hu::pin Y output 1.40 1.70 1.73 1.87
hu::finish
