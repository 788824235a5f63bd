# hu_mux2_tg_2 (CLA_MUX role): X = S ? A1 : A0, two transmission gates of two
# fingers each by default (nfet 2 x 0.42, pfet 2 x 0.42: twice the CCS_MUX hu_mux2_tg_1) and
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

# Parameters (lab ccs_sweep generates sizing variants from this source; the
# defaults below build hu_mux2_tg_2 itself):
#   HU_MUX_NAME  cell name                            (hu_mux2_tg_2)
#   HU_MUX_NF    fingers per transmission gate, >= 1  (2)
#   HU_MUX_WN    TG nfet finger width, um             (0.42)
#   HU_MUX_WP    TG pfet finger width, um             (0.42)
# Any NF keeps the same frame: verticals alternate X and A0 (TG0), then X and A1
# (TG1) -- NF odd: A0 X .. X A1 .. A1, NF even: X A0 .. X A1 .. X -- with the
# outer gaps 0.68 and the inner 0.43 um; the gate arms as above; the X verticals
# joined on the low met1 track; when A0 or A1 has more than one vertical, they
# are joined on met1 at y 1.37 (via1 on each). A0, X, A1 are labelled on the
# middle three verticals. Widths (Magic DRC between taps and abutted, NF 1-4):
# the pfet reaches 0.575 (the SB arm at y 1.42 keeps poly.4 0.075 from it; the SB
# contact beyond the strip moves 0.02 right for licon.9 + psdm.5a); the nfet
# stays 0.42 (0.48 already breaks licon.14 to the SB contact at x 1.14, and
# poly.4 to its pad): a wider nfet needs the strip moved right.
proc ::hu::mux_param {name def} {
    expr {[info exists ::env($name)] && $::env($name) ne "" ? $::env($name) : $def}
}
set NAME [::hu::mux_param HU_MUX_NAME hu_mux2_tg_2]
set NF   [::hu::mux_param HU_MUX_NF 2]
set WN   [::hu::mux_param HU_MUX_WN 0.42]
set WP   [::hu::mux_param HU_MUX_WP 0.42]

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

# --- transmission gates ------------------------------------------------------
# verticals (x, net): outer gaps 0.68, inner 0.43; gates 0.265 / 0.14 from the
# vertical on their left (the last 0.415 left of the last vertical)
set nets {}
for {set i 0} {$i <= 2 * $NF} {incr i} {
    lappend nets [expr {$i <= $NF ? (($NF - $i) % 2 ? "A0" : "X") : (($i - $NF) % 2 ? "A1" : "X")}]
}
set xs {}; set gs {}
set x 1.48
set last [expr {2 * $NF}]
for {set i 0} {$i <= $last} {incr i} {
    lappend xs $x
    if {$i == $last} break
    if {$i == 0} {
        lappend gs [expr {$x + 0.265}]; set x [expr {$x + 0.68}]
    } elseif {$i == $last - 1} {
        set x [expr {$x + 0.68}]; lappend gs [expr {$x - 0.415}]
    } else {
        lappend gs [expr {$x + 0.14}]; set x [expr {$x + 0.43}]
    }
}
set xs [lmap v $xs {expr {round($v / 0.005) * 0.005}}]
set gs [lmap v $gs {expr {round($v / 0.005) * 0.005}}]
set ag [lrange $gs 0 [expr {$NF - 1}]]; set bg [lrange $gs $NF end]
# the contacts beyond the strip: 0.42 past the last vertical; 0.44 when that is
# an A1 with its met1 join via (met1.2 to the SB contact's via) or when the pfet
# is wider than 0.42 (licon.9 + psdm.5a from the SB contact to its corner)
set xr [expr {[lindex $xs end] + ($NF % 2 && $NF > 1 || $WP > 0.42 + 1e-9 ? 0.44 : 0.42)}]
set nsites [expr {int(ceil(($xr + 0.42) / $T::site_w - 1e-6))}]

hu::begin $NAME $nsites

# --- select inverter: S -> SB (as in hu_mux2_tg_1) ---------------------------
hu::input_inverter $W $W $ylo
hu::via1 0.435 $ylo
hu::li 0.35 0.715 0.52 1.665
hu::pin S input 0.35 1.015 0.52 1.665
hu::dcon n 0.905 $T::ncon_y
hu::dcon p 0.905 $T::pcon_y
hu::li 0.82 0.255 0.99 2.125            ;# SB: inverter drains
hu::via1 0.905 $ymB
hu::pcon 1.14 $ylo
hu::li 0.82 [expr {$ylo - 0.165}] 1.225 [expr {$ylo + 0.165}]

# --- transmission gates ------------------------------------------------------
set L $T::L
set ga [lindex $ag end]; set gb [lindex $bg 0]
set xe [expr {[lindex $xs end] + 0.125}]
hu::fets n 1.355 $xe $WN $gs
hu::fets p 1.355 $xe $WP $gs
# a-pair: bottom halves SB, arm to the contact at 1.14
foreach g $ag { hu::rect poly $g $py1 [expr {$g + $L}] [expr {$ylo + 0.075}] }
hu::rect poly 1.14 [expr {$ylo - 0.075}] [expr {$ga + $L}] [expr {$ylo + 0.075}]
# a-pair: top halves S, joined under A0 and on poly to the inverter's gate
# column (no contact or met1 beside A0: A0 keeps a free via landing)
foreach g $ag { hu::rect poly $g [expr {$yhi - 0.075}] [expr {$g + $L}] $py2 }
hu::rect poly 0.615 [expr {$yhi - 0.075}] [expr {$ga + $L}] [expr {$yhi + 0.075}]
# b-pair: top halves SB, joined under A1 and the last X to a contact beyond the
# strip (met1 SB), above the S contact there (poly.2 between their pads)
foreach g $bg { hu::rect poly $g [expr {$yhi - 0.075}] [expr {$g + $L}] $py2 }
hu::rect poly $gb [expr {$yhb - 0.075}] $xr [expr {$yhb + 0.075}]
hu::gcon $xr $yhb up 1
# b-pair: bottom halves S, arm under A1 and the last X to a contact beyond the strip
foreach g $bg { hu::rect poly $g $py1 [expr {$g + $L}] [expr {$ylo + 0.075}] }
hu::rect poly $gb [expr {$ylo - 0.075}] $xr [expr {$ylo + 0.075}]
hu::gcon $xr $ylo right 1
# diffusion contacts and the verticals; X joined on met1 (and A0 / A1 at y 1.37
# when they have more than one vertical)
set mid $NF
set xX {}
set i 0
foreach x $xs net $nets {
    hu::cut ndc $x $ync
    hu::cut pdc $x $ypc
    if {$net eq "X"} { hu::via1 $x $ymX; lappend xX $x }
    set lab [expr {$i == $mid || ($net ne "X" && abs($i - $mid) == 1)}]
    hu::li [expr {$x - 0.085}] 0.255 [expr {$x + 0.085}] 2.125
    # the port label on the strip between the cuts (Magic clips a label at a cut);
    # a strip whose 0.17 um holds no pin grid point (x = 0.17 + 0.34 i) is
    # widened to the nearest one
    set x1 [expr {$x - 0.085}]; set x2 [expr {$x + 0.085}]
    set g [expr {0.17 + 0.34 * round(($x - 0.17) / 0.34)}]
    if {$g < $x1 - 1e-6} { set x1 [expr {$g - 0.005}] } elseif {$g > $x2 + 1e-6} { set x2 [expr {$g + 0.005}] }
    if {$lab} {
        hu::pin $net [expr {$net eq "X" ? "output" : "input"}] $x1 0.715 $x2 1.665
    }
    incr i
}
hu::m1 [lindex $xX 0] $ymX [lindex $xX end] $ymX
if {[llength $xX] == 1} {
    # a lone via1 pad is below met1.6 (0.083 um2): 0.29 x 0.29, grown upwards
    hu::rect metal1 [expr {$xX - 0.145}] [expr {$ymX - 0.115}] [expr {$xX + 0.145}] [expr {$ymX + 0.175}]
}
foreach n {A0 A1} {
    set v {}
    foreach x $xs net $nets { if {$net eq $n} { lappend v $x } }
    if {[llength $v] > 1} {
        foreach x $v { hu::via1 $x 1.37 }
        hu::m1 [lindex $v 0] 1.37 [lindex $v end] 1.37
    }
}

# --- met1: S low track (inverter gate -> a' pad, b-pair contact), SB high track
hu::m1 0.435 $ymS $xr $ymS
hu::m1 0.905 $ymB $xr $ymB
hu::m1 $xr $yhb $xr $ymB

hu::finish
