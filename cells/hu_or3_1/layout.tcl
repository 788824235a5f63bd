# hu_or3_1: X = A | B | C in the kit twin's 5 sites: hu_nor3_1's NOR3 and an
# output inverter (as the document builds OR), both Wn 0.52 / Wp 0.78, one
# finger each. Gates, pads, pins and the inverter as in hu_and3_1
# (hu::gates_icba); the NOR's device rows are the dual:
#   nfet strip: X | I | VGND | C | nd | B | VGND | A | nd
#   pfet strip: X | I | VPWR | C | stack | B | stack | A | nd
# The two nfet nd drains join on a met1 bar at y 0.55, which climbs on met2 at the right
# column to the pfet nd drain.
hu::begin hu_or3_1
hu::gates_icba
hu::pin C input 0.82 0.87 0.99 1.2
hu::pin B input 1.17 0.87 1.47 1.2
hu::pin A input 1.78 0.87 1.95 1.2
# rails: the shared inverter / NOR sources, the middle NOR nfet source
foreach x {0.72 1.60} {
    hu::cut ndc $x $T::ncon_y
    hu::to_rail $x $T::ncon_y
}
hu::cut pdc 0.72 $T::pcon_y
hu::to_rail 0.72 $T::pcon_y
# nd: nfet drains at 1.17 and 2.03 on met1, up on met2 to the pfet drain at 2.03
hu::n_drain_up 1.17
hu::n_drain_up 2.03
hu::m1h 1.17 2.03 0.55
hu::cut pdc 2.03 $T::pcon_y
hu::li 1.865 1.37 2.195 2.125
hu::riser2 2.03 1.5
hu::pin X output 0.105 1.71 0.435 2.125
hu::finish
