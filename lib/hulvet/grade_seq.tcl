# hulvet check / compare / ref of a clocked cell's lab (the cell's record says
# kind seq): the checks of a cell lab (pins, DRC, LVS) and the benches of
# lib/check/seqsim.tcl (function at tt and ss against the Verilog model, energy
# per clock cycle at tt, the hold margin at ss), one ngspice session per corner.
source [file join $::hv::root lib check seqsim.tcl]

proc ::hv::lab_is_seq {lab} {
    expr {![dict exists $lab block] && [cell_kind [dict get $lab cell]] eq "seq"}
}

# The reference's figures at both corners, measured once per build and bench.
proc ::hv::seq_ref_figures {lab} {
    measured_once $lab seq_figures.txt [string map [list @B@ [list [dict get $lab bench]]] {
        set fig {}
        foreach corner [dict keys $::T::corners] {
            set f [seq_measure $rd $cell $corner @B@]
            if {![dict get $f ok]} { fail "the reference $cell fails its own function test at $corner: [dict get $f bad]" }
            dict set fig $corner $f
        }
        return $fig
    }]
}

proc ::hv::check_seq {lab mag} {
    set cell [dict get $lab cell]
    set b [dict get $lab bench]
    set points 0; set all 1
    set dir [check_layout $lab $mag]
    set ref [seq_ref_figures $lab]
    set fig {}
    foreach corner [dict keys $::T::corners] {
        if {[catch {seq_measure $dir $cell $corner $b} f]} {
            step "function $corner" 10 0 $f
            continue
        }
        dict set fig $corner $f
        step "function $corner" 10 [dict get $f ok] [expr {[dict get $f ok] \
            ? "stores 0 and 1, holds through idle cycles and D glitches[expr {[lindex [seq_pins $cell] 3] eq "" ? "" : ", clears with CLK high and with CLK low"}], as the Verilog model says" \
            : [join [lrange [dict get $f bad] 0 3] {; }]}]
    }
    # energy per clock cycle (tt), each activity within its budget
    set tt tt_025C_1v80
    if {[dict exists $fig $tt e50_fj] && [dict get $fig $tt ok]} {
        energy_cycle_step $lab [dict get $fig $tt] [dict get $ref $tt]
    } else {
        step "energy per cycle (tt)" 10 0 "not measured: the cell does not work at tt"
    }
    # the hold margin (ss): the bound is a period the value must survive
    set ss ss_100C_1v60
    if {[dict exists $fig $ss held_ns]} {
        set held [dict get $fig $ss held_ns]
        lassign [hold_verdict $lab [dict get $fig $ss]] ok bound
        step "hold margin (ss 100C)" 10 $ok [format "holds 0 and 1 for a clock period of %s (lowest frequency %s); bound: %.0f ns (%s MHz)" \
            [expr {$held eq "" ? "none tried (lost at 10 ns)" : "$held ns"}] \
            [expr {$held eq "" ? "-" : [format "%.3g MHz" [dict get $fig $ss fmin_mhz]]}] $bound [dict get $b hold_fmin_mhz]]
    } else {
        step "hold margin (ss 100C)" 10 0 "not measured: the cell does not simulate at ss"
    }
    list $points $all
}



# The step of energy per clock cycle at tt (a clocked cell, the pulse pair): 0% and
# 50% data activity, each within the lab's budget of the reference's (fig, ref: tt).
proc ::hv::energy_cycle_step {lab f ref} {
    lassign [within_budgets $lab $f $ref] ok lim
    # the caller's step (it counts the caller's points)
    uplevel 1 [list step "energy per cycle (tt)" 10 $ok [format "0%%: %.2f fJ (budget %.2f), 50%%: %.2f fJ (budget %.2f); CLK->Q %s ps; 500 MHz, every supply" \
        {*}[dict get $lim e0_fj] {*}[dict get $lim e50_fj] [expr {[dict exists $f clkq_ps] ? [format %.1f [dict get $f clkq_ps]] : "-"}]]]
}

# The hold margin at ss: the longest period of the sweep that held both values
# against the period the lab's bench bounds it by (hold_fmin_mhz). {ok bound_ns}
proc ::hv::hold_verdict {lab fig_ss} {
    set bound [expr {1e3 / [dict get $lab bench hold_fmin_mhz]}]
    set held [dict get $fig_ss held_ns]
    list [expr {$held ne "" && $held >= $bound}] $bound
}

# hulvet ref of a clocked cell's lab: views into build/cells/CELL/views, figures.
proc ::hv::ref_seq {lab} {
    foreach cell [dict get $lab cells] {
        set rd [ensure_ref $cell 1]
        check_ext $rd $cell
        set log [run tclsh [file join $::hv::root lib hulvet views.tcl] $cell --into $rd/views]
        if {$::hv::rc} { fail "characterizing $cell failed: $log" }
        say "$cell: views/ (LEF, Liberty per corner, Verilog with specify), [join [lsort [glob -tails -directory $rd $cell.mag $cell.gds $cell.lef $cell.spice ${cell}_pex.spice]] {, }] in build/cells/$cell/"
    }
    set fig [seq_ref_figures $lab]
    set f [dict get $fig tt_025C_1v80]
    say [format "%s at tt: CLK->Q %.1f ps, energy per cycle %.2f fJ (0%%), %.2f fJ (50%%), every supply; at ss holds for %s ns" \
        [dict get $lab cell] [dict get $f clkq_ps] [dict get $f e0_fj] [dict get $f e50_fj] [dict get $fig ss_100C_1v60 held_ns]]
}

# Rows {who area clkq_ps e0_fj e50_fj e0_cell_fj e50_cell_fj} at tt on the lab's bench.
proc ::hv::compare_seq_rows {lab file} {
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
        if {![file exists $rd/${cell}_pex.spice]} { check_ext $rd $cell }
        lappend todo reference $rd $cell {}
    } else {
        # a hand-out: the reference's committed figures at tt (the same bench)
        lappend todo reference {} $cell {}
    }
    set kit [dict get $lab kit]
    set pm {}
    foreach {ours theirs} [dict get $lab kit_pins] { dict set pm $ours $theirs }
    lappend todo $kit [kit_dir $kit] $kit $pm
    set vfile [file join [cells_dir] $cell $cell.v]
    set rows {}
    foreach {who dir c pinmap} $todo {
        if {$dir eq ""} {
            set f [dict get [seq_ref_figures $lab] tt_025C_1v80]
            lappend rows [list $who [committed_area $lab $c] {*}[lmap k {clkq_ps e0_fj e50_fj e0_cell_fj e50_cell_fj} {getdef $f $k -}]]
            continue
        }
        if {[catch {seq_measure $dir $c tt_025C_1v80 [dict get $lab bench] $vfile $pinmap [seq_pins $cell]} f]} {
            lappend rows [list $who [cell_area $dir/$c.mag] - - - - -]; continue
        }
        lappend rows [list $who [cell_area $dir/$c.mag] {*}[lmap k {clkq_ps e0_fj e50_fj e0_cell_fj e50_cell_fj} {getdef $f $k -}]]
    }
    return $rows
}

proc ::hv::compare_seq {lab file} {
    set t [format "%-28s %9s %9s %10s %10s %10s %10s\n" who "area um2" "CLK->Q ps" "E0% fJ" "E50% fJ" "E0% cell" "E50% cell"]
    foreach r [compare_seq_rows $lab $file] {
        lassign $r who a q e0 e50 c0 c50
        append t [format "%-28s %9s %9s %10s %10s %10s %10s\n" $who {*}[lmap v [list $a $q $e0 $e50 $c0 $c50] f {%.2f %.1f %.2f %.2f %.2f %.2f} {
            expr {$v eq "-" ? "-" : [format $f $v]}}]]
    }
    set b [dict get $lab bench]
    append t "tt_025C_1v80, [dict get $b period_ns] ns clock through hu_buf_2, D through hu_inv_1, [dict get $b load_ff] fF on Q; energy per clock cycle, every supply (E cell: the cell's own supply alone); all extracted with R and C by the same Magic flow"
    say $t
}
