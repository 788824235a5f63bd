# hu_nand3_1: Y = !(A & B & C) in the kit twin's 4 sites. nfets in series
# (C at ground, A at the output), pfets in parallel; Wn 0.52, Wp 0.78, one
# finger each. Three gates on the contacted 0.43 pitch, strip 0.15 .. 1.69:
#   nfet strip: VGND | C | stack | B | stack | A | Y
#   pfet strip: VPWR | C | Y | B | VPWR | A | Y
# Three gate contacts share the gap only as narrow pads 0.48 apart (hu::gates_cba).
# The nfet Y drain sits under A's pad, so it reaches the pfet drains over met1.
hu::begin hu_nand3_1
hu::gates_cba
hu::pin C input 0.355 0.87 0.525 1.2
hu::pin B input 0.835 0.45 1.005 1.2
hu::pin A input 1.175 0.87 1.485 1.2
# rails: the C nfet source, the outer and middle pfet sources
hu::cut ndc 0.275 $T::ncon_y
hu::to_rail 0.275 $T::ncon_y
foreach x {0.275 1.135} {
    hu::cut pdc $x $T::pcon_y
    hu::to_rail $x $T::pcon_y
}
# Y: pfet drains at 0.705 and 1.565 joined under the VPWR strap, the nfet
# drain at 1.565 brought up on met1 (each via clear of the diffusion contacts,
# so that it is one cut)
foreach x {0.705 1.565} {
    hu::cut pdc $x $T::pcon_y
    hu::li [expr {$x - 0.165}] 1.37 [expr {$x + 0.165}] 2.125
}
hu::cut pdc 0.705 1.58
hu::li 0.54 1.37 1.73 1.54
hu::n_drain_up 1.565
hu::riser 1.565 1.5 1.70
hu::pin Y output 1.40 1.70 1.73 1.87
hu::finish
