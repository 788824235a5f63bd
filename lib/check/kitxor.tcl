# Check: no hu cell equals a kit cell, wherever it sits. KLayout XOR of the device
# core (diffusion, poly, li1 and met1 inside the diffusion+poly box, moved to the
# origin) in all four orientations against every sky130_fd_sc_hd cell whose
# diffusion and poly areas are the same (read from the kit, never copied): a kit
# cell shifted, mirrored or padded by sites is still caught (lib/klayout/kitxor.py).
# Alone: tclsh lib/check/kitxor.tcl CELL ...   (built into build/cells/ first)
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }

# gds: our cells' GDS files. Rows {cell width closest n_compared differing_um2};
# a zero difference fails.
proc ::hv::check_kitxor {gds} {
    need klayout
    set out [build_dir kitxor.[pid].txt]
    run klayout -b -r [file join $::hv::root lib klayout kitxor.py] -rd cells=[join $gds] \
        -rd kit=[pdk]/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds -rd out=$out
    if {![file exists $out]} { fail "the kit XOR wrote no report" }
    set rows [lmap l [split [string trim [slurp $out]] \n] {set l}]
    file delete $out
    set bad {}
    foreach r $rows {
        lassign $r c w kit n area
        if {$n > 0 && $area <= 0} { lappend bad "$c equals $kit in diffusion, poly, li1 and met1 (placement aside)" }
    }
    if {[llength $rows] != [llength $gds]} { lappend bad "the XOR reported [llength $rows] of [llength $gds] cells" }
    list $bad $rows
}

if {[info script] eq $::argv0} {
    lassign [::hv::check_kitxor [lmap c $argv { string cat [::hv::ensure_ref $c] / $c.gds }]] bad rows
    foreach r $rows { puts $r }
    puts [expr {[llength $bad] ? "FAIL [join $bad {; }]" : "PASS"}]
    exit [expr {[llength $bad] > 0}]
}
