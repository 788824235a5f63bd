# hulvet compare and hulvet ref.

proc ::hv::ref {name} {
    set lab [lab $name]
    # a hand-out may give a lab's cell built (another lab's neighbour), never its source
    foreach c [dict get $lab cells] {
        if {![has_source $c]} { fail "the reference of $c is not in this tree (a hand-out has no reference layout; its labs grade against labs/$name/reference.tcl)" }
    }
    if {[dict exists $lab block]} { return [ref_block $lab] }
    if {[lab_is_seq $lab]} { return [ref_seq $lab] }
    if {[lab_is_pulse $lab]} { return [ref_pulse $lab] }
    foreach cell [dict get $lab cells] {
        set rd [ensure_ref $cell 1]
        check_ext $rd $cell
        set log [run tclsh [file join $::hv::root lib hulvet views.tcl] $cell --into $rd/views]
        if {$::hv::rc} { fail "characterizing $cell failed: $log" }
        say "$cell: views/ (LEF, Liberty per corner, Verilog with specify), [join [lmap f [lsort [glob -tails -directory $rd $cell.mag $cell.gds $cell.lef $cell.spice ${cell}_pex.spice]] {set f}] {, }] in build/cells/$cell/"
    }
    set fig [ref_figures $lab]
    if {[dict exists $fig tpd_ps]} {
        say [format "%s at tt: tpd %.1f ps, energy %.2f fJ, input cap %.2f fF" [dict get $lab cell] \
            [dict get $fig tpd_ps] [dict get $fig energy_fj] [dict get $fig cin_ff]]
    } else {
        say "[dict get $lab cell] at tt: outputs hold their values under the bench's load"
    }
}

# The kit's twin, extracted by our own flow into build/kit/ (read, never copied into the repo).
proc ::hv::kit_dir {kit} {
    set src [pdk]/libs.ref/sky130_fd_sc_hd/mag/$kit.mag
    if {![file exists $src]} { fail "the kit has no $kit.mag under $src" }
    set dir [build_dir kit $kit]
    # extraction is keyed on its inputs: redone only when the kit or our flow changes
    file mkdir $dir
    if {![file exists $dir/$kit.mag] || [slurp $dir/$kit.mag] ne [slurp $src]} { file copy -force $src $dir/$kit.mag }
    check_ext $dir $kit
    return $dir
}

# Rows {who area_um2 cin_ff tpd_ps energy_fj leak_pw} for the student's cell (if
# any), the reference and the kit twin, all extracted and simulated alike (tt).
proc ::hv::compare_rows {lab file} {
    set cell [dict get $lab cell]
    set todo {}
    if {$file ne "" && [file exists $file]} {
        set dir [build_dir compare [dict get $lab name].[pid]]
        file delete -force $dir; file mkdir $dir
        file copy $file $dir/$cell.mag
        views $dir $cell
        check_ext $dir $cell
        lappend todo student $dir $cell {}
    }
    if {[has_source $cell]} {
        set rd [ensure_ref $cell]
        check_ext $rd $cell
        lappend todo reference $rd $cell {}
    } else {
        # a hand-out: the reference's committed figures (measured alike, in the library's tree)
        lappend todo reference {} $cell {}
    }
    set kit [dict get $lab kit]
    lappend todo $kit [kit_dir $kit] $kit [dict get $lab kit_pins]
    set rows {}
    foreach {who dir c pinmap} $todo {
        if {$dir eq ""} {
            set f [ref_figures $lab]
            lappend rows [list $who [committed_area $lab $c] {*}[lmap k {cin_ff tpd_ps energy_fj leak_pw} {getdef $f $k -}]]
            continue
        }
        set f [measure $lab $dir $c tt_025C_1v80 "" $pinmap]
        lappend rows [list $who [cell_area $dir/$c.mag] {*}[lmap k {cin_ff tpd_ps energy_fj leak_pw} {getdef $f $k -}]]
    }
    return $rows
}

# A lab cell's area as committed with the lab's reference figures.
proc ::hv::committed_area {lab cell} { dict get [committed_reference $lab] areas $cell }

# numbers to 2 decimals (delay to 1), "-" where a cell has no such figure
proc ::hv::fmt_row {r} {
    lassign $r who a c t e l
    list $who {*}[lmap v [list $a $c $t $e $l] f {%.2f %.2f %.1f %.2f %.2f} {expr {$v eq "-" ? "-" : [format $f $v]}}]
}

proc ::hv::compare_table {lab rows} {
    set t [format "%-28s %9s %9s %9s %10s %10s\n" who "area um2" "Cin fF" "tpd ps" "energy fJ" "leak pW"]
    foreach r $rows { append t [format "%-28s %9s %9s %9s %10s %10s\n" {*}[fmt_row $r]] }
    set b [dict get $lab bench]
    append t "tt_025C_1v80, arc [expr {[llength [dict get $lab arc]] ? [join [dict get $lab arc] ->] : "none"}], load [dict get $b load_ff] fF, input slew [dict get $b slew_ns] ns; all extracted with R and C by the same Magic flow.\n"
    append t "Every input driven by an inverter (hu_inv_1): tpd from the driver's input, energy per transition from every supply (the drivers' included), Cin the pin's gate charge alone"
}

proc ::hv::compare {name file} {
    set lab [lab $name]
    if {$file eq ""} { set file [file join [work_dir $name] [dict get $lab cell].mag] }
    if {![file exists $file]} { say "(no student cell at $file: comparing the reference with the kit only)" }
    if {[dict exists $lab block]} { return [compare_block $lab $file] }
    if {[lab_is_seq $lab]} { return [compare_seq $lab $file] }
    if {[lab_is_pulse $lab]} { return [compare_pulse $lab $file] }
    say [compare_table $lab [compare_rows $lab $file]]
}

# A block's reference: its cells and the block built, extracted, and its worst
# case measured (no Liberty: it is a block, not a row cell).
proc ::hv::ref_block {lab} {
    set cell [dict get $lab cell]
    set rd [ensure_ref $cell 1]
    check_ext $rd $cell
    lassign [check_lvs $rd $cell [file join [cells_dir] $cell $cell.spice]] ok why rpt
    if {!$ok} { fail "the reference $cell does not match its schematic: [join $why {, }] (see $rpt)" }
    set w [block_ref_figures $lab]
    say "$cell: [join [lmap f [lsort [glob -tails -directory $rd $cell.mag $cell.gds $cell.lef $cell.spice ${cell}_pex.spice]] {set f}] {, }] in build/cells/$cell/, LVS clean"
    say [format "%s worst case at tt (A=F B=1 CIN=0 and back): tp %.1f ps (%s), Pav %.1f uW, PDP %.3g J, EDP %.3g Js" \
        $cell [dict get $w tp_ps] [dict get $w tp_output] [dict get $w pav_uw] [dict get $w pdp_j] [dict get $w edp_js]]
}

# A block lab: the student's block, the reference and the same adder of kit
# cells (labs/LAB/KIT.spice, schematic) on the block's worst-case bench at tt.
proc ::hv::compare_block {lab file} {
    set cell [dict get $lab cell]
    set todo {}
    if {[file exists $file]} {
        set dir [block_workdir $lab $file compare]
        if {[catch {check_ext $dir $cell} e]} { say "your $cell does not extract with R and C: $e" } else {
            lappend todo student $dir/${cell}_pex.spice $cell [cell_area $dir/$cell.mag]
        }
    }
    if {[has_source $cell]} {
        set rd [ensure_ref $cell]
        check_ext $rd $cell
        lappend todo reference $rd/${cell}_pex.spice $cell [cell_area $rd/$cell.mag]
    } else {
        lappend todo reference {} $cell [committed_area $lab $cell]
    }
    set kit [dict get $lab kit]
    set kitnet [file join [dict get $lab dir] $kit.spice]
    lappend todo $kit $kitnet $kit [lindex [slice_cell_area $kitnet] 0]
    set vfile [file join [cells_dir] $cell $cell.v]
    set t [format "%-30s %9s %9s %9s %9s %10s %11s\n" who "area um2" "tPLH ps" "tPHL ps" "tp ps" "Pav uW" "PDP J"]
    foreach {who net c area} $todo {
        # a hand-out's reference: its committed worst case
        if {$net eq ""} { set w [block_ref_figures $lab] } elseif {[catch {slice_worst $net $c $vfile tt_025C_1v80} w]} { append t [format "%-30s %9.1f  does not simulate: %s\n" $who $area $w]; continue }
        append t [format "%-30s %9.1f %9.1f %9.1f %9.1f %9.1f %11.3g\n" $who $area [dict get $w COUT_tplh_ps] [dict get $w COUT_tphl_ps] \
            [dict get $w tp_ps] [dict get $w pav_uw] [dict get $w pdp_j]]
    }
    append t "tt_025C_1v80, worst case A=F B=1 CIN=0 and back (labs/[dict get $lab name]/bench.tcl); tPLH/tPHL of COUT, tp the larger of COUT's and the slowest sum's; $kit is sky130_fd_sc_hd cells as a schematic (no parasitics)"
    say $t
}
