# hu_xor3_tg_1: X = A ^ B ^ C with transmission gates, 16 devices: every nfet at
# the SKY130 minimum 0.42 um, every pfet 0.78 um (document Table 3 "XOR (all
# transistors)": minimum n, Wp ~ 2 x Wn; 0.78 is the template's widest finger).
#   stage 1: P = A ? Bb : B   (TG pair selected by A/Ab, inverters A->Ab, B->Bb)
#   stage 2: X = C ? Pb : P   (TG pair selected by C/Cb, inverters C->Cb, P->Pb)
# Each stage is one diffusion island, left to right:
#   in | TG pair (split gates) | mid | TG pair | inb | inv(in) | VGND/VPWR | inv(sel) | selb
# The two TGs of a pair have crossed gates (the nfet of one and the pfet of the
# other share a gate net), so each gate is a separate poly stub with its own
# poly contact in the gap; the crossing is made in metal1 over the li1 straps.

# ::hu::tg_pair -- proposed shared proc: a pair of transmission gates with split,
# crossed gates between three li1 straps at x0 (left data), x0+d (shared output),
# x0+2d (right data). nfets sit next to the left strap of each half, pfets next
# to the right strap; each gate stub ends in a poly contact in the gap at
# gcon_y, 0.42 from its strap. Returns the x of the four contacts
# {n_left p_left n_right p_right} (the n_left/p_right pair and the
# p_left/n_right pair are the two gate nets).
proc ::hu::tg_pair {x0 d} {
    set L $::T::L
    set g $::T::gcon_y
    set res {}
    foreach c [list $x0 [expr {$x0 + $d}]] {
        set cr [expr {$c + $d}]
        # nfet stub next to the left strap, rising to its contact
        set gn [expr {$c + 0.14}]
        ::hu::gate $gn [expr {$::T::n_bot - 0.13}] $g
        set pn [expr {$c + 0.42}]
        ::hu::pcon $pn $g
        ::hu::rect poly $gn [expr {$g - 0.135}] $pn [expr {$g + 0.135}]
        # pfet stub next to the right strap, falling to its contact
        set gp [expr {$cr - 0.14 - $L}]
        ::hu::gate $gp $g [expr {$::T::p_top + 0.13}]
        set pp [expr {$cr - 0.42}]
        ::hu::pcon $pp $g
        ::hu::rect poly $pp [expr {$g - 0.135}] [expr {$gp + $L}] [expr {$g + 0.135}]
        lappend res $pn $pp
    }
    return $res
}


set Wn 0.42             ;# SKY130 minimum (document: 0.22)
set Wp 0.78             ;# ~2 x Wn as the document asks, the template's widest pfet finger
# metal1 tracks (pitch 0.37 = 0.23 + 0.14), all >= 0.14 from the rails' met1:
set yd  0.665           ;# data input to its inverter (B, P)
set ys  $T::gcon_y      ;# select (A, C)
set ysb 1.405           ;# select bar (Ab, Cb)
set yp  1.775           ;# P from stage 1 to stage 2
set d 1.44              ;# strap to strap across one TG half
set dx 5.13             ;# stage 2 = stage 1 shifted by dx
set g $T::gcon_y

hu::begin hu_xor3_tg_1

# x of the straps/contacts in stage 1 (stage 2 adds dx)
set c0 0.51                             ;# B  | P
set c2 [expr {$c0 + $d}]                ;# P  | X
set c4 [expr {$c2 + $d}]                ;# Bb | Pb
set gi [expr {$c4 + 0.14}]              ;# inverter of the data input (B | P)
set vs [expr {$gi + $T::L / 2 + 0.65}]  ;# VGND / VPWR contacts
set gs [expr {$vs + 0.65 - $T::L / 2}]  ;# inverter of the select (A | C)
set ce [expr {$gs + $T::L + 0.14}]      ;# Ab | Cb

foreach {stage din sel} {0 B A 1 P C} {
    set o [expr {$stage * $dx}]
    set x0 [expr {$c0 + $o}]; set x2 [expr {$c2 + $o}]; set x4 [expr {$c4 + $o}]
    set xi [expr {$gi + $o}]; set xv [expr {$vs + $o}]; set xs [expr {$gs + $o}]; set xe [expr {$ce + $o}]
    set l [expr {$x0 - 0.125}]; set r [expr {$xe + 0.125}]
    # diffusion: TG halves (gates drawn by tg_pair) and the two inverters
    set nx1 [expr {$x0 + 0.14}]; set nx2 [expr {$x2 + 0.14}]
    set px1 [expr {$x2 - 0.14 - $T::L}]; set px2 [expr {$x4 - 0.14 - $T::L}]
    # Full width only 0.25 around each gate (poly.7); elsewhere the diffusion is
    # a strip just enclosing the contact row, so the long source/drain runs
    # between a strap and a far gate add little junction capacitance.
    foreach gx [list $nx1 $nx2 $xi $xs] {
        hu::fets n [expr {$gx - 0.25}] [expr {$gx + $T::L + 0.25}] $Wn [list $gx]
    }
    foreach gx [list $px1 $px2 $xi $xs] {
        hu::fets p [expr {$gx - 0.25}] [expr {$gx + $T::L + 0.25}] $Wp [list $gx]
    }
    hu::rect ndiff $l $T::n_bot $r [expr {$T::ncon_y + 0.145}]
    hu::rect pdiff $l [expr {$T::pcon_y - 0.145}] $r $T::p_top
    lassign [hu::tg_pair $x0 $d] pn1 pp1 pn2 pp2
    # inverters: full gates, contacts pulled into the VGND/VPWR column
    hu::gate $xi
    hu::gate $xs
    set pi [expr {$xv - 0.35}]; set ps [expr {$xv + 0.35}]
    hu::pcon $pi $g
    hu::rect poly $xi [expr {$g - 0.135}] $pi [expr {$g + 0.135}]
    hu::pcon $ps $g
    hu::rect poly $ps [expr {$g - 0.135}] [expr {$xs + $T::L}] [expr {$g + 0.135}]
    # diffusion contacts
    foreach x [list $x0 $x2 $x4 $xv $xe] {
        hu::cut ndc $x $T::ncon_y
        hu::cut pdc $x $T::pcon_y
    }
    hu::to_rail $xv $T::ncon_y
    hu::to_rail $xv $T::pcon_y
    # li1 straps joining n and p: data in, TG output, inverted data, inverted select
    foreach x [list $x0 $x2 $x4 $xe] {
        hu::li [expr {$x - 0.165}] 0.255 [expr {$x + 0.165}] 2.125
    }
    # gate contacts' li1: select stubs (via on the select track), select-bar
    # stubs (via on the select-bar track), data inverter input (data track)
    hu::li [expr {$pn1 - 0.085}] 0.87 [expr {$pn1 + 0.085}] [expr {$ysb + 0.085}]
    hu::li [expr {$pp2 - 0.085}] 0.87 [expr {$pp2 + 0.085}] [expr {$ysb + 0.085}]
    hu::li [expr {$pp1 - 0.085}] 0.87 [expr {$pp1 + 0.085}] 1.2
    hu::li [expr {$pn2 - 0.085}] 0.87 [expr {$pn2 + 0.085}] 1.2
    hu::li [expr {$pi - 0.085}] [expr {$yd - 0.085}] [expr {$pi + 0.085}] 1.2
    # metal1 tracks
    foreach x [list $pp1 $pn2 $ps] { hu::via1 $x $ys }
    hu::m1h $pp1 $ps $ys
    foreach x [list $pn1 $pp2 $xe] { hu::via1 $x $ysb }
    hu::m1h $pn1 $xe $ysb
    foreach x [list $x0 $pi] { hu::via1 $x $yd }
    hu::m1h $x0 $pi $yd
    # select input pin: the contact strip of its inverter
    hu::pin $sel input [expr {$ps - 0.085}] 0.715 [expr {$ps + 0.085}] 1.665
}
# P: stage-1 output strap to the stage-2 data strap
set pa $c2; set pb [expr {$c0 + $dx}]
hu::via1 $pa $yp
hu::via1 $pb $yp
hu::m1h $pa $pb $yp
# pins on the straps: B the stage-1 data strap, X the stage-2 output strap
hu::pin B input [expr {$c0 - 0.165}] 0.255 [expr {$c0 + 0.165}] 2.125
set xx [expr {$c2 + $dx}]
hu::pin X output [expr {$xx - 0.165}] 0.255 [expr {$xx + 0.165}] 2.125
hu::finish
