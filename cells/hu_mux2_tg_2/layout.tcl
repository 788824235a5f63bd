# hu_mux2_tg_2 (CLA_MUX role): X = S ? A1 : A0, two transmission gates of two
# fingers each (nfet 2 x 0.42, pfet 2 x 0.42: twice the CCS_MUX hu_mux2_tg_1) and
# the minimum select inverter inside the cell; 10 sites.
#
# TG strip (same nets on both rows):  X -[a']- A0 -[a]- X -[b]- A1 -[b']- X
#   columns a', a: nfet gate SB (bottom half), pfet gate S (top half)  -> TG0
#   columns b, b': nfet gate S  (bottom half), pfet gate SB (top half) -> TG1
# Paired halves are joined by poly arms under the A0 / A1 verticals, so each pair
# needs one contact per net: a-pair SB by an arm to a contact beside the inverter
# drain, a-pair S by a pad on a' (met1 S), b-pair SB by a pad on b' (met1 SB),
# b-pair S by an arm to a contact beyond the strip (met1 S). The three X
# verticals join on a low met1 track. The TG diffusion contacts sit at y 0.42 and
# 1.96 (inside the 0.42 um devices) so that 0.17 um li strips enclose them by
# 0.08 along y (li.5) and neighbours 0.43 um apart keep li.3.

set W 0.42
set ylo 0.93                    ;# low gate-contact row (licon.14: 0.19 to ndiff)
set yhi 1.405                   ;# high poly arms (top halves)
set yhb 1.42                    ;# b-pair SB contact beyond the strip
set ymS $ylo                    ;# S met1 track
set ymB 1.81                    ;# SB met1 track
set ymX 0.50                    ;# X met1 track
set ync 0.42; set ypc 1.96      ;# TG diffusion contact rows
set py1 [expr {$T::n_bot - 0.13}]
set py2 [expr {$T::p_top + 0.13}]

hu::begin hu_mux2_tg_2 10

# --- select inverter: S -> SB (as in hu_mux2_tg_1) ---------------------------
hu::fets n 0.35 1.03 $W 0.615
hu::fets p 0.35 1.03 $W 0.615
hu::gate 0.615
hu::pcon 0.435 $ylo
hu::rect poly 0.435 [expr {$ylo - 0.135}] 0.765 [expr {$ylo + 0.135}]
hu::via1 0.435 $ylo
hu::li 0.35 0.715 0.52 1.665
hu::pin S input 0.35 1.015 0.52 1.665
hu::cut ndc 0.475 $T::ncon_y
hu::to_rail 0.475 $T::ncon_y
hu::cut pdc 0.475 $T::pcon_y
hu::to_rail 0.475 $T::pcon_y
hu::dcon n 0.905 $T::ncon_y
hu::dcon p 0.905 $T::pcon_y
hu::li 0.82 0.255 0.99 2.125            ;# SB: inverter drains
hu::via1 0.905 $ymB
hu::pcon 1.14 $ylo
hu::li 0.82 [expr {$ylo - 0.165}] 1.225 [expr {$ylo + 0.165}]

# --- transmission gates ------------------------------------------------------
set c0 1.48; set c1 2.16; set c2 2.59; set c3 3.02; set c4 3.70
set ga2 1.745; set ga 2.30; set gb 2.73; set gb2 3.285; set xr 4.12
set L $T::L
hu::fets n 1.355 3.825 $W [list $ga2 $ga $gb $gb2]
hu::fets p 1.355 3.825 $W [list $ga2 $ga $gb $gb2]
# a-pair: bottom halves SB, arm to the contact at 1.14
foreach g [list $ga2 $ga] { hu::rect poly $g $py1 [expr {$g + $L}] [expr {$ylo + 0.075}] }
hu::rect poly 1.14 [expr {$ylo - 0.075}] [expr {$ga + $L}] [expr {$ylo + 0.075}]
# a-pair: top halves S, joined under A0 and on poly to the inverter's gate
# column (no contact or met1 beside A0: A0 keeps a free via landing)
foreach g [list $ga2 $ga] { hu::rect poly $g [expr {$yhi - 0.075}] [expr {$g + $L}] $py2 }
hu::rect poly 0.615 [expr {$yhi - 0.075}] [expr {$ga + $L}] [expr {$yhi + 0.075}]
# b-pair: top halves SB, joined under A1 and the last X to a contact beyond the
# strip (met1 SB), above the S contact there (poly.2 between their pads)
foreach g [list $gb $gb2] { hu::rect poly $g [expr {$yhi - 0.075}] [expr {$g + $L}] $py2 }
hu::rect poly $gb [expr {$yhb - 0.075}] $xr [expr {$yhb + 0.075}]
hu::gcon $xr $yhb up 1
# b-pair: bottom halves S, arm under A1 and the last X to a contact beyond the strip
foreach g [list $gb $gb2] { hu::rect poly $g $py1 [expr {$g + $L}] [expr {$ylo + 0.075}] }
hu::rect poly $gb [expr {$ylo - 0.075}] $xr [expr {$ylo + 0.075}]
hu::gcon $xr $ylo right 1
# diffusion contacts and the five verticals; X joined on met1
foreach {x net} [list $c0 X $c1 A0 $c2 X $c3 A1 $c4 X] {
    hu::cut ndc $x $ync
    hu::cut pdc $x $ypc
    if {$net eq "X"} { hu::via1 $x $ymX }
    set lab [expr {$net ne "X" || $x == $c2}]
    hu::li [expr {$x - 0.085}] 0.255 [expr {$x + 0.085}] 2.125
    # the port label on the strip between the cuts (Magic clips a label at a cut);
    # A1 is widened left to reach the grid point x = 2.89
    set x1 [expr {$net eq "A1" ? 2.885 : $x - 0.085}]
    if {$lab} {
        hu::pin $net [expr {$net eq "X" ? "output" : "input"}] $x1 0.715 [expr {$x + 0.085}] 1.665
    }
}
hu::m1 $c0 $ymX $c4 $ymX

# --- met1: S low track (inverter gate -> a' pad, b-pair contact), SB high track
hu::m1 0.435 $ymS $xr $ymS
hu::m1 0.905 $ymB $xr $ymB
hu::m1 $xr $yhb $xr $ymB

hu::finish
