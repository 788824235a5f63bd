# hulvet check / ref / compare of lab pulse_latch (its cell's record says kind
# pgen): the student's pulse generator with the reference latch on its GATE,
# graded as a flop on the flops' bench (lib/check/seqsim.tcl) plus the pulse
# margin (labs/pulse_latch/margin.tcl). lib/hulvet/grade.tcl and compare.tcl
# dispatch here.
source [file join $::hv::root labs pulse_latch margin.tcl]

proc ::hv::lab_is_pulse {lab} {
    expr {![dict exists $lab block] && [cell_kind [dict get $lab cell]] eq "pgen"}
}

# The pair as one subcircuit pulse_pair (CLK D Q and the rails) in dir, from the
# pgen's and the latch's extracted netlists; returns its netlist file.
proc ::hv::pulse_pair_net {dir pgen_net latch_net} {
    set r [dict create VPWR VPWR VGND VGND VPB VPB VNB VNB]
    set t "* the pulsed pair: the pgen's P drives the latch's GATE\n.include $pgen_net\n.include $latch_net\n"
    append t ".subckt pulse_pair CLK D Q VPWR VGND VPB VNB\n"
    append t "[instance pg $pgen_net hu_pgen_1 [dict merge $r {CLK CLK P P}]]\n"
    append t "[instance la $latch_net hu_dlxtp_pulse_1 [dict merge $r {GATE P D D Q Q}]]\n.ends\n"
    spit $dir/pulse_pair_pex.spice $t
    return $dir/pulse_pair_pex.spice
}
# The pair's function is a rising-edge D flop's: the MS flop's Verilog model.
proc ::hv::pulse_pair_model {} { file join [cells_dir] hu_dfxtp_mstg_1 hu_dfxtp_mstg_1.v }

# The reference latch, extracted (its build is the lab's partner).
proc ::hv::pulse_partner_net {lab} {
    ref_pex [dict get $lab partner]
}

# Figures of a pgen (extracted in dir) with the reference latch: the flop
# benches per corner and the margin. {corner fig ... margin {verdict text fig}}
proc ::hv::pulse_measure {lab dir} {
    set b [dict get $lab bench]
    set pd [file join $dir pair]; file mkdir $pd
    set net [pulse_pair_net $pd $dir/hu_pgen_1_pex.spice [pulse_partner_net $lab]]
    set fig {}
    foreach corner [dict keys $::T::corners] {
        if {[catch {seq_measure $pd pulse_pair $corner $b [pulse_pair_model] {} {CLK D Q {}}} f]} {
            set f [dict create ok 0 bad [list $f]]
        }
        dict set fig $corner $f
    }
    set inv [lindex [seq_driver_nets] 1]
    if {[catch {pulse_margin $pd [list $dir/hu_pgen_1_pex.spice hu_pgen_1] [list [pulse_partner_net $lab] hu_dlxtp_pulse_1] $inv [dict get $b margin_ratio]} m]} {
        set m [list FAIL $m {}]
    }
    dict set fig margin $m
    return $fig
}

proc ::hv::pulse_ref_figures {lab} {
    measured_once $lab pulse_figures.txt [string map [list @LAB@ [list $lab]] {
        set fig [pulse_measure @LAB@ $rd]
        foreach corner [dict keys $::T::corners] {
            if {![dict get $fig $corner ok]} { fail "the reference pair fails its own function test at $corner: [dict get $fig $corner bad]" }
        }
        if {[lindex [dict get $fig margin] 0] ne "PASS"} { fail "the reference pair fails its own margin: [lindex [dict get $fig margin] 1]" }
        return $fig
    }]
}

proc ::hv::check_pulse {lab mag} {
    set cell [dict get $lab cell]
    set b [dict get $lab bench]
    set points 0; set all 1
    set dir [check_layout $lab $mag]
    set ref [pulse_ref_figures $lab]
    set fig [pulse_measure $lab $dir]
    foreach corner [dict keys $::T::corners] {
        set f [dict get $fig $corner]
        step "function $corner" 10 [dict get $f ok] [expr {[dict get $f ok] \
            ? "the pair with the reference latch stores 0 and 1 at every rising edge and holds, as a D flop's model says" \
            : [join [lrange [dict get $f bad] 0 3] {; }]}]
    }
    set tt tt_025C_1v80
    set f [dict get $fig $tt]
    if {[dict get $f ok] && [dict exists $f e50_fj]} {
        energy_cycle_step $lab $f [dict get $ref $tt]
    } else {
        step "energy per cycle (tt)" 10 0 "not measured: the pair does not work at tt"
    }
    lassign [dict get $fig margin] v text
    step "pulse margin (ss 100C)" 10 [expr {$v eq "PASS"}] $text
    list $points $all
}


# hulvet ref: both cells' views into build/cells/CELL/views, then the pair's figures.
proc ::hv::ref_pulse {lab} {
    foreach cell [dict get $lab cells] {
        set rd [ensure_ref $cell 1]
        check_ext $rd $cell
        set log [run tclsh [file join $::hv::root lib hulvet views.tcl] $cell --into $rd/views]
        if {$::hv::rc} { fail "characterizing $cell failed: $log" }
        say "$cell: views/ (LEF, Liberty per corner, Verilog with specify), [join [lsort [glob -tails -directory $rd $cell.mag $cell.gds $cell.lef $cell.spice ${cell}_pex.spice]] {, }] in build/cells/$cell/"
    }
    set fig [pulse_ref_figures $lab]
    set f [dict get $fig tt_025C_1v80]
    say [format "pair at tt: CLK->Q %.1f ps, energy per cycle %.2f fJ (0%%), %.2f fJ (50%%), every supply; %s" \
        [dict get $f clkq_ps] [dict get $f e0_fj] [dict get $f e50_fj] [lindex [dict get $fig margin] 1]]
}

# hulvet compare: the student's pair, the reference pair and the kit's dfxtp_1
# (the flop the pair replaces) on the same bench; then the latches alone.
proc ::hv::compare_pulse {lab file} {
    set b [dict get $lab bench]
    set rows {}
    set todo {}
    if {$file ne "" && [file exists $file]} {
        set dir [build_dir compare [dict get $lab name].[pid]]
        file delete -force $dir; file mkdir $dir
        file copy $file $dir/hu_pgen_1.mag
        views $dir hu_pgen_1
        check_ext $dir hu_pgen_1
        lappend todo "student pair" $dir
    }
    if {[has_source hu_pgen_1]} {
        set rd [ensure_ref hu_pgen_1]
        if {![file exists $rd/hu_pgen_1_pex.spice]} { check_ext $rd hu_pgen_1 }
        lappend todo "reference pair" $rd
        set la [cell_area [ensure_ref hu_dlxtp_pulse_1]/hu_dlxtp_pulse_1.mag]
    } else {
        # a hand-out: the reference pair's committed figures
        lappend todo "reference pair" {}
        set la [committed_area $lab hu_dlxtp_pulse_1]
    }
    set t [format "%-28s %9s %9s %10s %10s %s\n" who "area um2" "CLK->Q ps" "E0% fJ" "E50% fJ" "pulse margin"]
    foreach {who dir} $todo {
        set f [expr {$dir eq "" ? [pulse_ref_figures $lab] : [pulse_measure $lab $dir]}]
        set tt [dict get $f tt_025C_1v80]
        set pa [expr {$dir eq "" ? [committed_area $lab hu_pgen_1] : [cell_area $dir/hu_pgen_1.mag]}]
        append t [format "%-28s %9.2f %9s %10s %10s %s\n" $who [expr {$pa + $la}] \
            {*}[lmap k {clkq_ps e0_fj e50_fj} {expr {[dict exists $tt $k] ? [format %.2f [dict get $tt $k]] : "-"}}] [lindex [dict get $f margin] 1]]
    }
    set kit sky130_fd_sc_hd__dfxtp_1
    set kd [kit_dir $kit]
    if {[catch {seq_measure $kd $kit tt_025C_1v80 $b [pulse_pair_model] {} {CLK D Q {}}} f]} { set f {} }
    append t [format "%-28s %9.2f %9s %10s %10s\n" $kit [cell_area $kd/$kit.mag] \
        {*}[lmap k {clkq_ps e0_fj e50_fj} {expr {[dict exists $f $k] ? [format %.2f [dict get $f $k]] : "-"}}]]
    append t "tt_025C_1v80, [dict get $b period_ns] ns clock through hu_buf_2, D through hu_inv_1, [dict get $b load_ff] fF on Q; energy per clock cycle, every supply; all extracted with R and C by the same Magic flow"
    say $t
}
