# hu_or2_1: X = A | B, the document's OR: its NOR (Table 3 "NOR") followed by an
# output inverter ("OR inverter", section 3.4.2) in one cell.
# NOR: parallel nfets 0.52, two series pfet stacks of 0.78 (gates A B B A).
# Output inverter: two fingers each, Wn 2 x 0.52, Wp 2 x 0.78.
# Shared proc (candidate for lib/magic/draw.tcl): ::hu::nor2_core, the same
# drawing as in cells/hu_nor2_1/layout.tcl.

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

hu::begin hu_or2_1 9
hu::nor2_core
# output inverter: VGND/VPWR | g 2.855 | X | g 3.285 | VGND/VPWR
hu::fets n 2.59 3.70 0.52 {2.855 3.285}
hu::fets p 2.59 3.70 0.78 {2.855 3.285}
hu::gate 2.855
hu::gate 3.285
# its gate pad left of the first finger, a poly bar joining both fingers
hu::pcon 2.775 $T::gcon_y
hu::rect poly 2.775 [expr {$T::gcon_y - 0.135}] 3.435 [expr {$T::gcon_y + 0.135}]
hu::li 2.69 0.87 2.86 1.2
foreach x {2.715 3.575} {
    hu::cut ndc $x $T::ncon_y; hu::to_rail $x $T::ncon_y
    hu::cut pdc $x $T::pcon_y; hu::to_rail $x $T::pcon_y
}
hu::cut ndc 3.145 $T::ncon_y
hu::cut pdc 3.145 $T::pcon_y
hu::cut pdc 3.145 1.58
# inner node: the NOR output leg to the inverter's gate pad over met1 at gcon_y
hu::cut mcon 0.905 $T::gcon_y
hu::cut mcon 2.775 $T::gcon_y
hu::rect metal1 0.76 [expr {$T::gcon_y - 0.115}] 2.92 [expr {$T::gcon_y + 0.115}]
hu::pin A input 0.35 0.715 0.52 1.665
hu::pin B input 1.25 0.87 1.60 1.2
# X: li pads 0.08 past the cuts in x (li.5), a narrower spine past the gate pad
hu::li 2.98 0.255 3.31 0.70
hu::li 2.98 1.37 3.31 2.125
hu::pin X output 3.06 0.255 3.26 2.125
hu::finish
