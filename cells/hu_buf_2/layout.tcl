# hu_buf_2: two-stage buffer X = A. Stage 1 (A -> n1) is one finger per device,
# the template's widest (Wn 0.52, Wp 0.78), as hu_inv_1. Stage 2 (n1 -> X) has
# ::buf_fingers fingers per device (3 for the committed cell: square-root fan-out
# rule for the 4-mux select load, see datasheet.md; sweep.tcl sets 1..4).
# Two diffusion strips per device row: stage 1 at x 0.35..1.03 (S G D), a break
# (diff spacing 0.27), stage 2 from 1.30 as S G D G S ... with rail sources.
if {![info exists ::buf_fingers]} { set ::buf_fingers 3 }
set nf $::buf_fingers
set s2 1.30                                   ;# left edge of the stage-2 strip
set cols {}                                   ;# stage-2 contact columns
for {set k 0} {$k <= $nf} {incr k} { lappend cols [expr {$s2 + 0.125 + 0.43 * $k}] }
set g2 [lmap c [lrange $cols 0 end-1] {expr {$c + 0.14}}]
set s2end [expr {[lindex $cols end] + 0.125}]
set nsites [expr {int(ceil(($s2end + 0.35) / $T::site_w - 1e-6))}]
hu::begin hu_buf_2 $nsites

# ---- stage 1: A -> n1, drawn as hu_inv_1 ----
hu::input_inverter 0.52 0.78 $T::gcon_y
hu::pin A input 0.35 0.715 0.52 1.665
# inner node n1: the stage-1 drain column ...
hu::cut ndc 0.905 $T::ncon_y
hu::cut pdc 0.905 $T::pcon_y
hu::cut pdc 0.905 1.58
hu::li 0.74 0.255 1.07 2.125
# ... runs right in the gap to the stage-2 gate contact
set pcx [expr {[lindex $g2 0] - 0.18}]
hu::pcon $pcx $T::gcon_y
# (0.33 tall over the cut for li.5, flush with the cut on the right: 0.22 to the X column)
hu::li 1.07 [expr {$T::gcon_y - 0.165}] [expr {$pcx + 0.085}] [expr {$T::gcon_y + 0.165}]

# ---- stage 2: n1 -> X, nf fingers ----
hu::fets n $s2 $s2end 0.52 $g2
hu::fets p $s2 $s2end 0.78 $g2
foreach g $g2 { hu::gate $g }
# one poly bar in the gap ties every stage-2 gate to the contact
hu::rect poly $pcx [expr {$T::gcon_y - 0.135}] [expr {[lindex $g2 end] + $T::L}] [expr {$T::gcon_y + 0.135}]
set drains {}
set k 0
foreach c $cols {
    if {$k % 2 == 0} {
        # sources to the rails
        hu::cut ndc $c $T::ncon_y
        hu::to_rail $c $T::ncon_y
        hu::cut pdc $c $T::pcon_y
        hu::to_rail $c $T::pcon_y
    } else {
        hu::cut ndc $c $T::ncon_y
        hu::cut pdc $c $T::pcon_y
        hu::cut pdc $c 1.58
        hu::li [expr {$c - 0.165}] 0.255 [expr {$c + 0.165}] 2.125
        lappend drains $c
    }
    incr k
}
# drain columns joined on li1 above the gate contact, between the sources' rail straps
if {[llength $drains] > 1} {
    hu::li [expr {[lindex $drains 0] - 0.165}] 1.37 [expr {[lindex $drains end] + 0.165}] 1.54
}
set d0 [lindex $drains 0]
hu::pin X output [expr {$d0 - 0.165}] 0.255 [expr {$d0 + 0.165}] 2.125
hu::finish
