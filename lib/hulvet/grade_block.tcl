# Labs whose cell is a block of placed cells (lab.tcl: `block 1`; ccs4): start,
# check and ref. The student wires the reference's placement; the checks are the
# cell labs' where they apply, with the block's own bench (lib/check/slice.tcl).
source [file join $::hv::root lib check slice.tcl]

# A block pin plan: lines "NAME DIRECTION LAYER X Y" (a point the port's shape covers).
proc ::hv::block_pin_plan {file} {
    set plan {}
    foreach line [split [slurp $file] \n] {
        set line [string trim [regsub {#.*} $line {}]]
        if {$line eq ""} continue
        lassign $line name dir layer x y
        dict set plan $name [list $dir $layer $x $y]
    }
    return $plan
}

proc ::hv::check_block_pins {mag plan} {
    set ports [mag_ports $mag]
    set bad {}
    dict for {name spec} $plan {
        lassign $spec dir layer x y
        if {![dict exists $ports $name]} { lappend bad "pin $name is missing: keep the skeleton's $layer port $name"; continue }
        set ok 0
        foreach shape [dict get $ports $name] {
            lassign $shape l rect
            lassign $rect x1 y1 x2 y2
            if {$l eq $layer && $x >= $x1 - 1e-6 && $x <= $x2 + 1e-6 && $y >= $y1 - 1e-6 && $y <= $y2 + 1e-6} { set ok 1 }
        }
        if {!$ok} { lappend bad "pin $name is not where the plan puts it: its $layer label must cover ($x, $y)" }
    }
    return $bad
}

# The cells a block places (its layout's hu::subcells line).
proc ::hv::block_subcells {cell} {
    # a hand-out: the placement's cells, as given (lib/hulvet/handout.tcl)
    if {![has_source $cell] && [file exists [given_dir $cell]/subcells]} { return [string trim [slurp [given_dir $cell]/subcells]] }
    set src [slurp [file join [cells_dir] $cell layout.tcl]]
    if {![regexp -line {^\s*hu::subcells\s+\{([^\}]*)\}} $src -> subs]} { fail "$cell is not a block (no hu::subcells)" }
    return $subs
}

# Skeleton: the reference's placement (its `use` lines) and the pin plan's ports,
# no wiring. The placed cells' .mag files go beside it so magic opens it.
# A placement lab (lab.tcl `task place`, ccs16) gives the ports and the cells to
# place, no placement: placing them is the student's work.
proc ::hv::start_block {lab wd} {
    set cell [dict get $lab cell]
    set rd [ensure_ref $cell]
    foreach c [block_subcells $cell] { file copy -force $rd/$c.mag $wd/$c.mag }
    set uses {}
    if {[getdef $lab task wire] eq "wire"} {
        foreach block [regexp -all -inline {use [^\n]*\n(?:[^\n<u][^\n]*\n)*} [slurp $rd/$cell.mag]] { append uses $block }
    }
    regexp {FIXED_BBOX 0 0 (\d+) (\d+)} [slurp $rd/$cell.mag] -> w h
    spit $wd/$cell.mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n$uses<< end >>\n"
    set log [magic [file join $::hv::root lib magic skeleton_block.tcl] $wd \
        [list CELL $cell PLAN [dict get $lab dir]/pins.txt BBOX "0 0 $w $h"]]
    if {[regexp {HU_ERROR ([^\n]*)} $log -> msg]} { fail "magic could not write the skeleton: $msg" }
}

# A fresh build/WHAT/LAB.PID/ holding MAG as the block, the reference's placed
# cells beside it (never the student's copies), and its GDS and LEF.
proc ::hv::block_workdir {lab mag what} {
    set cell [dict get $lab cell]
    set dir [build_dir $what [dict get $lab name].[pid]]
    file delete -force $dir; file mkdir $dir
    set rd [ensure_ref $cell]
    foreach c [block_subcells $cell] { file copy -force $rd/$c.mag $dir/$c.mag }
    file copy $mag $dir/$cell.mag
    views $dir $cell
    return $dir
}

# The block's arrangements: alone, and two stacked (the carry chain by abutment).
proc ::hv::block_arrangements {cell mag} {
    regexp {FIXED_BBOX 0 0 (\d+) (\d+)} [slurp $mag] -> w h
    set h [expr {$h * $::T::grid}]
    dict create alone [list [list $cell 0 0 0 0]] stacked [list [list $cell 0 0 0 0] [list $cell 0 $h 0 0]]
}

proc ::hv::check_block {lab mag} {
    set cell [dict get $lab cell]
    set b [dict get $lab bench]
    foreach tool {magic klayout netgen ngspice iverilog vvp} { need $tool }
    if {![file exists $mag]} { fail "no $mag: 'hulvet start [dict get $lab name]' makes one" }
    set dir [block_workdir $lab $mag check]
    set points 0; set all 1
    # an unwired placement wins no points (the placement and ports are given); in a
    # placement lab, a block that places nothing
    set exercised [expr {[getdef $lab task wire] eq "place" ? [regexp -line {^use } [slurp $dir/$cell.mag]] : [block_wired $dir/$cell.mag]}]
    set bad [check_block_pins $dir/$cell.mag [block_pin_plan [dict get $lab dir]/pins.txt]]
    step "pins where the plan says" 5 [expr {![llength $bad]}] [join $bad {; }]

    set widths [dict create $cell [cell_width $dir/$cell.mag]]
    set gds [dict create $cell $dir/$cell.gds]
    # every arrangement in one Magic start and one KLayout start
    set arrs [block_arrangements $cell $dir/$cell.mag]
    set found [drc_arrangements $dir [dict create {*}[concat {*}[lmap {name insts} $arrs {list drc_${name}_$cell $insts}]]] $widths]
    set dr [concat {*}[lmap name [dict keys $arrs] {list $name {*}[dict get $found drc_${name}_$cell]}]]
    step "Magic DRC (full)" 15 [expr {[lindex $dr 1] == 0 && [lindex $dr 4] == 0}] \
        [format "slice %d errors, two stacked %d errors %s" [lindex $dr 1] [lindex $dr 4] [lrange [concat [lindex $dr 2] [lindex $dr 5]] 0 1]]
    set found [kdrc_arrangements $dir kdrc_$cell $arrs $widths $gds]
    set kr [concat {*}[lmap name [dict keys $arrs] {list $name {*}[dict get $found $name]}]]
    step "KLayout DRC (kit deck)" 10 [expr {[lindex $kr 1] == 0 && [lindex $kr 4] == 0}] \
        [format "slice %d, two stacked %d %s" [lindex $kr 1] [lindex $kr 4] [lsort -unique [concat [lindex $kr 2] [lindex $kr 5]]]]
    # an unwired or broken block may stop Magic's extresist: the step says so and
    # LVS still runs on the device netlist
    if {[catch {check_ext $dir $cell} e]} {
        step "extraction (R and C)" 5 0 $e
    } else {
        step "extraction (R and C)" 5 [expr {[dict get $e devices] > 0}] \
            "[dict get $e devices] devices, [dict get $e resistors] R, [dict get $e capacitors] C"
    }
    if {![file exists $dir/$cell.spice]} { fail "magic could not extract $cell.mag: open it in magic and check it loads" }
    lassign [check_lvs $dir $cell [file join [cells_dir] $cell $cell.spice]] ok why rpt
    step "LVS (netgen)" 20 $ok [expr {$ok ? "matches the schematic, every cell and size" : "[join $why {, }] (see $rpt)"}]
    set vfile [file join [cells_dir] $cell $cell.v]
    set net $dir/${cell}_pex.spice
    # function at tt and ss and the worst case: one ngspice session each, side by
    # side (as many at once as there are cores), longest first
    set modes [list [getdef $b vectors_tt all] [getdef $b vectors_ss carry]]
    # a block holding nothing of the student's (the untouched skeleton) cannot work:
    # its function and worst case fail without minutes of simulating it
    set why_not [expr {![file exists $net] ? "not simulated: no R+C netlist" \
        : (!$exercised ? "not simulated: the block holds nothing of yours ([expr {[getdef $lab task wire] eq "place" ? "no cell placed" : "no wiring"}])" : "")}]
    if {$why_not eq ""} {
        set runs [list [list fn tt_025C_1v80 [lindex $modes 0]] [list fn ss_100C_1v60 [lindex $modes 1]] [list worst tt_025C_1v80]]
        starting "function tt and ss, worst case ([llength $runs] ngspice sessions, [expr {min([nproc], [llength $runs])}] at a time)"
        set R [slice_parallel $net $cell $vfile $runs [list apply {{run s} {
            ::hv::say [format "     ... %s %s done (%.0f s)" [expr {[lindex $run 0] eq "fn" ? "function" : "worst case"}] [lindex $run 1] $s]
        }}]]
        timing_mark "ngspice, [expr {min([nproc], [llength $runs])}] at a time:"
        foreach run $runs r $R {
            lassign $r - - cpu wall
            lappend ::hv::timings [list "  [expr {[lindex $run 0] eq "fn" ? "function" : "worst case"}] [lindex $run 1]" $wall $cpu]
        }
    }
    foreach corner [dict keys $::T::corners] mode $modes pts {15 15} i {0 1} {
        if {$why_not ne ""} { step "function $corner" $pts 0 $why_not; continue }
        lassign [lindex $R $i] ran f
        if {!$ran} { step "function $corner" $pts 0 $f; continue }
        step "function $corner" $pts [dict get $f ok] [expr {[dict get $f ok] \
            ? "[dict get $f unique] vectors ([dict get $f steps] steps, $mode) settle as the Verilog model says" \
            : [join [lrange [dict get $f bad] 0 3] {; }]}]
    }
    # the worst case against the reference's, both extracted and measured alike
    if {$why_not ne ""} {
        step "worst case (tt)" 15 0 $why_not
    } elseif {![lindex $R 2 0] || ![dict get [set w [lindex $R 2 1]] settled]} {
        step "worst case (tt)" 15 0 "A=F.. B=1 CIN=0 does not switch and settle: [expr {[lindex $R 2 0] ? "outputs off their rails" : [lindex $R 2 1]}]"
    } else {
        set ref [block_ref_figures $lab]
        lassign [within_budgets $lab $w $ref] ok lim
        step "worst case (tt)" 15 $ok [format "tp %.1f ps (budget %.1f), energy per period %.1f fJ (budget %.1f), PDP %.3g J, EDP %.3g Js" \
            {*}[dict get $lim tp_ps] {*}[dict get $lim energy_fj] [dict get $w pdp_j] [dict get $w edp_js]]
    }
    list $points $all
}

# The reference block's worst case at tt, measured once per build.
proc ::hv::block_ref_figures {lab} {
    measured_once $lab worst_tt.txt {
        set w [slice_worst $rd/${cell}_pex.spice $cell [file join [cells_dir] $cell $cell.v] tt_025C_1v80]
        if {![dict get $w settled]} { fail "the reference $cell does not settle on its worst case" }
        return $w
    }
}
