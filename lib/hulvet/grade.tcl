# hulvet start / check / compare / ref, over the one-job checks in lib/check/.
foreach f {drc kdrc ext lvs truth bench sim energy pins lefpins} {
    source [file join $::hv::root lib check $f.tcl]
}
source [file join $::hv::root lib hulvet grade_block.tcl]
source [file join $::hv::root lib hulvet grade_seq.tcl]
# the pulse lab's grading lives with its lab (a hand-out may not hand it out)
if {[file exists [file join $::hv::root labs pulse_latch grade.tcl]]} {
    source [file join $::hv::root labs pulse_latch grade.tcl]
} else {
    proc ::hv::lab_is_pulse {lab} { return 0 }
}

proc ::hv::say {args} { puts [join $args]; flush stdout }

proc ::hv::start {name force} {
    set lab [lab $name]
    set wd [work_dir $name]
    set cell [dict get $lab cell]
    if {[file exists $wd] && !$force} {
        fail "work/$name already exists: your work is kept. 'hulvet start $name --force' starts over (the old work/$name is kept as a dated copy)"
    }
    if {[file exists $wd]} {
        set keep $wd.[clock format [clock seconds] -format %Y%m%d-%H%M%S]
        file rename $wd $keep
        say "your old work is kept in [file tail [file dirname $keep]]/[file tail $keep]"
    }
    file mkdir $wd
    # a start that fails leaves no half-made work/LAB behind (start again would refuse it)
    if {[catch {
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
    } err opts]} {
        file delete -force $wd
        return -options $opts $err
    }
    say "work/$name/: $cell.mag (skeleton), pins.txt (pin plan), bench.tcl (load, slew, budgets)"
    if {![dict exists $lab block]} {
        say "Pin plan (each pin's li1 label must cover its point, um from the cell's lower left):"
        foreach {n d x y} [dict get $lab pins] { say [format "  %-5s %-6s (%s, %s)" $n $d $x $y] }
        say "Devices the LVS expects (cells/$cell/$cell.spice):"
        foreach line [device_lines [file join [cells_dir] $cell $cell.spice]] { say "  $line" }
    }
    set todo [expr {![dict exists $lab block] ? "Draw the devices in" : ([getdef $lab task wire] eq "place" \
        ? "Place the cells beside it ([join [lrange [block_subcells $cell] 0 0]]) in" : "Wire the placed cells of")}]
    say "$todo $cell.mag: hulvet magic $name (opens it with the kit's technology), then: hulvet check $name"
}

# The schematic's devices, one line each: name, type, W and L (and m), nets.
proc ::hv::device_lines {spice} {
    set out {}
    foreach line [split [regsub -all {\n\+} [slurp $spice] { }] \n] {
        if {![regexp -nocase {^X(\S+)\s+(.*)$} $line -> n rest]} continue
        set words [split [string trim $rest]]
        set model [lsearch -inline -glob $words sky130_fd_pr__*]
        if {$model eq ""} continue
        set nets [lrange $words 0 [expr {[lsearch $words $model] - 1}]]
        set params [lsearch -all -inline -regexp $words {^(w|l|m|nf)=}]
        lappend out [format "%-5s %-14s %-22s drain gate source body: %s" $n [string map {sky130_fd_pr__ {}} $model] [join $params] [join $nets]]
    }
    return $out
}

# Magic on the student's cell with the kit's technology (magicrc), in work/LAB.
proc ::hv::open_magic {name print} {
    set lab [lab $name]
    set wd [work_dir $name]
    set cell [dict get $lab cell]
    if {![file exists $wd/$cell.mag]} { fail "no work/$name/$cell.mag: 'hulvet start $name' makes one" }
    set cmd [list magic -rcfile [pdk]/libs.tech/magic/sky130A.magicrc $cell.mag]
    say "cd $wd && [join $cmd]"
    if {$print} return
    need magic
    set here [pwd]; cd $wd
    catch {exec {*}$cmd <@stdin >@stdout 2>@stderr}
    cd $here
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
# caller, with rd and cell set) once per key of their inputs: the extraction,
# the lab and its bench, the cell's Verilog, the script and the measuring code.
proc ::hv::measured_once {lab file script} {
    set cell [dict get $lab cell]
    # a hand-out has no reference to measure: the lab's committed figures instead
    if {![has_source $cell]} { return [committed_figures $lab $file] }
    set rd [ensure_ref $cell]
    set ext [check_ext $rd $cell]
    # the measuring code (the clocked benches and a lab's own scripts included)
    # and the drivers' netlists: a change to any of them measures again
    set code [lmap f {check/bench.tcl check/sim.tcl check/energy.tcl check/truth.tcl check/slice.tcl check/seqsim.tcl check/seqlib.tcl
        hulvet/grade.tcl hulvet/grade_block.tcl hulvet/grade_seq.tcl} { file join $::hv::root lib $f }]
    set drivers [lmap c {hu_inv_1 hu_buf_2} { expr {[file exists [build_dir cells $c ${c}_pex.spice]] ? [build_dir cells $c ${c}_pex.spice] : [continue]} }]
    set vfile [file join [cells_dir] $cell $cell.v]
    set key [hash [list $script [files_key [concat $rd/${cell}_pex.spice [lsort [glob [dict get $lab dir]/*.tcl]] \
        [expr {[file exists $vfile] ? $vfile : {}}] $code $drivers]]]]
    set cache $rd/$file
    if {[file exists $cache] && [file exists $cache.key] && [slurp $cache.key] eq $key} { return [slurp $cache] }
    set fig [apply [list {rd cell} $script ::hv] $rd $cell]
    spit $cache $fig
    spit $cache.key $key
    return $fig
}

proc ::hv::ref_figures {lab} {
    measured_once $lab figures_tt.txt [string map [list @LAB@ [list $lab]] {
        set fig [measure @LAB@ $rd $cell tt_025C_1v80]
        if {![dict get $fig ok]} { fail "the reference $cell fails its own function test: [dict get $fig bad]" }
        return $fig
    }]
}

# Where a measured figure meets its budget, for every lab that grades one (make
# test's gates job moves the reference just past and just inside each): {figure
# ratio ...}, each figure of an answer within ratio x the reference's. A cell lab:
# tpd and energy per transition (bench); a clocked cell or the pulse pair: energy
# per cycle at 0% and 50% data activity (bench); a block: its worst case (lab.tcl).
proc ::hv::lab_budgets {lab} {
    set b [dict get $lab bench]
    if {[dict exists $lab block]} { return [list tp_ps [dict get $lab budget_tpd] energy_fj [dict get $lab budget_energy]] }
    if {[lab_is_seq $lab] || [lab_is_pulse $lab]} { return [list e0_fj [dict get $b budget_energy] e50_fj [dict get $b budget_energy]] }
    # a cell with no input (tie) has no arc to budget
    if {![llength [dict get $lab arc]]} { return {} }
    list tpd_ps [dict get $b budget_tpd] energy_fj [dict get $b budget_energy]
}
# {ok {figure {measured budget} ...}}: ok when every budgeted figure is within it.
proc ::hv::within_budgets {lab fig ref} {
    set ok 1; set lim {}
    foreach {k ratio} [lab_budgets $lab] {
        set budget [expr {$ratio * [dict get $ref $k]}]
        if {!([dict get $fig $k] <= $budget)} { set ok 0 }
        dict set lim $k [list [dict get $fig $k] $budget]
    }
    list $ok $lim
}

# Progress: a line before a step starts (the step's own line then says how long it took).
proc ::hv::starting {name} {
    variable step_t0 [clock milliseconds]
    say [format "     %-28s ..." $name]
}

# One graded line: verdict, name, points won of the step's points, time, detail.
# Adds to the caller's points and all. A caller whose `exercised` is 0 (the
# student's geometry holds nothing the check could judge, e.g. no device drawn)
# wins no points: a check that judged nothing is worth nothing.
proc ::hv::step {name pts ok detail} {
    upvar points points all all
    timing_mark $name
    upvar exercised exercised
    variable step_t0
    set won [expr {$ok && (![info exists exercised] || $exercised) ? $pts : 0}]
    if {$ok && $won < $pts} { append detail " (nothing of yours to judge: no points)" }
    set t [expr {[info exists step_t0] ? [format "%5.1f s" [expr {([clock milliseconds] - $step_t0) / 1000.0}]] : ""}]
    say [format "%-4s %-28s %3d/%-3d %7s  %s" [expr {$ok ? "PASS" : "FAIL"}] $name $won $pts $t $detail]
    unset -nocomplain step_t0
    incr points $won
    if {!$ok} { set all 0 }
}

# The cell's outline: FIXED_BBOX at the origin, one row high, a whole number of
# sites (a placer puts cells only on the site grid), the record's sites wide.
proc ::hv::check_size {mag sites} {
    if {![regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} [slurp $mag] -> x1 y1 x2 y2]} {
        return [list "no FIXED_BBOX: keep the skeleton's boundary"]
    }
    set bad {}
    set w [expr {($x2 - $x1) * $::T::grid}]; set h [expr {($y2 - $y1) * $::T::grid}]
    if {$x1 != 0 || $y1 != 0} { lappend bad "the boundary starts at ([expr {$x1 * $::T::grid}], [expr {$y1 * $::T::grid}]), not at the origin" }
    if {abs($h - $::T::row_h) > 1e-6} { lappend bad [format "height %.3f um is not the row's %.2f um" $h $::T::row_h] }
    set n [expr {$w / $::T::site_w}]
    if {abs($n - round($n)) > 1e-6} {
        lappend bad [format "width %.3f um is %.2f sites: a cell is a whole number of %.2f um sites" $w $n $::T::site_w]
    } elseif {$sites ne "" && round($n) != $sites} {
        lappend bad [format "width %.3f um is %d sites, the pin plan's cell is %d" $w [expr {round($n)}] $sites]
    }
    return $bad
}

# A block's own wiring: paint of the top cell beyond the skeleton's port pads (a
# pad is a rect inside the span of the port labels it touches; abutting pads merge).
proc ::hv::block_wired {mag} {
    set text [slurp $mag]
    set pads [lmap {- a b c d} [regexp -all -inline -line {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) } $text] {list $a $b $c $d}]
    set on 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> l]} { set on [expr {$l ni {labels properties end checkpaint}}]; continue }
        if {[string match use* $line]} { set on 0 }
        if {!$on || ![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} continue
        set span {}
        foreach p $pads {
            lassign $p a b c d
            if {$a > $x2 || $c < $x1 || $b > $y2 || $d < $y1} continue
            set span [expr {$span eq "" ? $p : [list [expr {min($a, [lindex $span 0])}] [expr {min($b, [lindex $span 1])}] \
                [expr {max($c, [lindex $span 2])}] [expr {max($d, [lindex $span 3])}]]}]
        }
        if {$span eq ""} { return 1 }
        lassign $span a b c d
        if {$x1 < $a || $y1 < $b || $x2 > $c || $y2 > $d} { return 1 }
    }
    return 0
}

# Grade a .mag. Prints one line per check; returns {points all_passed}.
# Points: pins 5, outline 5, Magic DRC 15, kit deck 10, extraction 5, LVS 20,
# function 10 + 10 and energy/delay 20 (a cell without an arc: function 20 + 20);
# every check is worth points, so any FAIL keeps the grade below 100, the pass mark.
# What every cell lab grades first, the same for combinational and clocked
# cells: load, extraction, pins, outline, Magic DRC, the kit deck, LVS (60 points).
# Sets the caller's points, all and exercised; returns the check's folder.
proc ::hv::check_layout {lab mag} {
    upvar points points all all exercised exercised
    set cell [dict get $lab cell]
    foreach tool {magic klayout netgen ngspice iverilog vvp} { need $tool }
    if {![file exists $mag]} { fail "no $mag: 'hulvet start [dict get $lab name]' makes one" }
    # one folder per run, so that several checks may run at once
    set dir [build_dir check [dict get $lab name].[pid]]
    file delete -force $dir
    file mkdir $dir
    file copy $mag $dir/$cell.mag
    starting "load, GDS, LEF"
    views $dir $cell
    # extracted first: a cell with no device drawn wins no points for its geometry
    starting "extraction (R and C)"
    set e [check_ext $dir $cell]
    set exercised [expr {[dict get $e devices] > 0}]
    step "extraction (R and C)" 5 $exercised \
        "[dict get $e devices] devices, [dict get $e resistors] R, [dict get $e capacitors] C"

    set bad [check_pins $dir/$cell.mag [lab_pin_plan $lab]]
    step "pins on the plan" 5 [expr {![llength $bad]}] [join $bad {; }]
    set bad [check_size $dir/$cell.mag [getdef $lab sites ""]]
    set bad [concat $bad [lmap p [check_lefsize $dir/$cell.lef] {string cat "LEF: " $p}]]
    step "outline (whole sites)" 5 [expr {![llength $bad]}] \
        [expr {[llength $bad] ? [join $bad {; }] : [format "%.2f x %.2f um, [getdef $lab sites ?] sites" [cell_width $dir/$cell.mag] $::T::row_h]}]

    set n [dict get $lab neighbours]
    starting "Magic DRC (full)"
    set d [check_drc $dir $cell $n]
    step "Magic DRC (full)" 15 [expr {[lindex $d 1] == 0 && [lindex $d 4] == 0}] \
        [format "tap|cell|tap %d errors, abutment array %d errors %s" [lindex $d 1] [lindex $d 4] [lrange [concat [lindex $d 2] [lindex $d 5]] 0 1]]
    starting "KLayout DRC (kit deck)"
    set k [check_kdrc $dir $cell $n]
    step "KLayout DRC (kit deck)" 10 [expr {[lindex $k 1] == 0 && [lindex $k 4] == 0}] \
        [format "tap|cell|tap %d, abutment array %d %s" [lindex $k 1] [lindex $k 4] [lsort -unique [concat [lindex $k 2] [lindex $k 5]]]]
    starting "LVS (netgen)"
    lassign [check_lvs $dir $cell [file join [cells_dir] $cell $cell.spice]] ok why rpt
    step "LVS (netgen)" 20 $ok [expr {$ok ? "matches the schematic, sizes included" : "[join $why {, }] (see $rpt)"}]
    return $dir
}

proc ::hv::check_mag {lab mag} {
    set cell [dict get $lab cell]
    set b [dict get $lab bench]
    set points 0; set all 1
    set dir [check_layout $lab $mag]
    starting "reference figures"
    set ref [ref_figures $lab]
    timing_mark "(the reference's figures)"
    unset -nocomplain ::hv::step_t0
    set fig {}
    set has_arc [llength [dict get $lab arc]]
    foreach corner [dict keys $::T::corners] pts [expr {$has_arc ? {10 10} : {20 20}}] {
        starting "function $corner"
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
        lassign [within_budgets $lab $fig $ref] ok lim
        step "energy and delay (tt)" 20 $ok [format "%.2f fJ (budget %.2f), tpd %.1f ps (budget %.1f), load %s fF, slew %s ns" \
            {*}[dict get $lim energy_fj] {*}[dict get $lim tpd_ps] [dict get $b load_ff] [dict get $b slew_ns]]
    } else {
        step "energy and delay (tt)" 20 0 "not measured: the cell does not simulate"
    }
    list $points $all
}

# The grade: every check passes (100/100) or FAIL with fewer points. Only a
# grade of the lab's own work file (work/LAB/CELL.mag) is kept for `hulvet list`:
# --file grades any file (the reference, a test case) without touching your record.
proc ::hv::check {name file} {
    set lab [lab $name]
    variable heartbeat 1
    set own [file normalize [file join [work_dir $name] [dict get $lab cell].mag]]
    if {$file eq ""} { set file $own }
    if {[file isdirectory $file]} { fail "--file $file is a folder: give the .mag file" }
    # before any progress line, so a file that is no layout is one line
    if {[file isfile $file]} { need_mag $file }
    set t0 [clock milliseconds]
    timing_start
    set kind [expr {[lab_is_seq $lab] ? "check_seq" : [lab_is_pulse $lab] ? "check_pulse" : [dict exists $lab block] ? "check_block" : "check_mag"}]
    lassign [$kind $lab [file normalize $file]] points all
    # a FAIL never reads as a pass mark, whatever the points
    if {!$all && $points >= 100} { set points 99 }
    set verdict [expr {$all ? "PASS" : "FAIL"}]
    say [timing_table]
    say [format "grade: %d/100 %s (pass: every check; %.0f s)" $points $verdict [expr {([clock milliseconds] - $t0) / 1000.0}]]
    if {[file normalize $file] eq $own} { spit [file join [work_dir $name] grade.txt] "$points/100 $verdict" }
    return $all
}
