# hulvet compare and hulvet ref.

proc ::hv::ref {name} {
    set lab [lab $name]
    foreach cell [dict get $lab cells] {
        set rd [ensure_ref $cell 1]
        check_ext $rd $cell
        set log [run tclsh [file join $::hv::root lib hulvet views.tcl] $cell --into $rd/views]
        if {$::hv::rc} { fail "characterizing $cell failed: $log" }
        say "$cell: views/ (LEF, Liberty per corner, Verilog with specify), [join [lmap f [lsort [glob -tails -directory $rd $cell.mag $cell.gds $cell.lef $cell.spice ${cell}_pex.spice]] {set f}] {, }] in build/cells/$cell/"
    }
    set fig [ref_figures $lab]
    say [format "%s at tt: tpd %.1f ps, energy %.2f fJ, input cap %.2f fF" [dict get $lab cell] \
        [dict get $fig tpd_ps] [dict get $fig energy_fj] [dict get $fig cin_ff]]
}

# The kit's twin, extracted by our own flow into build/kit/ (read, never copied into the repo).
proc ::hv::kit_dir {kit} {
    set src [pdk]/libs.ref/sky130_fd_sc_hd/mag/$kit.mag
    if {![file exists $src]} { fail "the kit has no $kit.mag under $src" }
    set dir [build_dir kit $kit]
    if {![file exists $dir/${kit}_pex.spice]} {
        file mkdir $dir
        file copy -force $src $dir/$kit.mag
        check_ext $dir $kit
    }
    return $dir
}

proc ::hv::compare {name file} {
    set lab [lab $name]
    set cell [dict get $lab cell]
    set rows {}
    if {$file eq ""} { set file [file join [work_dir $name] $cell.mag] }
    if {[file exists $file]} {
        set dir [build_dir compare $name]
        file delete -force $dir; file mkdir $dir
        file copy $file $dir/$cell.mag
        views $dir $cell
        check_ext $dir $cell
        lappend rows student $dir $cell {}
    } else {
        say "(no student cell at $file: comparing the reference with the kit only)"
    }
    set rd [ensure_ref $cell]
    if {![file exists $rd/${cell}_pex.spice]} { check_ext $rd $cell }
    lappend rows reference $rd $cell {}
    set kit [dict get $lab kit]
    lappend rows $kit [kit_dir $kit] $kit [dict get $lab kit_pins]
    say [format "%-28s %9s %9s %9s %10s %10s" who "area um2" "Cin fF" "tpd ps" "energy fJ" "leak pW"]
    foreach {who dir c pinmap} $rows {
        set area [cell_area $dir/$c.mag]
        set f [measure $lab $dir $c tt_025C_1v80 "" $pinmap]
        say [format "%-28s %9.2f %9.2f %9.1f %10.2f %10.2f" $who $area [dict get $f cin_ff] [dict get $f tpd_ps] [dict get $f energy_fj] [dict get $f leak_pw]]
    }
    set b [dict get $lab bench]
    say "tt_025C_1v80, arc [join [dict get $lab arc] ->], load [dict get $b load_ff] fF, input slew [dict get $b slew_ns] ns; all three extracted with R and C by the same Magic flow"
}
