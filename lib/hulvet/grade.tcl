# hulvet start / check / compare / ref, over the one-job checks in lib/check/.
foreach f {drc kdrc ext lvs truth bench sim energy pins} {
    source [file join $::hv::root lib check $f.tcl]
}
source [file join $::hv::root lib hulvet grade_block.tcl]
source [file join $::hv::root lib hulvet grade_seq.tcl]
source [file join $::hv::root labs pulse_latch grade.tcl]

proc ::hv::say {args} { puts [join $args]; flush stdout }

proc ::hv::start {name force} {
    set lab [lab $name]
    set wd [work_dir $name]
    set cell [dict get $lab cell]
    if {[file exists $wd] && !$force} {
        fail "work/$name already exists: your work is kept. 'hulvet start $name --force' starts over (and overwrites it)"
    }
    file mkdir $wd
    if {[dict exists $lab block]} {
        start_block $lab $wd
    } else {
        write_pin_plan $lab $wd/pins.txt
        set log [magic [file join $::hv::root lib magic skeleton.tcl] $wd \
            [list ROOT $::hv::root CELL $cell SITES [dict get $lab sites] PLAN $wd/pins.txt]]
    }
    if {![file exists $wd/$cell.mag]} { fail "magic could not write the skeleton of $cell" }
    set copy [expr {[dict exists $lab block] ? {pins.txt bench.tcl} : {bench.tcl}}]
    foreach f $copy { file copy -force [dict get $lab dir]/$f $wd/$f }
    say "work/$name/: $cell.mag (skeleton), pins.txt (pin plan), bench.tcl (load, slew, budgets)"
    say "[expr {[dict exists $lab block] ? "Wire the placed cells of" : "Draw the devices in"}] $cell.mag with magic, then run: hulvet check $name"
}

# Extract and simulate one cell (dir/cell.mag) at one corner: function, delay,
# energy and leakage in one ngspice session.
proc ::hv::measure {lab dir cell corner {vfile ""} {pinmap ""}} {
    set b [dict get $lab bench]
    if {$vfile eq ""} { set vfile [file join [cells_dir] [dict get $lab cell] [dict get $lab cell].v] }
    set truth [truth_table $vfile [dict get $lab cell] $dir]
    if {$pinmap ne ""} { set truth [rename_truth $truth $pinmap] }
    set vdd [dict get $::T::corners $corner vdd]
    set net $dir/${cell}_pex.spice
    set frags [list [sim_fragment $net $cell $truth $vdd $b]]
    # a cell with no input (tie) has no arc: its function check is its DC test
    if {[llength [dict get $lab arc]]} {
        lassign [dict get $lab arc] in out
        if {$pinmap ne ""} { set in [dict get $pinmap $in]; set out [dict get $pinmap $out] }
        lappend frags [energy_fragment $net $cell $truth $vdd $b $in $out]
    }
    set res [run_bench $dir $cell $corner [list $net] $frags]
    lassign [sim_verdict $res $truth $vdd [dict get $b swing]] ok bad leak
    # a cell that never switches still gets its function verdict
    if {[catch {energy_figures $res $vdd} fig]} { set fig {} }
    dict set fig ok $ok
    dict set fig bad $bad
    dict set fig leak_pw [expr {$leak * 1000}]
    dict set fig wall_s [dict get $res _wall_s]
    return $fig
}
# The same truth table with pins renamed (a kit twin's names for ours).
proc ::hv::rename_truth {truth pinmap} {
    lassign $truth ins outs rows
    set new {}
    foreach {k d} $rows {
        set nd {}
        dict for {o v} $d { dict set nd [dict get $pinmap $o] $v }
        lappend new $k $nd
    }
    list [lmap i $ins {dict get $pinmap $i}] [lmap o $outs {dict get $pinmap $o}] $new
}

# A reference's figures in FILE of its build, measured by SCRIPT (run in the
# caller, with rd and cell set) once per build of its source and lab/bench.
proc ::hv::measured_once {lab file script} {
    set cell [dict get $lab cell]
    set rd [ensure_ref $cell]
    set cache $rd/$file
    set newest [file mtime $rd/$cell.gds]
    foreach f {lab.tcl bench.tcl} { set newest [expr {max($newest, [file mtime [dict get $lab dir]/$f])}] }
    if {[file exists $cache] && [file mtime $cache] >= $newest} { return [slurp $cache] }
    if {![file exists $rd/${cell}_pex.spice] || [file mtime $rd/${cell}_pex.spice] < [file mtime $rd/$cell.gds]} {
        check_ext $rd $cell
    }
    set fig [apply [list {rd cell} $script ::hv] $rd $cell]
    spit $cache $fig
    return $fig
}

proc ::hv::ref_figures {lab} {
    measured_once $lab figures_tt.txt [string map [list @LAB@ [list $lab]] {
        set fig [measure @LAB@ $rd $cell tt_025C_1v80]
        if {![dict get $fig ok]} { fail "the reference $cell fails its own function test: [dict get $fig bad]" }
        return $fig
    }]
}

# One graded line; adds to the caller's points and all.
proc ::hv::step {name pts ok detail} {
    upvar points points all all
    say [format "%-4s %-28s %s" [expr {$ok ? "PASS" : "FAIL"}] $name $detail]
    if {$ok} { incr points $pts } else { set all 0 }
}

# Grade a .mag. Prints one line per check; returns {points all_passed}.
proc ::hv::check_mag {lab mag} {
    set cell [dict get $lab cell]
    set b [dict get $lab bench]
    foreach tool {magic klayout netgen ngspice iverilog vvp} { need $tool }
    if {![file exists $mag]} { fail "no $mag: 'hulvet start [dict get $lab name]' makes one" }
    # one folder per run, so that several checks may run at once
    set dir [build_dir check [dict get $lab name].[pid]]
    file delete -force $dir
    file mkdir $dir
    file copy $mag $dir/$cell.mag
    views $dir $cell
    set points 0; set all 1
    set report {}
    set bad [check_pins $dir/$cell.mag [lab_pin_plan $lab]]
    step "pins on li1 grid" 0 [expr {![llength $bad]}] [join $bad {; }]

    set n [dict get $lab neighbours]
    set d [check_drc $dir $cell $n]
    step "Magic DRC (full)" 20 [expr {[lindex $d 1] == 0 && [lindex $d 4] == 0}] \
        [format "tap|cell|tap %d errors, abutment array %d errors %s" [lindex $d 1] [lindex $d 4] [lrange [concat [lindex $d 2] [lindex $d 5]] 0 1]]
    set k [check_kdrc $dir $cell $n]
    step "KLayout DRC (kit deck)" 15 [expr {[lindex $k 1] == 0 && [lindex $k 4] == 0}] \
        [format "tap|cell|tap %d, abutment array %d %s" [lindex $k 1] [lindex $k 4] [lsort -unique [concat [lindex $k 2] [lindex $k 5]]]]
    set e [check_ext $dir $cell]
    step "extraction (R and C)" 0 [expr {[dict get $e devices] > 0}] \
        "[dict get $e devices] devices, [dict get $e resistors] R, [dict get $e capacitors] C"
    lassign [check_lvs $dir $cell [file join [cells_dir] $cell $cell.spice]] ok why rpt
    step "LVS (netgen)" 20 $ok [expr {$ok ? "matches the schematic, sizes included" : "[join $why {, }] (see $rpt)"}]
    set ref [ref_figures $lab]
    set fig {}
    set has_arc [llength [dict get $lab arc]]
    foreach corner [dict keys $::T::corners] pts [expr {$has_arc ? {15 10} : {25 20}}] {
        if {[catch {measure $lab $dir $cell $corner} f]} {
            step "function $corner" $pts 0 $f; continue
        }
        step "function $corner" $pts [dict get $f ok] \
            [expr {[dict get $f ok] ? "all vectors settle as the Verilog model says" : [join [lrange [dict get $f bad] 0 3] {; }]}]
        if {$corner eq "tt_025C_1v80"} { set fig $f }
    }
    if {!$has_arc} {
        # no input, no arc: the function lines above carry these points
    } elseif {$fig ne "" && [dict exists $fig tpd_ps]} {
        set eb [expr {[dict get $ref energy_fj] * [dict get $b budget_energy]}]
        set tb [expr {[dict get $ref tpd_ps] * [dict get $b budget_tpd]}]
        set ok [expr {[dict get $fig energy_fj] <= $eb && [dict get $fig tpd_ps] <= $tb}]
        step "energy and delay (tt)" 20 $ok [format "%.2f fJ (budget %.2f), tpd %.1f ps (budget %.1f), load %s fF, slew %s ns" \
            [dict get $fig energy_fj] $eb [dict get $fig tpd_ps] $tb [dict get $b load_ff] [dict get $b slew_ns]]
    } else {
        step "energy and delay (tt)" 20 0 "not measured: the cell does not simulate"
    }
    list $points $all
}

proc ::hv::check {name file} {
    set lab [lab $name]
    if {$file eq ""} { set file [file join [work_dir $name] [dict get $lab cell].mag] }
    if {[lab_is_seq $lab]} { return [check_seq_lab $lab $file] }
    if {[lab_is_pulse $lab]} { return [check_pulse_lab $lab $file] }
    lassign [expr {[dict exists $lab block] ? [check_block $lab [file normalize $file]] : [check_mag $lab [file normalize $file]]}] points all
    say "grade: $points/100 [expr {$all ? "PASS" : "FAIL"}]"
    if {[file isdirectory [work_dir $name]]} { spit [file join [work_dir $name] grade.txt] "$points/100" }
    return $all
}
