# hu_nor2_1: Y = !(A | B). Parallel nfets Wn 0.52 (one finger each, as hu_inv_1),
# series pfets Wp 2 x 0.78 (the pull-up doubled, as the document's NOR: two
# series stacks A-B side by side sharing the Y contact, gates A B B A).
# Shared proc (candidate for lib/magic/draw.tcl): ::hu::nor2_core.

# NOR2 core on poly columns 0.615 (A), 1.045 (B), 1.475 (B), 1.905 (A), spanning
# x 0.35 .. 2.4 of the cell. Draws devices, poly, contacts, rail straps, the B pad,
# both A pads joined by met1 at y 1.45, and the output li (leg at x 0.74..1.07,
# y 0.255..1.54). Returns nothing; pins are labelled by the caller:
# A on li {0.35 0.715 0.52 1.665}, B on li {1.25 0.87 1.60 1.2}, output leg
# {0.74 0.255 1.07 1.54}.
proc ::hu::nor2_core {} {
    set g {0.615 1.045 1.475 1.905}
    # nfets A (0.615) and B (1.045) in parallel: GND | A | Y | B | GND
    hu::fets n 0.35 1.46 0.52 [lrange $g 0 1]
    # pfets: VPWR | A | m1 | B | Y | B | m2 | A | VPWR (m1, m2 uncontacted)
    hu::fets p 0.35 2.32 0.78 $g
    hu::gate 0.615
    hu::gate 1.045
    # the right B and A columns start in the gap, above the nfet strip
    hu::gate 1.475 0.9
    hu::gate 1.905 0.9
    # A pads: left of column 1 and right of column 4
    hu::pcon 0.435 $T::gcon_y
    hu::rect poly 0.435 [expr {$T::gcon_y - 0.135}] 0.765 [expr {$T::gcon_y + 0.135}]
    hu::pcon 2.235 $T::gcon_y
    hu::rect poly 1.905 [expr {$T::gcon_y - 0.135}] 2.235 [expr {$T::gcon_y + 0.135}]
    # B bar joining columns 2 and 3, its contact between them
    hu::rect poly 1.045 [expr {$T::gcon_y - 0.135}] 1.625 [expr {$T::gcon_y + 0.135}]
    hu::pcon 1.335 $T::gcon_y
    # nfet sources to VGND, pfet sources to VPWR
    foreach x {0.475 1.335} { hu::cut ndc $x $T::ncon_y; hu::to_rail $x $T::ncon_y }
    foreach x {0.475 2.195} { hu::cut pdc $x $T::pcon_y; hu::to_rail $x $T::pcon_y }
    # output: nfet drain (0.905) and pfet drain (1.335) joined on li
    hu::cut ndc 0.905 $T::ncon_y
    hu::cut pdc 1.335 $T::pcon_y
    hu::cut pdc 1.335 1.58
    hu::li 0.74 0.255 1.07 1.54
    hu::li 0.74 1.37 1.50 1.54
    hu::li 1.17 1.37 1.50 2.125
    # right A pad on li, joined to the left A pad over met1
    hu::li 2.15 0.715 2.32 1.665
    hu::li 0.35 0.715 0.52 1.665
    hu::via1 0.435 1.45
    hu::via1 2.235 1.45
    hu::rect metal1 0.29 1.335 2.38 1.565
    # B pad on li
    hu::li 1.25 0.87 1.60 1.2
}

hu::begin hu_nor2_1 6
hu::nor2_core
hu::pin A input 0.35 0.715 0.52 1.665
hu::pin B input 1.25 0.87 1.60 1.2
hu::pin Y output 0.74 0.255 1.07 1.54
hu::finish
