# hu_fa_tg_1: 20-transistor transmission-gate full adder (full_adder_layout_018 V.B).
#   invA, invB, invX, invC (4 x 2 T) and three TG 2:1 muxes (3 x 4 T):
#   X    = A ? Bn : B        (XOR)
#   SUM  = X ? Cn : CIN
#   COUT = X ? CIN : A
# Every transistor: nfet 0.42 (the minimum), pfet 0.78 (the template's widest finger).
# SUM and COUT are TG nodes (non-restoring): they pass CIN, Cn or A.
#
# Left to right: invB | XOR mux | invA | COUT mux | invX | SUM mux | invC.
# met1 tracks (0.23 high, >= 0.14 apart and from the rails' met1):
#   y 0.60  mux "P" nets (Bn in the XOR; CIN through COUT, invX, SUM to invC)
#   y 1.035 the gap: A (XOR pad -> invA), Xn (invX -> SUM pad), X drops
#   y 1.45  mux "Q" nets (B, A, Cn) inside each mux
#   y 1.86  X from the XOR output to the COUT and SUM pads and the invX input
#
# Shared shapes come from lib/magic/draw.tcl (hu::via1, hu::dcon, hu::m1h); the
# two below are this cell's own:
#   hu::inv_unit  single-finger inverter, either orientation, input pad in the gap
#   hu::tg_mux    straight-poly TG 2:1 mux with its two crossings wired in li1 + met1
set WN 0.42
set WP 0.78

# met1 riser 0.17 wide from y1 to y2 at x
proc ::hu::m1v {x y1 y2 {h 0.085}} {
    rect metal1 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# A single-finger inverter. x = left diffusion edge. mirror 0: rail contact
# and input on the left, output on the right; mirror 1: the other way round.
# Returns {x_in x_out}: centres of the input strip and the output strip.
proc ::hu::inv_unit {x mirror wn wp} {
    set xa [expr {$x + 0.125}]; set xb [expr {$x + 0.555}]
    set g  [expr {$x + 0.265}]
    if {$mirror} { set xo $xa; set xi $xb } else { set xi $xa; set xo $xb }
    fets n $x [expr {$x + 0.68}] $wn $g
    fets p $x [expr {$x + 0.68}] $wp $g scpfethvt
    gate $g
    # rail contacts and straps
    cut ndc $xi $::T::ncon_y; to_rail $xi $::T::ncon_y
    cut pdc $xi $::T::pcon_y; to_rail $xi $::T::pcon_y
    # input: poly pad in the gap over the rail column, li strip between the straps
    pcon $xi $::T::gcon_y
    li [expr {$xi - 0.085}] 0.715 [expr {$xi + 0.085}] 1.665
    # output strip
    dcon n $xo $::T::ncon_y
    dcon p $xo $::T::pcon_y
    li [expr {$xo - 0.085}] 0.295 [expr {$xo + 0.085}] 2.085
    list $xi $xo
}

# A TG 2:1 mux with straight poly. x = left diffusion edge.
#   column 1 (gate G1, pad inside the gap at xL): nfet xL-xM, pfet xL-xM
#   column 2 (gate G2, pad outside at xs, right of the mux): nfet xM-xR, pfet xM-xR
# n row: [P] G1 [OUT] G2 [Q];  p row: [Q] G1 [OUT] G2 [P]
# P (n-left, p-right): li at xL below the pad, met1 at y 0.6 to a li strip at xq
#   (pvia_y: where that strip takes its via), li over to the p-right contact.
# Q (p-left, n-right): li at xL above the pad, met1 at y 1.45, li at xR down to n-right.
# OUT: li strip at xM from the n to the p contact.
# Returns a dict of x positions.
proc ::hu::tg_mux {x wn wp {pvia_y 0.6}} {
    set xL [expr {$x + 0.125}]; set g1 [expr {$x + 0.30}]
    set xM [expr {$x + 0.625}]; set g2 [expr {$x + 0.80}]
    set xR [expr {$x + 1.125}]; set xr [expr {$x + 1.25}]
    set xq [expr {$xR + 0.42}]; set xs [expr {$xq + 0.34}]
    fets n $x $xr $wn [list $g1 $g2]
    fets p $x $xr $wp [list $g1 $g2] scpfethvt
    gate $g1; gate $g2
    foreach c [list $xL $xM $xR] {
        dcon n $c $::T::ncon_y
        dcon p $c $::T::pcon_y
    }
    # G1 pad over xL in the gap, li pad stretched along x
    pcon $xL $::T::gcon_y
    rect poly $xL [expr {$::T::gcon_y - 0.135}] [expr {$g1 + $::T::L}] [expr {$::T::gcon_y + 0.135}]
    li [expr {$xL - 0.165}] 0.95 [expr {$xL + 0.165}] 1.12
    # G2: poly strip along the gap to a pad at xs, right of the P strip
    rect poly $g2 0.96 [expr {$xs + 0.165}] 1.11
    pcon $xs $::T::gcon_y
    li [expr {$xs - 0.085}] 0.87 [expr {$xs + 0.085}] 1.2
    # OUT
    li [expr {$xM - 0.085}] 0.295 [expr {$xM + 0.085}] 2.085
    # P: n-left up to its via, met1 at 0.6, strip at xq, over to p-right
    li [expr {$xL - 0.085}] 0.295 [expr {$xL + 0.085}] 0.685
    via1 $xL 0.6
    m1h $xL $xq 0.6
    if {$pvia_y != 0.6} { m1v $xq 0.6 $pvia_y }
    via1 $xq $pvia_y
    li [expr {$xq - 0.085}] [expr {$pvia_y - 0.085}] [expr {$xq + 0.085}] 2.085
    li $xR 1.915 $xq 2.085
    # Q: p-left down to its via, met1 at 1.45, n-right up to its via
    li [expr {$xL - 0.085}] 1.365 [expr {$xL + 0.085}] 2.085
    via1 $xL 1.45
    m1h $xL $xR 1.45
    via1 $xR 1.45
    li [expr {$xR - 0.085}] 0.295 [expr {$xR + 0.085}] 1.535
    dict create xL $xL xM $xM xR $xR xq $xq xs $xs
}

hu::begin hu_fa_tg_1

# invB: input (B) left, output (Bn) right
lassign [hu::inv_unit 0.385 0 $WN $WP] xinB xoB
# XOR mux: G1 = A, G2 = An, P = Bn, Q = B, OUT = X
set X [hu::tg_mux 1.335 $WN $WP]
# invA (mirrored): output An left, input A right
lassign [hu::inv_unit 3.695 1 $WN $WP] xinA xoA
# COUT mux: G1 = X, G2 = Xn, P = CIN, Q = A, OUT = COUT
set C [hu::tg_mux 4.985 $WN $WP]
# invX (mirrored): output Xn left, input X right
lassign [hu::inv_unit 7.145 1 $WN $WP] xinX xoX
# SUM mux: G1 = Xn, G2 = X, P = CIN, Q = Cn, OUT = SUM
set S [hu::tg_mux 8.385 $WN $WP 0.72]
# invC (mirrored): output Cn left, input CIN right
lassign [hu::inv_unit 10.545 1 $WN $WP] xinC xoC

set gy $T::gcon_y
# Bn: invB output to the XOR's n-left contact, along the n contact row
hu::li $xoB 0.295 [dict get $X xL] 0.465
# B: invB input to the XOR's Q met1
hu::via1 $xinB 1.45
hu::m1h $xinB [dict get $X xL] 1.45
# A: XOR G1 pad to invA input (met1 in the gap), invA input to the COUT Q strip (li)
hu::via1 [dict get $X xL] $gy
hu::via1 $xinA $gy
hu::m1h [dict get $X xL] $xinA $gy
hu::li $xinA 1.365 [dict get $C xL] 1.535
# An: XOR G2 pad to invA output
hu::li [dict get $X xs] 0.95 $xoA 1.12
# Xn: COUT G2 pad to invX output; invX output to the SUM G1 pad (met1)
hu::li [dict get $C xs] 0.95 $xoX 1.12
hu::via1 $xoX $gy
hu::via1 [dict get $S xL] $gy
hu::m1h $xoX [dict get $S xL] $gy
# X: met1 at 1.86 from the XOR output to the COUT G1 pad, the invX input and the SUM G2 pad
set yx 1.86
set xX [dict get $X xM]
set xd [expr {[dict get $C xL] - 0.4}]
set xsS [dict get $S xs]
hu::via1 $xX $yx
hu::m1h $xX $xsS $yx
hu::m1v $xd $gy $yx
hu::via1 $xd $gy
hu::li [expr {$xd - 0.085}] 0.95 [dict get $C xL] 1.12
hu::via1 $xinX 1.58
hu::m1v $xinX 1.58 $yx 0.145
hu::via1 $xsS 1.115
hu::m1v $xsS 1.115 $yx
# CIN: COUT P met1 on to the SUM P met1 and the invC input
hu::m1h [dict get $C xL] $xinC 0.6
hu::m1v $xinC 0.6 0.80
hu::via1 $xinC 0.80
# Cn: invC output to the SUM's n-right contact, along the n contact row
hu::li [dict get $S xR] 0.295 $xoC 0.465

# pins (li1 on the 0.34 grid; labels kept off the cuts)
hu::pin B input [expr {$xinB - 0.085}] 0.715 [expr {$xinB + 0.085}] 0.95
hu::pin A input [expr {$xinA - 0.085}] 1.12 [expr {$xinA + 0.085}] 1.665
hu::pin CIN input [expr {$xinC - 0.085}] 1.12 [expr {$xinC + 0.085}] 1.665
hu::pin COUT output [expr {[dict get $C xM] - 0.085}] 0.505 [expr {[dict get $C xM] + 0.085}] 1.875
hu::pin SUM output [expr {[dict get $S xM] - 0.085}] 0.505 [expr {[dict get $S xM] + 0.085}] 1.875
hu::finish
