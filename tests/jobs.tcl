# The test jobs of make test. run_job NAME runs one and prints its verdicts.

proc hulvet {args} { hulvet_in $::root {*}$args }
# hulvet of another tree (a hand-out): {exit code, output}
proc hulvet_in {root args} { command tclsh [file join $root bin hulvet] {*}$args }
# a command's {exit code, output}
proc command {args} {
    set rc 0
    if {[catch {exec {*}$args </dev/null 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] end]
        if {![string is integer -strict $rc]} { set rc 1 }
        regsub {\n?child process exited abnormally$} $out {} out
    }
    list $rc $out
}

proc test {name script} {
    set t0 [clock seconds]
    if {[catch {uplevel 1 $script} err]} {
        puts "FAIL $name: $err"
        return 1
    }
    puts "ok   $name ([expr {[clock seconds] - $t0}] s)"
    return 0
}
proc expect {cond msg} { if {![uplevel 1 [list expr $cond]]} { error $msg } }

# the verdict (PASS/FAIL/none) of the line of `hulvet check` output that starts with `step`
proc verdict {out step} {
    foreach line [split $out \n] {
        # progress lines ("     step ...") carry no verdict
        if {[regexp {^(PASS|FAIL) } $line] && [string match "$step*" [string range $line 5 end]]} { return [string range $line 0 3] }
    }
    return none
}

# broken answers: tests/cases/LAB/README.md rows "| file.mag | damage | check, check |"
proc broken_cases {lab} {
    set readme [file join $::root tests cases $lab README.md]
    if {![file exists $readme]} { return {} }
    set rows {}
    foreach {- file must} [regexp -all -inline -line {^\| (\S+\.mag) \|[^|]*\| ([^|]+) \|$} [::hv::slurp $readme]] {
        lappend rows $file [lmap s [split $must ,] {string trim $s}]
    }
    return $rows
}

proc phase2_jobs {} {
    # the longest first, so the short ones fill in around them
    set jobs {sweep seams lvs-size views-tolerance lib-states views-case energy-supplies pin-off pin-plan pin-records outline alone sweep-rules bad-mag errors compare:inv compare:ccs4 compare:tspc_dff compare:tspc_dffr kitxor datasheets block:ccs8+radd8+allcells chain corners}
    # every clocked cell's Liberty against its own sweep (the longest before the short jobs)
    foreach cell [::hv::cell_names] {
        if {[::hv::getdef [::hv::cell_record $cell] kind ""] in {seq latch pgen}} { lappend jobs seqcheck:$cell }
    }
    # every logic cell's Liberty (tt, ss): internal power, pin capacitance,
    # max_capacitance and leakage against its own simulation
    foreach cell [::hv::cell_names] {
        if {[::hv::getdef [::hv::cell_record $cell] kind ""] ni {seq latch pgen}
            && [llength [glob -nocomplain [file join $::root cells $cell ${cell}__*.lib]]]} { lappend jobs libentries:$cell }
    }
    lappend jobs lib-entries-case specify library
    foreach cell [::hv::cell_names] {
        if {[string match hu_tap_* $cell] || [string match hu_fill_* $cell] || [string match hu_decap_* $cell]} { lappend jobs nologic:$cell }
    }
    foreach cell [::hv::cell_names] { lappend jobs views:$cell }
    source [file join $::root lib hulvet cdl.tcl]
    foreach cell [::hv::cdl_cells] { lappend jobs cdl:$cell }
    # CDL damage: a TG mux, and every decap (devices on the rails alone)
    foreach cell [::hv::cdl_cells] {
        if {$cell eq "hu_mux2_tg_1" || [::hv::getdef [::hv::cell_record $cell] kind ""] eq "decap"} { lappend jobs cdl:$cell:damage }
    }
    # damaged copies: kind, cell, arguments
    foreach {kind cell args} {
        spacing hu_inv_1 {}   spacing hu_nand2_1 {}   spacing hu_mux2_tg_1 {}   spacing hu_or2_1 {}
        contact hu_nand2_1 {} contact hu_and2_1 {}    contact hu_mux2_tg_1 {}
        swap hu_mux2_tg_1 {S A0}   swap hu_nand2_1 {A B}   swap hu_mux2_tg_2 {S A1}
        cut hu_mux2_tg_1 0   cut hu_or2_1 2
        lefpin hu_inv_1 A     lefpin hu_nand2_1 B     lefpin hu_mux2_tg_1 S
        spacing hu_nand3_1 {}   spacing hu_xor2_1 {}   spacing hu_inv_8 {}
        contact hu_nor3_1 {}    contact hu_xnor2_1 {}  contact hu_buf_1 {}   contact hu_a22oi_1 {}
        swap hu_nand3_1 {A C}   swap hu_and3_1 {A C}   swap hu_a21oi_1 {A1 A2}   swap hu_mux2i_1 {A0 A1}
        swap hu_o21ai_1 {A1 B1} swap hu_o22ai_1 {A1 A2}
        cut hu_nor2_2 0   cut hu_o21ai_1 0
        lefpin hu_or3_1 A   lefpin hu_mux2i_1 S   lefpin hu_buf_4 X
        spacing hu_hs_inv_1 {}  contact hu_hs_inv_1 {}  lefpin hu_hs_inv_1 A
        spacing hu_hs_buf_2 {}  contact hu_hs_buf_2 {}  lefpin hu_hs_buf_2 X
        spacing hu_hs_mux2_tg_1 {}  contact hu_hs_mux2_tg_1 {}  swap hu_hs_mux2_tg_1 {S A0}
        cut hu_hs_mux2_tg_1 2  lefpin hu_hs_mux2_tg_1 S
        swap hu_hs_mux2_tg_2 {S A1}  cut hu_hs_mux2_tg_2 2  lefpin hu_hs_mux2_tg_2 S
        spacing hu_hs_xor3_tg_1 {}  contact hu_hs_xor3_tg_1 {}  swap hu_hs_xor3_tg_1 {A B}  lefpin hu_hs_xor3_tg_1 C
        spacing hu_dfrtp_tspc_1 {}   contact hu_dfrtp_tspc_1 {}   cut hu_dfrtp_tspc_1 0
    } {
        if {$cell in [::hv::cell_names]} { lappend jobs [join [list damage $kind $cell {*}$args] :] }
    }
    # the hand-out: written once for every lab and checked for answers (its
    # damage included); graded like this tree on a lab of each kind
    # (a clocked cell's check costs about 100 CPU s: tspc_dff's reference and the
    # broken answer its energy budget must fail; `--job handout:LAB` runs them all)
    lappend jobs handout handout:nand2 handout:tie handout:tspc_dff:extra_fingers.mag
    # every grading gate just past and just inside its limit (tests/gates.tcl)
    lappend jobs gates:budgets gates:function gates:views gates:maxcap gates:reference gates:handout
    foreach lab [::hv::lab_names] {
        lappend jobs flow:$lab
        foreach {file must} [broken_cases $lab] { lappend jobs case:$lab:$file }
    }
    return $jobs
}

# The issue's case c-views-independent (../shared/cases): each specify line and flop
# constraint its README's tables name, against the expected value from its independent
# source, in the tree ROOT (a damaged copy in make test). Specify: to the 4 decimals'
# rounding (lib/check/specify.tcl); constraints: within 10 ps. {rows problems}
proc views_case {root readme} {
    set text [::hv::slurp $readme]
    set n 0; set bad {}
    foreach {- file path want} [regexp -all -inline -line {^\| (cells/\S+\.v) \| (\(.+?\)) \| (.+?) \|$} $text] {
        incr n
        set got [::hv::getdef [::lc::written [file join $root $file]] [::lc::norm $path] {}]
        if {[regexp {^\(([-0-9.]+), ([-0-9.]+)\)$} $want -> r f]} { set exp [list $r $f] } elseif {[regexp {^rise ([-0-9.]+)} $want -> r]} { set exp [list $r] } else { error "$readme: no expected value in '$want'" }
        foreach e $exp g [lrange $got 0 [llength $exp]-1] {
            if {$g eq "" || abs($g - $e) > $::lc::rounding} { lappend bad "$file $path: ([join $got {, }]), the case expects $want" }
        }
    }
    foreach {- cell type tab cs ds want} [regexp -all -inline -line {^\| (hu_\w+) \| (\w+) \| (\w+_constraint) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \|$} $text] {
        incr n
        set lib [file join $root cells $cell ${cell}__tt_025C_1v80.lib]
        set groups [lmap t [::lc::timings [::lc::cell [::lc::parse [::hv::slurp $lib]] $cell]] { expr {[lindex $t 2] eq $type ? $t : [continue]} }]
        if {[llength $groups] != 1} { lappend bad "$cell: [llength $groups] $type groups"; continue }
        set v [::lc::at [::lc::table [lindex $groups 0 4] $tab] $cs $ds]
        if {abs($v - $want) > 0.010} { lappend bad "$cell $type $tab at ($cs, $ds) ns: [format %.4f $v] ns in the Liberty, the case's sweep $want" }
    }
    list $n $bad
}

# The issue's case c-lib-entries (../shared/cases): each row of its README against
# the tt Liberty under ROOT (a damaged copy in make test) and against
# lib/check/libentries.tcl's own runs at the row's point: internal power per cycle
# (rise_power + fall_power + C VDD^2) within 5% and pin capacitance within 10% of the
# case's figure; each named output's slowest edge at the Liberty's max_capacitance
# 1.5 ns within 3% (and within 3% of the case's own run). CACHE names the variable
# that keeps the runs. {rows problems lines}
proc lib_entries_case {root readme cachevar} {
    upvar $cachevar cache
    set text [::hv::slurp $readme]
    set n 0; set bad {}; set lines {}
    set lib {apply {{root cell} { file join $root cells $cell ${cell}__tt_025C_1v80.lib }}}
    set others {apply {{text} { set d {}; foreach {- p v} [regexp -all -inline {(\w+)=([01])} $text] { dict set d $p $v }; return $d }}}
    foreach {- cell in out oth slew load want} [regexp -all -inline -line {^\| (hu_\w+) \| (\w+) -> (\w+) \| ([^|]+?) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \|$} $text] {
        incr n
        set f [{*}$lib $root $cell]
        set info [::le::read $f]
        set vals [{*}$others $oth]
        set key [::le::point_key $info [::le::arcs $cell [file join $::le::work $cell]] $in $out $vals $slew $load]
        lassign [::le::measure $f cache [list $key] extra] info - - runs
        set vdd [dict get $info vdd]
        set g [::le::power_groups $info $in $out $vals]
        if {[llength $g] != 1} { lappend bad "$cell $in -> $out $oth: [llength $g] internal_power groups hold"; continue }
        set got [::le::lib_energy [lindex $g 0] $slew $load $vdd]
        set sim [::le::sim_energy $runs $key $vdd]
        lappend lines [format "%s %s -> %s %s at (%s ns, %s pF): the case %s fJ per cycle, the Liberty %.2f, the check's run %.2f" $cell $in $out $oth $slew $load $want $got $sim]
        foreach what {Liberty "check's run"} v [list $got $sim] {
            if {abs($v - $want) > [dict get $::le::tol power] * $want} { lappend bad [format "%s %s -> %s %s at (%s ns, %s pF): the %s gives %.2f fJ per cycle, the case %s (more than 5%% apart)" $cell $in $out $oth $slew $load $what $v $want] }
        }
    }
    regexp {over its edge at ([0-9.]+) ns} $text -> pslew
    foreach {- cell pin oth r f} [regexp -all -inline -line {^\| (hu_\w+) \| (\w+) \| ([^|]+?) \| ([0-9.]+), ([0-9.]+) \|$} $text] {
        incr n
        set f2 [{*}$lib $root $cell]
        set info [::le::read $f2]
        set arcs [::le::arcs $cell [file join $::le::work $cell]]
        set vals [{*}$others $oth]
        set out [lindex $arcs 1 0]
        set key [::le::point_key $info $arcs $pin $out $vals $pslew [lindex [dict get $info idx2] 0]]
        lassign [::le::measure $f2 cache [list $key] extra] info - - runs
        set vdd [dict get $info vdd]
        lassign [dict get $info ins $pin] - lr lf
        lassign [::le::sim_pin $runs $key $vdd] sr sf
        lappend lines [format "%s pin %s %s: the case %s, %s fF; the Liberty %.3f, %.3f; the check's run %.3f, %.3f" $cell $pin $oth $r $f [expr {$lr * 1e3}] [expr {$lf * 1e3}] $sr $sf]
        foreach what {Liberty Liberty "check's run" "check's run"} edge {rise fall rise fall} v [list [expr {$lr * 1e3}] [expr {$lf * 1e3}] $sr $sf] want [list $r $f $r $f] {
            if {abs($v - $want) > [dict get $::le::tol pin] * $want} { lappend bad [format "%s pin %s (%s) %s: the %s gives %.3f fF, the case %s (more than 10%% apart)" $cell $pin $oth $edge $what $v $want] }
        }
    }
    foreach {- cell out want} [regexp -all -inline -line {^\| (hu_\w+) \| (\w+) \| ([0-9.]+)(?: \([^)]*\))? \|$} $text] {
        incr n
        lassign [::le::measure [{*}$lib $root $cell] cache {} maxcap] info arcs plan runs
        lassign [::le::slowest [lindex $arcs 0] $plan $runs $out] t which
        set mc [dict get $info outs $out]
        lappend lines [format "%s %s at max_capacitance %s pF: the slowest edge %.4f ns (%s), the case %s" $cell $out $mc $t $which $want]
        set tol [dict get $::le::tol maxcap]
        if {abs($t - $::le::max_transition) > $tol * $::le::max_transition || abs($t - $want) > $tol * $want} {
            lappend bad [format "%s %s: at max_capacitance %s pF the slowest edge is %.4f ns (%s), not 1.5 ns (the case's %s) within 3%%" $cell $out $mc $t $which $want]
        }
    }
    list $n $bad $lines
}

proc run_job {job} {
    set ::env(HULVET_WORK) [file join $::root build test-work]
    lassign [split $job :] kind lab file
    switch -- $kind {
        ref {
            return [test "make ref LAB=$lab builds every view" {
                lassign [hulvet ref $lab] rc out
                expect {$rc == 0} $out
                # the figures a hand-out grades against equal this fresh measurement
                source [file join $::root lib hulvet reference.tcl]
                set why [::hv::check_reference [::hv::lab $lab]]
                expect {$why eq ""} $why
                set block [dict exists [::hv::lab $lab] block]
                foreach cell [dict get [::hv::lab $lab] cells] {
                    # a block has no Liberty: its worst case is measured instead
                    set made [expr {$block ? [list worst_tt.txt] : [list views/${cell}__tt_025C_1v80.lib views/${cell}__ss_100C_1v60.lib]}]
                    foreach f [list $cell.mag $cell.gds $cell.lef $cell.spice ${cell}_pex.spice {*}$made] {
                        expect {[file exists [::hv::build_dir cells $cell $f]]} "no $f"
                    }
                }
            }]
        }
        flow {
            set cell [dict get [::hv::lab $lab] cell]
            set wd [file join $::env(HULVET_WORK) $lab]
            set bad 0
            incr bad [test "$lab: start, refuse a second start, --force" {
                lassign [hulvet start $lab] rc out
                expect {$rc == 0} $out
                foreach f [list $cell.mag pins.txt bench.tcl] { expect {[file exists $wd/$f]} "start wrote no $f" }
                ::hv::spit $wd/mine.txt keep
                lassign [hulvet start $lab] rc out
                expect {$rc == 2 && [string match "*--force*" $out] && [file exists $wd/mine.txt]} "second start: $rc $out"
                lassign [hulvet start $lab --force] rc out
                expect {$rc == 0} $out
            }]
            incr bad [test "$lab: the empty skeleton is DRC-clean but fails LVS and function, and scores 0 (nothing of the student's to judge)" {
                lassign [hulvet check $lab] rc out
                expect {$rc == 1} $out
                expect {[verdict $out "Magic DRC"] eq "PASS" && [verdict $out "KLayout DRC"] eq "PASS"} $out
                expect {[verdict $out "LVS"] eq "FAIL" && [verdict $out "function tt"] eq "FAIL"} $out
                expect {[string match "*grade: 0/100 FAIL*" $out]} "the untouched skeleton won points:\n$out"
                lassign [hulvet list] rc out
                expect {[regexp -line "^$lab .*last grade 0/100 FAIL" $out]} $out
            }]
            incr bad [test "$lab: the reference (--file) gets full marks, and leaves the student's recorded grade alone" {
                lassign [hulvet check $lab --file [::hv::build_dir cells $cell $cell.mag]] rc out
                expect {$rc == 0 && [string match "*grade: 100/100 PASS*" $out]} $out
                lassign [hulvet list] rc out
                expect {[regexp -line "^$lab .*last grade 0/100 FAIL" $out]} "--file changed work/$lab/grade.txt:\n$out"
            }]
            return [expr {$bad > 0}]
        }
        handout {
            if {$lab ne ""} { return [handout_grades $lab $file] }
            return [test "make handout: every lab, no reference layout in the tree (a leaked layout source, reference .mag, renamed source or unneeded given geometry is caught, every lab's); hulvet list, start, ref, compare there; a committed reference figure changed is caught" {
                set h [::hv::build_dir test handout]
                set out [::hv::run tclsh [file join $::root lib hulvet handout.tcl] $h]
                expect {!$::hv::rc && [regexp -line {^PASS} $out]} "make handout:\n$out"
                puts [join [lmap l [split $out \n] {expr {[string match "*given as geometry*" $l] ? "    $l" : [continue]}}] \n]
                set out [::hv::run tclsh [file join $::root lib check handout.tcl] $h]
                expect {!$::hv::rc && [regexp -line {^PASS} $out]} "the leak check alone on the hand-out:\n$out"
                foreach n [::hv::lab_names] {
                    expect {[file exists $h/labs/$n/lab.tcl] && [file exists $h/labs/$n/reference.tcl]} "lab $n missing from the hand-out"
                    foreach c [dict get [::hv::lab $n] cells] {
                        expect {![file exists $h/cells/$c/layout.tcl]} "cells/$c/layout.tcl ships"
                    }
                }
                # damage: a copy of the tree with every lab's reference .mag (timestamps
                # changed) under another name, a lab's layout source, a source renamed,
                # and geometry of an answer that no handed-out lab needs
                set d [::hv::build_dir test handout-leaky]
                file delete -force $d; file copy $h $d
                foreach n [::hv::lab_names] {
                    set c [dict get [::hv::lab $n] cell]
                    set mag [regsub -all -line {^timestamp \d+$} [::hv::slurp [::hv::build_dir cells $c $c.mag]] {timestamp 1}]
                    ::hv::spit $d/labs/$n/answer.mag $mag
                }
                file copy [file join $::root cells hu_nand2_1 layout.tcl] $d/cells/hu_nand2_1/layout.tcl
                file copy [file join $::root cells hu_fa_tg_1 layout.tcl] $d/lib/notes.tcl
                file mkdir $d/cells/hu_xor2_1/given
                file copy [::hv::build_dir cells hu_xor2_1 hu_xor2_1.gds] $d/cells/hu_xor2_1/given/hu_xor2_1.gds
                set out [::hv::run tclsh [file join $::root lib check handout.tcl] $d]
                expect {$::hv::rc == 1} "the leak check passed a leaky hand-out:\n$out"
                foreach n [::hv::lab_names] {
                    set c [dict get [::hv::lab $n] cell]
                    expect {[regexp -line "^FAIL labs/$n/answer.mag: equals $c's reference $c.mag" $out]} "lab $n's reference .mag under another name not caught:\n$out"
                }
                expect {[regexp -line {^FAIL cells/hu_nand2_1/layout.tcl: the layout source} $out]} "layout.tcl not caught:\n$out"
                expect {[regexp -line {^FAIL lib/notes.tcl: } $out]} "a renamed layout source not caught:\n$out"
                expect {[regexp -line {^FAIL cells/hu_xor2_1/given/hu_xor2_1.gds} $out]} "unneeded given geometry not caught:\n$out"
                file delete -force $d
                # the student's words in the hand-out
                set ::env(HULVET_WORK) [file join $h work]
                lassign [hulvet_in $h list] rc out
                expect {$rc == 0 && [llength [regexp -all -inline -line {^\S+ } $out]] == [llength [::hv::lab_names]]} "hulvet list in the hand-out:\n$out"
                lassign [hulvet_in $h ref nand2] rc out
                expect {$rc == 2 && [llength [split [string trim $out] \n]] == 1 && [string match "*reference of hu_nand2_1 is not in this tree*" $out]} "hulvet ref in the hand-out:\n$out"
                # start: the same skeleton, pin plan and bench as here (the block lab's placement too)
                foreach n {nand2 ccs4} {
                    set ::env(HULVET_WORK) [file join $h work]
                    lassign [hulvet_in $h start $n] rc out
                    expect {$rc == 0} "hulvet start $n in the hand-out:\n$out"
                    set ::env(HULVET_WORK) [::hv::build_dir test handout-here]
                    file delete -force $::env(HULVET_WORK)/$n
                    lassign [hulvet start $n] rc out2
                    expect {$rc == 0} $out2
                    foreach f [glob -tails -directory $::env(HULVET_WORK)/$n *] {
                        set a [regsub -all -line {^timestamp \d+$} [::hv::slurp $::env(HULVET_WORK)/$n/$f] {}]
                        set b [regsub -all -line {^timestamp \d+$} [::hv::slurp [file join $h work $n $f]] {}]
                        expect {$a eq $b} "hulvet start $n: $f differs in the hand-out"
                    }
                    expect {$out eq $out2} "hulvet start $n says otherwise in the hand-out:\n$out\n---\n$out2"
                }
                # compare: the reference's row from the committed figures equals this tree's measured one
                # (the student's row: the reference's own layout, in both trees)
                set ref [::hv::build_dir cells hu_nand2_1 hu_nand2_1.mag]
                lassign [hulvet compare nand2 --file $ref] rc here
                set ::env(HULVET_WORK) [file join $h work]
                lassign [hulvet_in $h compare nand2 --file $ref] rc2 there
                expect {$rc == 0 && $rc2 == 0} "hulvet compare:\n$here\n---\n$there"
                foreach who {student reference sky130_fd_sc_hd__nand2_1} {
                    expect {[regexp -line "^$who .*" $here a] && [regexp -line "^$who .*" $there b] && $a eq $b} "compare's $who row differs:\n$here\n---\n$there"
                }
                # a committed figure 0.01% off is caught against the fresh measurement
                source [file join $::root lib hulvet reference.tcl]
                set l [::hv::lab nand2]
                set r [::hv::committed_reference $l]
                set f [dict get $r figures]
                dict set f tpd_ps [expr {[dict get $f tpd_ps] * 1.0001}]
                set why [::hv::figures_difference [dict replace $r figures $f] [::hv::fresh_reference $l]]
                expect {[string match "figures tpd_ps: *" $why]} "a reference delay 0.01% off passed: '$why'"
            }]
        }
        gates { return [gate_job $lab] }
        case {
            set must [dict get [broken_cases $lab] $file]
            return [test "$lab: broken $file fails ([join $must {, }])" {
                lassign [hulvet check $lab --file [file join $::root tests cases $lab $file]] rc out
                expect {$rc == 1} "graded as passing:\n$out"
                foreach step $must {
                    expect {[verdict $out $step] eq "FAIL"} "'$step' did not fail:\n$out"
                }
            }]
        }
        nologic {
            set cell $lab
            set devs [expr {[::hv::getdef [::hv::cell_record $cell] kind ""] eq "decap" ? "only MOS capacitors between the rails" : "no device"}]
            return [test "$cell: $devs, no leakage path (DC test at 1.8 V), abuts itself in flipped rows (Magic DRC 0)" {
                set d [::hv::build_dir test $cell]
                file delete -force $d; file mkdir $d
                file copy -force [::hv::ensure_ref $cell]/$cell.mag $d/$cell.mag
                ::hv::check_ext $d $cell
                lassign [::hv::check_tapdc $d $cell] ok devs i
                expect {$ok} "$cell: $devs devices, $i A"
                set r [::hv::check_drc $d $cell {}]
                expect {[lindex $r 1] == 0 && [lindex $r 4] == 0} "$cell DRC: $r"
            }]
        }
        build {
            set cell $lab
            return [test "$cell builds from source" {
                expect {[file exists [::hv::ensure_ref $cell]/$cell.gds]} "no GDS"
            }]
        }
        block {
            # block:A+B runs A then B in one job: they share build/block's merged views
            set failed 0
            foreach design [split $lab +] { incr failed [run_job block_one:$design] }
            if {"ccs8" in [split $lab +]} { incr failed [run_job block_signoff:ccs8] }
            # each sign-off limit just past and just inside (tests/gates.tcl)
            if {"ccs8" in [split $lab +] && "radd8" in [split $lab +]} { incr failed [run_job gates:signoff] }
            return [expr {$failed > 0}]
        }
        block_one {
            set design $lab
            source [file join $::root tests damage.tcl]
            return [test "block $design: placed and routed by OpenROAD on our platform, 0 routing violations; merged GDS: Magic DRC 0, kit KLayout deck 0, LVS against the gate netlist with our schematics and with our merged CDL; OpenSTA tt/ss with routed parasitics, timing-clean; Yosys equivalence with the RTL; Icarus on the routed netlist" {
                set out [::hv::run make -s -f [file join $::root block Makefile] -C $::root all DESIGN=$design]
                puts [join [lmap l [split $out \n] {expr {[string match HV_* $l] ? "     $l" : [continue]}}] \n]
                set log [::hv::slurp [file join $::root build block $design.flow.log]]
                set v [lindex [regexp -all -inline {Number of violations = (\d+)} $log] end]
                expect {$v eq "0"} "detailed route ended with [expr {$v eq "" ? "no count of" : $v}] violations"
                expect {[regexp -line {^HV_MAGIC_DRC 0$} $out]} "Magic DRC of the merged GDS is not 0:\n$out"
                expect {[regexp -line {^HV_KLAYOUT_DRC 0$} $out]} "the KLayout deck on the merged GDS is not 0:\n$out"
                expect {[regexp -line {^HV_LVS PASS} $out]} "LVS of the block did not pass:\n$out"
                expect {[regexp -line {^HV_STA tt critical path} $out] && [regexp -line {^HV_STA ss critical path} $out]} "OpenSTA of the routed block (tt, ss) failed:\n$out"
                if {[file exists [file join $::root block ${design}_tb.v]]} {
                    expect {[regexp -line {^HV_SIM OK} $out]} "gate-level simulation of the routed block failed:\n$out"
                }
                expect {[regexp -line {^HV_STA OK} $out]} "the routed block is not timing-clean (setup at tt, hold, slew, capacitance):\n$out"
                expect {[regexp -line {^HV_EQUIV PASS} $out]} "the routed netlist is not proven equivalent to its RTL:\n$out"
                # the merged CDL is an LVS source for the routed block too
                source [file join $::root lib check cdl.tcl]
                set bad [::hv::check_cdl_block $design]
                expect {![llength $bad]} [join $bad \n]
                if {$design eq "allcells"} {
                    # every row cell is placed in the routed block; one dropped is named
                    set routed [file join $::root build block allcells_routed.v]
                    set out [::hv::run tclsh [file join $::root block allcells.tcl] --check $routed]
                    expect {$::hv::rc == 0} $out
                    set gone [lindex [lsort [regexp -all -inline -line {^\s*hu_nand3_1\s.*$} [::hv::slurp $routed]]] 0]
                    expect {$gone ne ""} "no hu_nand3_1 in the routed allcells: update this test"
                    set d [::hv::build_dir test allcells]; file mkdir $d
                    ::hv::spit $d/dropped.v [string map [list $gone ""] [::hv::slurp $routed]]
                    set out [::hv::run tclsh [file join $::root block allcells.tcl] --check $d/dropped.v]
                    expect {$::hv::rc == 1 && [string match "*not placed*hu_nand3_1*" $out]} "a routed block without hu_nand3_1 passed: $out"
                    # damaged copies of the block's CDL (check_cdl_block wrote it above)
                    set cdl [::hv::slurp [::hv::build_dir cdl $design.cdl]]
                    # the block's LVS compares each placed decap's devices: its nfet's L 1.5%
                    # longer (just past netgen's 1%) in the block's CDL fails it
                    foreach c [::hv::cell_names] {
                        if {[::hv::getdef [::hv::cell_record $c] kind ""] ne "decap"} continue
                        set sub [::hv::cdl_subckt $c]
                        expect {[string first $sub $cdl] >= 0} "$c is not in the block's CDL"
                        set d [::hv::build_dir test cdl block_allcells_$c]; file mkdir $d
                        lassign [::hv::cdl_netgen allcells [::hv::build_dir block allcells_ext.spice] \
                            [string map [list $sub [damage_cdl_device $sub nfet_01v8 l 1.015]] $cdl] $d] ok why
                        expect {!$ok && "device sizes differ" in $why} "$c's nfet L x 1.015 in the block's CDL: the block's LVS gave [expr {$ok ? "PASS" : [join $why {, }]}]"
                        puts "     $c's nfet L x 1.015 in the block's CDL: the block's LVS fails ([join $why {, }])"
                    }
                    # the issue's case c-lvs-tolerance (../shared/cases): the merged CDL with
                    # two ports of a cell's .SUBCKT line exchanged, its body unchanged
                    set readme [file join $::root .. shared cases c-lvs-tolerance README.md]
                    expect {[file exists $readme]} "[file normalize $readme] is missing: the issue's case (CI lays ../shared beside the clone)"
                    expect {[regexp {(hu_\w+)'s\s+`\.SUBCKT`\s+line\s+names\s+`\S+ \S+`\s+where\s+it\s+named\s+`(\S+) (\S+)`} [::hv::slurp $readme] -> cell a b]} "$readme names no .SUBCKT line with two ports exchanged"
                    set d [::hv::build_dir test cdl block_${design}_ports]; file mkdir $d
                    lassign [::hv::cdl_netgen $design [::hv::build_dir block ${design}_ext.spice] [damage_subckt_ports $cdl $cell $a $b] $d] ok why report
                    expect {!$ok && "pins do not match" in $why} "the routed $design against its CDL with $cell's ports $a and $b exchanged: [expr {$ok ? "PASS" : [join $why {, }]}] ($report)"
                    puts "     $cell's .SUBCKT line with $a and $b exchanged: [join $why {, }]"
                }
            }]
        }
        block_signoff {
            set design $lab
            return [test "block/sta.tcl signs off what tech/corners.tcl says: routed $design at a 0.5 ns period fails setup at tt, is reported only at ss_100C_1v60 (setup is signed off at tt); a corner's Liberty with every max_capacitance cut to 0.1 fF fails its limits; a corner with no sign-off line is refused" {
                set b [file join $::root build block]
                set ::env(DESIGN) $design
                set lowcap [::hv::build_dir test sta_lowcap_ff_n40C_1v95.lib]
                file mkdir [file dirname $lowcap]
                ::hv::spit $lowcap [regsub -all {max_capacitance : [0-9.e-]+;} [::hv::slurp $b/hulvet_tt.lib] {max_capacitance : 0.0001;}]
                foreach {period corners rc want} [list 0.5 "tt $b/hulvet_tt.lib" 1 {^HV_STA FAIL tt setup slack -} \
                        0.5 "ss_100C_1v60 $b/hulvet_ss.lib" 0 {^HV_STA note: ss_100C_1v60 setup slack -.*does not sign it off} \
                        10 "ff_n40C_1v95 $lowcap" 1 {^HV_STA FAIL ff_n40C_1v95: \d+ max-slew or max-cap violations} \
                        10 "xx_999C_9v99 $b/hulvet_ss.lib" 1 {^HV_STA FAIL corner xx_999C_9v99 has no line}] {
                    set ::env(HV_PERIOD) $period
                    set ::env(HV_STA_CORNERS) $corners
                    set out [::hv::run sta -no_init -exit [file join $::root block sta.tcl]]
                    expect {$::hv::rc == $rc && [regexp -line $want $out]} "HV_STA_CORNERS=$corners: exit $::hv::rc, wanted $rc and '$want':\n[join [regexp -all -inline -line {^HV_STA.*$} $out] \n]"
                }
                unset ::env(HV_STA_CORNERS) ::env(HV_PERIOD)
            }]
        }
        sweep {
            return [test "lab ccs_sweep: every sizing of the slice built, DRC 0, LVS with sizes, worst case measured; the lab's rules hold on the table" {
                # one variant at a time: the other jobs have the other cores
                set ::env(HULVET_JOBS) 1
                set ::env(HULVET_SWEEP_REPORT) [::hv::build_dir test ccs_sweep.md]
                set out [::hv::run tclsh [file join $::root labs ccs_sweep sweep.tcl]]
                expect {!$::hv::rc} $out
                set out [::hv::run tclsh [file join $::root labs ccs_sweep sweep.tcl] --grade]
                expect {!$::hv::rc} $out
            }]
        }
        library {
            source [file join $::root lib check kdrc.tcl]
            return [test "the whole library abuts: every two cells side by side, upright, flipped and mirrored (Magic DRC 0, KLayout deck 0)" {
                set d [::hv::build_dir test library]
                file delete -force $d; file mkdir $d
                set widths {}; set gds {}
                foreach c [::hv::cell_names] {
                    set rd [::hv::ensure_ref $c]
                    file copy -force $rd/$c.mag $d/$c.mag
                    dict set widths $c [::hv::cell_width $d/$c.mag]
                    dict set gds $c $rd/$c.gds
                }
                set insts [::hv::library_arrangement [::hv::cell_names] $widths]
                lassign [::hv::drc_arrangement $d library_drc $insts $widths] n errs
                lassign [::hv::kdrc_arrangement $d library_kdrc $insts $widths $gds] k rules
                puts "     [llength $insts] instances; Magic DRC $n, KLayout deck $k"
                expect {$n == 0} "Magic DRC: $n errors: [join $errs \n]"
                expect {$k == 0} "KLayout deck: $k errors: $rules"
            }]
        }
        seams {
            source [file join $::root lib check kdrc.tcl]
            return [test "every two cells meet corner to corner across both row seams, in both diagonals (a tap beside a cell below, a cell beside a tap above): kit KLayout deck 0" {
                set d [::hv::build_dir test seams]
                file delete -force $d; file mkdir $d
                set widths {}; set gds {}
                foreach c [::hv::cell_names] {
                    set rd [::hv::ensure_ref $c]
                    dict set widths $c [::hv::cell_width $rd/$c.mag]
                    dict set gds $c $rd/$c.gds
                }
                set k 0
                foreach insts [::hv::seam_arrangements [::hv::cell_names] $widths] {
                    lassign [::hv::kdrc_arrangement $d seams[incr k] $insts $widths $gds] n rules
                    puts "     set $k: [llength $insts] instances; KLayout deck $n $rules"
                    expect {$n == 0} "KLayout deck on seam set $k: $n errors: $rules"
                }
            }]
        }
        chain {
            source [file join $::root lib check chain.tcl]
            return [test "OpenSTA on our Liberty agrees within 10% with ngspice on the same extracted chain" {
                lassign [::hv::check_chain] bad msg
                puts "     $msg"
                expect {![llength $bad]} [join $bad \n]
            }]
        }
        datasheets {
            source [file join $::root lib hulvet datasheet.tcl]
            return [test "every datasheet's generated part (layout picture, pin diagram, truth or state table from the model) equals a regeneration and holds a measured section; a flipped truth-table row, a pin given the wrong direction and a changed picture are each caught" {
                set cells [::ds::cells]
                ::ds::pictures $cells
                set bad {}
                foreach c $cells { foreach b [::ds::check $c] { lappend bad "$c: $b" } }
                expect {![llength $bad]} [join $bad \n]
                puts "     [llength $cells] datasheets equal a regeneration"
                # damaged copies of one datasheet (the committed files are never touched)
                set c hu_nand2_1
                set text [::hv::slurp [::ds::sheet_file $c]]
                foreach {what from to} {
                    "a flipped truth-table row" "| 1 | 1 | 0 |" "| 1 | 1 | 1 |"
                    "pin A given as an output"  "| A | input |" "| A | output |"
                } {
                    set damaged [string map [list $from $to] $text]
                    expect {$damaged ne $text} "the damage '$what' found nothing to change in $c's datasheet"
                    set found [::ds::check $c $damaged]
                    expect {[llength $found]} "$what in $c's datasheet was not caught"
                    puts "     $what: caught ([lindex $found 0])"
                }
                set png [::hv::build_dir test datasheet_$c.png]
                file mkdir [file dirname $png]
                file copy -force [file join [::hv::cells_dir] $c $c.png] $png
                set f [open $png ab]; puts -nonewline $f x; close $f
                set found [::ds::check $c $text $png]
                expect {[llength $found]} "a changed picture of $c was not caught"
                puts "     a changed picture: caught ([lindex $found 0])"
            }]
        }
        corners {
            source [file join $::root lib hulvet corners.tcl]
            return [test "make corners' machinery at ff_n40C_1v95: hu_inv_1 (lib.tcl) and the clocked hu_dfxtp_tspc_1 (seqlib.tcl, dispatched on its kind) characterized, merged into one library that OpenSTA reads with no warning, each faster than at tt; a corner library missing a cell with a Liberty view, or mixing in another corner's file, is refused" {
                set corner ff_n40C_1v95
                set ::hv::corners_root [::hv::build_dir test corners]
                file delete -force $::hv::corners_root
                set files {}
                foreach c {hu_inv_1 hu_dfxtp_tspc_1} {
                    ::hv::char_extra $c [list $corner]
                    lappend files [::hv::corner_dir $corner]/${c}__$corner.lib
                    expect {[file exists [lindex $files end]]} "no $corner Liberty of $c"
                }
                set lib [file join $::hv::corners_root hulvet__$corner.lib]
                ::hv::spit $lib [::hv::merge_liberty $files hulvet__$corner]
                set why [::hv::check_sta_read [list $lib]]
                expect {![llength $why]} "OpenSTA on the merged $corner library: [join $why {; }]"
                set text [::hv::slurp $lib]
                expect {[regexp {nom_voltage : 1.95;} $text] && [regexp {nom_temperature : -40;} $text]} "the merged library does not state $corner's conditions"
                # the specify point (0.053 ns, 5 fF): faster at ff -40 C 1.95 V than at tt, rise and fall
                foreach c {hu_inv_1 hu_dfxtp_tspc_1} f $files {
                    set tt [file join $::root cells $c ${c}__tt_025C_1v80.lib]
                    set spec [expr {[::hv::cell_kind $c] eq "seq" ? "seq_specify" : "specify_from_lib"}]
                    set args [expr {$spec eq "seq_specify" ? [list $c] : {}}]
                    regexp {\) = \(([0-9.]+), ([0-9.]+)\)} [::hv::$spec $f {*}$args] -> fr ff
                    regexp {\) = \(([0-9.]+), ([0-9.]+)\)} [::hv::$spec $tt {*}$args] -> tr tf
                    puts "     $c rise/fall at 0.053 ns, 5 fF: $corner $fr / $ff ns, tt $tr / $tf ns"
                    expect {$fr < $tr && $ff < $tf} "$c is not faster at $corner than at tt: $fr/$ff against $tr/$tf ns"
                }
                # damages: the corner's library lacks every other cell with a Liberty view; a
                # tt file among the ff ones has another corner's header
                set refused [catch {::hv::merge_corner $corner} e]
                expect {$refused && [string match "*no Liberty of *hu_nand2_1*" $e]} "a corner library missing cells was merged: $e"
                set mixed [list [lindex $files 0] [file join $::root cells hu_dfxtp_tspc_1 hu_dfxtp_tspc_1__tt_025C_1v80.lib]]
                set refused [catch {::hv::merge_liberty $mixed x} e]
                expect {$refused && [string match "*header differs*" $e]} "a tt file merged into the $corner library: $e"
            }]
        }
        kitxor {
            source [file join $::root lib check kitxor.tcl]
            return [test "no hu cell equals a kit cell (XOR of the diff, poly, li1, met1 core in four orientations against every kit cell of the same diff and poly areas); a kit copy, shifted, mirrored or padded by a site, is caught" {
                set gds [lmap c [::hv::cell_names] { string cat [::hv::ensure_ref $c] / $c.gds }]
                lassign [::hv::check_kitxor $gds] bad rows
                expect {![llength $bad]} [join $bad \n]
                foreach r $rows { puts "     [join $r]" }
                # control: the kit's own cells, copied into build/ only (as drawn, shifted,
                # mirrored, padded by a site), must each be flagged
                foreach {kc mode} {sky130_fd_sc_hd__inv_1 plain sky130_fd_sc_hd__inv_1 shift
                                   sky130_fd_sc_hd__mux2_1 mirror sky130_fd_sc_hd__nand2_1 pad} {
                    set copy [::hv::build_dir test kitcopy_$mode.gds]
                    file mkdir [file dirname $copy]
                    ::hv::run klayout -b -r [file join $::root tests kitcopy.py] \
                        -rd kit=[::hv::pdk]/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds -rd cell=$kc -rd out=$copy -rd mode=$mode
                    lassign [::hv::check_kitxor $copy] bad rows
                    expect {[string match "*equals $kc*" $bad]} "a $mode copy of the kit's $kc was not caught: $rows"
                    puts "     $mode copy of $kc caught: [join $rows]"
                }
            }]
        }
        lvs-size {
            source [file join $::root tests damage.tcl]
            return [test "LVS at the kit setup's size tolerance (1%): the issue's case c-lvs-tolerance (../shared/cases), row by row (W and L just past and inside, gates swapped); W and L of the first device of each model of its cell moved 1.5% past 1%, up and down, fail on sizes alone, 1.5% inside pass" {
                set readme [file join $::root .. shared cases c-lvs-tolerance README.md]
                expect {[file exists $readme]} "[file normalize $readme] is missing: the issue's case (CI lays ../shared beside the clone)"
                set text [::hv::slurp $readme]
                expect {[regexp {(hu_\w+)\s+as\s+built} $text -> cell] && [regexp {changed\s+on\s+one\s+line,\s+`(\S+) } $text -> device]} "$readme names no cell built and no device line"
                set d [::hv::build_dir test lvs]
                file delete -force $d; file mkdir $d
                # the cell as built, extracted here as a check extracts it
                file copy [::hv::ensure_ref $cell]/$cell.mag $d/$cell.mag
                ::hv::check_ext $d $cell
                set sch [::hv::slurp [file join $::root cells $cell $cell.spice]]
                set lvs [list apply {{d cell text} {
                    ::hv::spit $d/schem.spice $text
                    lrange [::hv::check_lvs $d $cell $d/schem.spice] 0 1
                }} $d $cell]
                set n 0
                # the case's rows: | copy | w, l (...) | verdict | or the nets of two pins exchanged
                foreach {- row w l verdict reason} [regexp -all -inline -line {^\| (\w+) \| ([0-9.]+), ([0-9.]+) [^|]*\| (PASS|FAIL)(?:: ([^|]*?))? \|$} $text] {
                    lassign [{*}$lvs [damage_device $sch $device [list w $w l $l]]] ok why
                    ::gate::expect_verdict "case row $row: $device w=$w l=$l ([join $why {, }])" [expr {$verdict eq "PASS"}] $ok
                    if {$reason eq "device sizes differ"} { expect {$why eq [list $reason]} "case row $row: '[join $why {, }]', the case says $reason" }
                    incr n
                }
                foreach {- row a b verdict} [regexp -all -inline -line {^\| (\w+) \| [^|]*the nets of (\S+) and (\S+) exchanged in the body[^|]*\| (PASS|FAIL)[^|]*\|$} $text] {
                    lassign [{*}$lvs [damage_swap_nets $sch $a $b]] ok why
                    ::gate::expect_verdict "case row $row: nets $a and $b exchanged ([join $why {, }])" [expr {$verdict eq "PASS"}] $ok
                    incr n
                }
                expect {$n >= 6} "the case's table gave $n rows"
                puts "     $n rows of the case hold ($cell $device)"
                set firsts [lvs_size_edges $sch $lvs]
                puts "     $cell [join [lmap {dev m} $firsts {string cat $dev " ($m)"}] {, }]: W and L 1.5% past and inside 1%, up and down: [expr {[llength $firsts] * 4}] cases"
            }]
        }
        pin-off {
            return [test "a pin off its track is named in one line" {
                set d [::hv::build_dir test pins]; file mkdir $d
                set mag [::hv::slurp [::hv::build_dir cells hu_inv_1 hu_inv_1.mag]]
                # move A's label 0.1 um left, off the x = 0.51 grid line
                regsub {rlabel locali s 70 143 104 333 0 A} $mag {rlabel locali s 50 143 84 333 0 A} mag2
                expect {$mag2 ne $mag} "the reference's A label moved: update this test"
                ::hv::spit $d/hu_inv_1.mag $mag2
                lassign [hulvet check inv --file $d/hu_inv_1.mag] rc out
                expect {$rc == 1 && [string match "*pin A is not on its plan point*" $out]} $out
                expect {[regexp {grade: (\d+)/100 FAIL} $out -> g] && $g < 100} "a failed pin check must cost points:\n$out"
            }]
        }
        pin-plan {
            return [test "every lab's reference covers its own pin-plan points and admits the router's via on every pin; in every lab, an input label moved to another grid point of its own li1 fails; met1 drawn beside hu_inv_1's A leaves A no access; alone, the check exits 1" {
                foreach n [::hv::lab_names] {
                    set l [::hv::lab $n]
                    if {[dict exists $l block]} continue
                    set c [dict get $l cell]
                    set mag [::hv::slurp [::hv::build_dir cells $c $c.mag]]
                    set plan [::hv::lab_pin_plan $l]
                    set bad [::hv::check_pins [::hv::build_dir cells $c $c.mag] $plan]
                    expect {![llength $bad]} "$n: the reference misses its plan: $bad"
                    # the first pin whose label spans another grid row: shrink the label onto that row
                    set moved ""
                    dict for {pin spec} $plan {
                        lassign $spec dir px py
                        if {![regexp -line "^(rlabel locali (?:s )?)(\\d+) (\\d+) (\\d+) (\\d+) 0 $pin\$" $mag line head x1 y1 x2 y2]} continue
                        foreach r $::T::pin_rows {
                            set ri [expr {round($r / $::T::grid)}]
                            if {abs($r - $py) < 1e-6 || $ri - 6 < $y1 || $ri + 6 > $y2} continue
                            set moved [string map [list $line "$head$x1 [expr {$ri - 6}] $x2 [expr {$ri + 6}] 0 $pin"] $mag]
                            break
                        }
                        if {$moved ne ""} break
                    }
                    if {$moved eq ""} { puts "     $n: no label spans a second grid row (nothing to move)"; continue }
                    set d [::hv::build_dir test pinplan $n]; file mkdir $d
                    ::hv::spit $d/$c.mag $moved
                    set bad [::hv::check_pins $d/$c.mag $plan]
                    expect {[string match "*pin $pin is not on its plan point*" $bad]} "$n: $pin's label off its plan point passed: $bad"
                    puts "     $n: $pin moved off ($px, $py): caught"
                }
                set d [::hv::build_dir test pinplan]; file mkdir $d
                set mag [::hv::slurp [::hv::build_dir cells hu_inv_1 hu_inv_1.mag]]
                # A's label one pitch right: still li1, still on the grid (0.85, ...), not on its plan point
                regsub {rlabel locali s 70 143 104 333 0 A} $mag {rlabel locali s 138 143 172 333 0 A} mag2
                expect {$mag2 ne $mag} "the reference's A label moved: update this test"
                ::hv::spit $d/hu_inv_1.mag $mag2
                set bad [::hv::check_pins $d/hu_inv_1.mag [::hv::lab_pin_plan [::hv::lab inv]]]
                expect {[string match "*pin A is not on its plan point*" $bad]} "a pin off its plan point passed: $bad"
                # met1 drawn beside A's li1: no router via fits on A
                set boxed [string map {"<< metal1 >>\n" "<< metal1 >>\nrect 110 120 138 360\n"} $mag]
                expect {$boxed ne $mag} "hu_inv_1.mag has no metal1 section: update this test"
                ::hv::spit $d/boxed.mag $boxed
                set bad [::hv::check_pins $d/boxed.mag [::hv::lab_pin_plan [::hv::lab inv]]]
                expect {[string match "*pin A cannot be reached by a router*" $bad]} "met1 beside A passed the access check: $bad"
                # run alone, the check says FAIL and exits 1
                ::hv::write_pin_plan [::hv::lab inv] $d/pins.txt
                set out [::hv::run tclsh [file join $::root lib check pins.tcl] $d/hu_inv_1.mag $d/pins.txt]
                expect {$::hv::rc == 1 && [string match "FAIL*" $out]} "pins.tcl alone: rc $::hv::rc: $out"
            }]
        }
        pin-records {
            source [file join $::root lib check lefpins.tcl]
            source [file join $::root tests damage.tcl]
            return [test "every cell with a record (lab or not): each signal pin's li1 label covers its record's point and its committed LEF has an li1 port covering it, at least 0.17 um both ways; a label or a LEF port shrunk to a 0.04 um sliver away from its point and a LEF port moved off are each caught (alone, lefpins.tcl exits 1); the build refuses a pin off its record point or narrower than li1" {
                set d [::hv::build_dir test pinrecords]
                file delete -force $d; file mkdir $d
                set n 0; set fails {}
                foreach rec [lsort [glob [file join $::root cells * cell.tcl]]] {
                    set c [file tail [file dirname $rec]]
                    set r [::hv::cell_record $c]
                    if {![dict exists $r pins] || ![llength [dict get $r pins]]} continue
                    set plan [::hv::lab_pin_plan $r]
                    incr n
                    set rd [::hv::ensure_ref $c]
                    set lef [file join $::root cells $c $c.lef]
                    set bad [::hv::check_pins $rd/$c.mag $plan]
                    lappend bad {*}[::hv::check_lefpins $lef $rd/$c.mag $plan]
                    if {[llength $bad]} { lappend fails "$c: [join $bad {; }]" }
                    # every cell's first pin, damaged as Magic damaged the latch's Q
                    set pin [lindex [dict keys $plan] 0]
                    set y [lindex [dict get $plan $pin] 2]
                    ::hv::spit $d/$c.mag [damage_label_sliver [::hv::slurp $rd/$c.mag] $pin $y]
                    set bad [::hv::check_pins $d/$c.mag $plan]
                    expect {[string match "*pin $pin is not on its plan point*" $bad]} "$c: $pin's label shrunk to a sliver passed: $bad"
                    ::hv::spit $d/$c.lef [damage_lefpin_sliver [::hv::slurp $lef] $pin $y]
                    set bad [::hv::check_lefplan [lindex [::hv::lef_pins $d/$c.lef] 1] $plan]
                    expect {[string match "*LEF pin $pin has no li1 port rect covering*" $bad]} "$c: $pin's LEF port shrunk to a sliver passed: $bad"
                }
                expect {![llength $fails]} [join $fails \n]
                puts "     $n cells with a record checked; each one's first pin shrunk in label and LEF: caught"
                # the build refuses a layout whose pin misses its record (hu::finish) or
                # is narrower than li1 (hu::pin): the latch's Q drawn on its strip's foot
                set src [::hv::slurp [file join $::root cells hu_dlxtp_pulse_1 layout.tcl]]
                set q {hu::pin Q output [expr {$xQ - 0.085}] 0.255 [expr {$xQ + 0.085}] 2.125}
                expect {[string first $q $src] >= 0} "the latch's Q pin line changed: update this test"
                foreach {top why} {0.425 "pin Q is not on its plan point" 0.295 "pin Q's box * is narrower than li1's minimum"} {
                    set m [file join $d foot$top]; file mkdir $m
                    ::hv::spit $m/layout.tcl [string map [list $q [string map [list 2.125 $top] $q]] $src]
                    ::hv::spit $m/gen.tcl "source [file join $::root lib magic draw.tcl]\nif {\[catch {source $m/layout.tcl} e\]} { puts \"HU_ERROR \$e\" }\nquit -noprompt\n"
                    set log [::hv::magic $m/gen.tcl $m {}]
                    expect {[regexp {HU_ERROR ([^\n]*)} $log -> msg] && [string match "*$why*" $msg]} "Q's box up to y $top built: [string range $log end-300 end]"
                    puts "     Q drawn up to y $top: $msg"
                }
                # the whole LEF check on a damaged copy, alone: a port moved off, and a sliver
                set c hu_dlxtp_pulse_1
                set plan [::hv::lab_pin_plan [::hv::cell_record $c]]
                ::hv::spit $d/pins.txt [join [lmap {p s} $plan {join [list $p {*}$s]}] \n]
                set t [::hv::slurp [file join $::root cells $c $c.lef]]
                foreach {what damaged} [list moved [damage_lefpin $t Q] sliver [damage_lefpin_sliver $t Q 1.19]] {
                    ::hv::spit $d/$c.$what.lef $damaged
                    set out [::hv::run tclsh [file join $::root lib check lefpins.tcl] $d/$c.$what.lef [::hv::build_dir cells $c $c.mag] $d/pins.txt]
                    expect {$::hv::rc == 1 && [string match "FAIL*LEF pin Q has no li1 port rect covering its plan point (5.27, 1.19)*" $out]} "lefpins.tcl alone on Q $what: rc $::hv::rc: $out"
                }
            }]
        }
        outline {
            return [test "every cell's reference passes the outline check (layout and LEF); every lab's reference stretched half a site fails it" {
                foreach c [::hv::cell_names] {
                    set r [::hv::ensure_ref $c]
                    set bad [::hv::check_size $r/$c.mag [::hv::getdef [::hv::cell_record $c] sites ""]]
                    lappend bad {*}[::hv::check_lefsize $r/$c.lef] {*}[::hv::check_lefsize [file join $::root cells $c $c.lef]]
                    expect {![llength $bad]} "$c: $bad"
                }
                foreach n [::hv::lab_names] {
                    set l [::hv::lab $n]
                    if {[dict exists $l block]} continue
                    set c [dict get $l cell]
                    set d [::hv::build_dir test outline $n]; file delete -force $d; file mkdir $d
                    # every coordinate at the right edge moves half a site right (boundary, rails, wells, implants)
                    set mag [::hv::slurp [::hv::build_dir cells $c $c.mag]]
                    regexp {FIXED_BBOX 0 0 (\d+) } $mag -> w
                    set w2 [expr {$w + round($::T::site_w / 2 / $::T::grid)}]
                    set out {}
                    foreach line [split $mag \n] {
                        if {[regexp {^(rect|rlabel|string)} $line]} { set line [regsub -all "(^| )${w}( |\$)" $line "\\1${w2}\\2"] }
                        lappend out $line
                    }
                    ::hv::spit $d/$c.mag [join $out \n]
                    ::hv::views $d $c
                    set bad [::hv::check_size $d/$c.mag [dict get $l sites]]
                    expect {[string match "*.50 sites*" $bad]} "$n: a cell half a site wider passed: $bad"
                    expect {[string match "*.50 sites wide*" [::hv::check_lefsize $d/$c.lef]]} "$n: its LEF SIZE passed"
                }
            }]
        }
        alone {
            return [test "each check run alone says FAIL and exits 1 on a broken and2 (drc, kdrc, lvs, sim with the lab's bench, tapdc), PASS and 0 on the reference" {
                set tcl [file join $::root lib check]
                set ref [::hv::build_dir cells hu_and2_1]
                foreach {what mag} [list good $ref/hu_and2_1.mag spacing [file join $::root tests cases and2 li_spacing_cut.mag] \
                                         open [file join $::root tests cases and2 no_inverter_gate_pcon.mag]] {
                    set d [::hv::build_dir test alone $what]
                    file delete -force $d; file mkdir $d
                    file copy $mag $d/hu_and2_1.mag
                    ::hv::views $d hu_and2_1
                    ::hv::check_ext $d hu_and2_1
                    set runs [dict create \
                        drc [list $tcl/drc.tcl $d hu_and2_1 hu_inv_1] kdrc [list $tcl/kdrc.tcl $d hu_and2_1 hu_inv_1] \
                        lvs [list $tcl/lvs.tcl $d hu_and2_1 [file join $::root cells hu_and2_1 hu_and2_1.spice]] \
                        sim [list $tcl/sim.tcl $d and2]]
                    set want [dict create good {drc 0 kdrc 0 lvs 0 sim 0} spacing {drc 1 kdrc 1} open {lvs 1 sim 1}]
                    dict for {check rc} [dict get $want $what] {
                        set out [::hv::run tclsh {*}[dict get $runs $check]]
                        expect {$::hv::rc == $rc} "$check alone on $what: exit $::hv::rc, wanted $rc:\n$out"
                        expect {[regexp -line [expr {$rc ? {^FAIL} : {^PASS}}] $out]} "$check alone on $what says:\n$out"
                    }
                }
                # the tap with an li1 strip from rail to rail: current flows, tapdc alone says FAIL
                source [file join $::root tests damage.tcl]
                set d [::hv::build_dir test alone tap]
                file delete -force $d; file mkdir $d
                foreach {what rc} {good 0 short 1} {
                    set t [::hv::slurp [::hv::build_dir cells hu_tap_1 hu_tap_1.mag]]
                    if {$what eq "short"} { set t [mag_add $t locali {20 0 54 476}] }
                    file delete -force $d; file mkdir $d
                    ::hv::spit $d/hu_tap_1.mag $t
                    ::hv::views $d hu_tap_1
                    ::hv::check_ext $d hu_tap_1
                    set out [::hv::run tclsh $tcl/tapdc.tcl $d hu_tap_1]
                    expect {$::hv::rc == $rc} "tapdc alone on the $what tap: exit $::hv::rc, wanted $rc: $out"
                }
            }]
        }
        sweep-rules {
            return [test "lab ccs_sweep's rules can fail: a table whose only CLA-larger row is the library's (lib) fails the CLA-larger rule" {
                source [file join $::root labs ccs_sweep sweep.tcl]
                # every row clean; tp by name so the choice is the fastest
                proc row {tp} { dict create drc_slice 0 drc_mux {} lvs PASS worst [dict create settled 1 tp_ps $tp] }
                set d {}; set tp 500
                foreach {name v} $::sw::variants { dict set d $name [row [expr {$name eq "c2ps1" ? 100 : [incr tp]}]] }
                set r [::sw::rules $d $::sw::variants]
                set fails [lmap {p m} $r {expr {$p ? [continue] : $m}}]
                expect {![llength $fails]} "the committed sizings fail on a clean table: $fails"
                set equal {e1 {{1 0.42} {1 0.42}} e2 {{2 0.42} {2 0.42}} e4 {{4 0.42} {4 0.42}} e1p {{1 0.575} {1 0.575}} \
                           e2p {{2 0.575} {2 0.575}} c2ps1 {{1 0.42} {1 0.42}} lib {{2 0.42} lib}}
                set fails [lmap {p m} [::sw::rules $d $equal] {expr {$p ? [continue] : $m}}]
                expect {[llength $fails] == 1 && [string match "a CLA-larger*" [lindex $fails 0]]} "equal sizings plus lib: $fails"
            }]
        }
        specify {
            source [file join $::root lib check specify.tcl]
            source [file join $::root lib hulvet views.tcl]
            source [file join $::root tests damage.tcl]
            return [test "every specify line of every cell equals its tt Liberty read independently (lib/check/specify.tcl); the writer's lines for a hand-made Liberty with two groups per arc are the hand-worked ones; a swapped edge, a halved setup, a doubled hold, the third row for the stated slew, a sense, a missing line and one group read alone are caught" {
                lassign [::lc::check_cells [::hv::cell_names]] n bad
                expect {![llength $bad]} [join $bad \n]
                puts "     $n cells' specify blocks equal their Liberty"
                expect {$n > 0} "no cell was checked"
                set case [file join $::root tests cases specify]
                set lib $case/hu_when_2__tt_025C_1v80.lib
                set want [lmap l [regexp -all -inline -line {^\s*\(.*;$} [::hv::slurp $case/hu_when_2.v]] {string trim $l}]
                set got [lmap l [split [::hv::specify_from_lib $lib] \n] {string trim $l}]
                expect {$got eq $want} "the writer on $lib: [join $got { }], by hand: [join $want { }]"
                set why [::lc::check_specify $case/hu_when_2.v $lib hu_when_2]
                expect {![llength $why]} [join $why \n]
                set d [::hv::build_dir test damage specify]
                file delete -force $d; file mkdir $d
                foreach {cell what damage} {
                    hu_inv_1 "(fall, rise) for (rise, fall)" {damage_specify $v "(A => Y)" swap}
                    hu_dfxtp_tspc_1 "CLK->Q (fall, rise)" {damage_specify $v "(posedge CLK => (Q +: D))" swap}
                    hu_dfxtp_tspc_1 "setup halved" {damage_specify $v "\$setuphold(posedge CLK, D" scale 0 0.5}
                    hu_dfxtp_mstg_1 "hold doubled" {damage_specify $v "\$setuphold(posedge CLK, D" scale 1 2}
                    hu_dfrtp_tspc_1 "recovery and removal swapped" {damage_specify $v "\$recrem(posedge RESET_B, posedge CLK" swap}
                    hu_dfrtp_tspc_1 "the clear arc left out" {regsub -line {^.*\(negedge RESET_B.*\n} $v ""}
                    hu_dlxtp_pulse_1 "D->Q (fall, rise)" {damage_specify $v "(D => Q)" swap}
                    hu_pgen_1 "the slew index's third row (0.0402 ns) for 0.053 ns: 0.1371" {damage_specify [damage_specify $v "(posedge CLK => (P +: 1'b1))" scale 0 0.97] "(posedge CLK => (P +: 1'b1))" scale 1 0.97}
                    hu_fa_tg_1 "a delay 1% off" {damage_specify $v "(B => COUT)" scale 1 1.01}
                    hu_fa_tg_1 "a non_unate arc as =>" {string map {"(A *> SUM)" "(A => SUM)"} $v}
                    hu_when_2 "the first group alone" {damage_specify $v "(A *> Y)" scale 1 [expr {0.0992 / 0.1292}]}
                    hu_when_2 "the smaller group of each edge" {damage_specify [damage_specify $v "(A *> Y)" scale 0 [expr {0.1452 / 0.186}]] "(A *> Y)" scale 1 [expr {0.0992 / 0.1292}]}
                } {
                    set dir [expr {$cell eq "hu_when_2" ? $case : [file join $::root cells $cell]}]
                    set v [::hv::slurp $dir/$cell.v]
                    set damaged [eval $damage]
                    expect {$damaged ne $v} "$cell, $what: the damage changed nothing"
                    ::hv::spit $d/$cell.v $damaged
                    set why [::lc::check_specify $d/$cell.v $dir/${cell}__tt_025C_1v80.lib $cell]
                    expect {[llength $why]} "$cell, $what: not caught"
                    puts "     $cell, $what: caught ([lindex $why 0])"
                }
            }]
        }
        seqcheck {
            set cell $lab
            source [file join $::root lib check seqcheck.tcl]
            source [file join $::root tests damage.tcl]
            return [test "$cell: every entry type of its tt Liberty within tolerance of an independent ngspice sweep of its extraction (lib/check/seqcheck.tcl); a halved setup, a doubled hold, swapped rise/fall constraints and delays, a halved pulse width, a changed timing_sense each caught" {
                set lib [::hv::slurp [file join $::root cells $cell ${cell}__tt_025C_1v80.lib]]
                lassign [::sq::measure $cell] figures wall
                lassign [::sq::judge $lib $cell $figures] lines bad
                foreach l $lines { puts "     $l" }
                expect {![llength $bad]} [join $bad \n]
                # damaged copies of the Liberty, judged on the same sweep: each entry
                # type the cell has, with a value large enough for its tolerance
                set kind [lindex [::sq::cell_info $lib $cell] 0]
                set damages [dict get {
                    ff {setup_rising fall_constraint 0.5 "" "setup halved"
                        hold_rising rise_constraint 2 "" "hold doubled"
                        setup_rising rise_constraint 1 fall_constraint "setup rise and fall swapped"
                        hold_rising rise_constraint 1 fall_constraint "hold rise and fall swapped"
                        rising_edge cell_rise 1 cell_fall "CLK->Q rise and fall swapped"
                        rising_edge fall_transition 2 "" "a transition doubled"
                        "" min_pulse_width_high 0.5 "" "min_pulse_width_high halved"
                        "" min_pulse_width_low 2 "" "min_pulse_width_low doubled"
                        rising_edge "sense non_unate" 1 "sense positive_unate" "CLK->Q given as positive_unate"}
                    latch {setup_falling fall_constraint 0.5 "" "setup halved"
                        setup_falling rise_constraint 1 fall_constraint "setup rise and fall swapped"
                        hold_falling rise_constraint 1 fall_constraint "hold rise and fall swapped"
                        rising_edge cell_rise 1 cell_fall "GATE->Q rise and fall swapped"
                        combinational cell_fall 0.5 "" "D->Q fall halved"
                        "" min_pulse_width_high 0.5 "" "min_pulse_width_high halved"
                        combinational "sense positive_unate" 1 "sense negative_unate" "D->Q given as negative_unate"}
                    pgen {combinational_rise cell_rise 0.5 "" "CLK->P halved"
                        combinational_rise rise_transition 2 "" "its transition doubled"
                        combinational_rise "sense positive_unate" 1 "sense negative_unate" "CLK->P given as negative_unate"}
                } $kind]
                if {[regexp {timing_type : clear;} $lib]} {
                    lappend damages removal_rising rise_constraint 2 "" "removal doubled" clear cell_fall 0.5 "" "the clear's delay halved" \
                        clear "sense positive_unate" 1 "sense negative_unate" "the clear given as negative_unate"
                }
                # min for max: a pulse width written as the narrower of writing 1 and
                # writing 0, where the sweep tells them apart by more than its tolerance
                dict for {key f} $figures {
                    lassign $f fig why runs
                    if {![string match min_pulse_width* [lindex $key 0]] || [llength $runs] != 2} continue
                    set narrow [tcl::mathfunc::min {*}[lmap r $runs {lindex $r 0}]]
                    if {$fig - $narrow <= $::sq::con_tol + $::sq::step} {
                        puts "     [lindex $key 0]: writing 1 and 0 within [format %.0f [expr {($fig - $narrow) * 1e3}]] ps, min for max not told apart"
                        continue
                    }
                    regexp "[lindex $key 0] : (\[0-9.\]+);" $lib -> now
                    lappend damages "" [lindex $key 0] [expr {$narrow / $now}] "" "[lindex $key 0] the narrower of writing 1 and 0 (min for max)"
                }
                foreach {type tab factor tab2 what} $damages {
                    set damaged [damage_lib $lib $type $tab $factor $tab2]
                    lassign [::sq::judge $damaged $cell $figures] - why
                    expect {[llength $why]} "$what: not caught"
                    puts "     $what: caught ([lindex $why 0])"
                }
            }]
        }
        views-tolerance {
            source [file join $::root lib check views.tcl]
            return [test "the views check holds every Liberty entry to its own quantity's tolerance: hu_inv_1's smallest cell_fall 1% off is caught (the old table-wide 0.1%-of-largest allowance passed it)" {
                set lib [::hv::slurp [file join $::root cells hu_inv_1 hu_inv_1__tt_025C_1v80.lib]]
                expect {[::hv::lib_difference $lib $lib] eq ""} "the committed Liberty differs from itself"
                regexp {cell_fall \("del_7x7"\) \{[^\}]*?values\(([^;]*)\);} $lib -> table
                set vals [regexp -all -inline {[0-9.]+(?:e-?[0-9]+)?} $table]
                set small [tcl::mathfunc::min {*}$vals]; set big [tcl::mathfunc::max {*}$vals]
                set moved [format %.6g [expr {$small * 1.01}]]
                expect {$small * 0.01 < 1e-3 * $big} "the damage is not inside the old allowance: update this test"
                set i [string first $table $lib]
                set t2 [string map [list $small $moved] $table]
                set damaged [string replace $lib $i [expr {$i + [string length $table] - 1}] $t2]
                expect {$damaged ne $lib} "the damage changed nothing"
                set why [::hv::lib_difference $damaged $lib]
                expect {[string match "cell_fall *" $why]} "a cell_fall entry 1% off passed: '$why'"
            }]
        }
        views-case {
            source [file join $::root lib check specify.tcl]
            source [file join $::root tests damage.tcl]
            return [test "the issue's case c-views-independent (../shared/cases): every specify line and flop constraint it names equals its independent expected value (specify to 5e-5 ns, constraints within 10 ps); a swapped edge, a halved setup and a doubled one are caught" {
                set readme [file join $::root .. shared cases c-views-independent README.md]
                expect {[file exists $readme]} "[file normalize $readme] is missing: the issue's case (CI lays ../shared beside the clone)"
                lassign [views_case $::root $readme] n bad
                expect {![llength $bad]} [join $bad \n]
                expect {$n >= 7} "the case's tables gave $n rows"
                puts "     $n rows of the case hold"
                # damaged copies of the files the case names
                set d [::hv::build_dir test views-case]
                foreach {what file damage} {
                    "hu_inv_1 (A => Y) as (fall, rise)" cells/hu_inv_1/hu_inv_1.v {damage_specify $t "(A => Y)" swap}
                    "hu_dfxtp_tspc_1 setup halved" cells/hu_dfxtp_tspc_1/hu_dfxtp_tspc_1__tt_025C_1v80.lib {damage_lib $t setup_rising fall_constraint 0.5}
                    "hu_dfxtp_tspc_1 setup doubled" cells/hu_dfxtp_tspc_1/hu_dfxtp_tspc_1__tt_025C_1v80.lib {damage_lib $t setup_rising fall_constraint 2}
                } {
                    file delete -force $d
                    file mkdir $d
                    file copy [file join $::root cells] [file join $d cells]
                    set t [::hv::slurp [file join $d $file]]
                    ::hv::spit [file join $d $file] [eval $damage]
                    lassign [views_case $d $readme] - bad
                    expect {[llength $bad]} "$what: not caught"
                    puts "     $what: caught ([lindex $bad 0])"
                }
                file delete -force $d
            }]
        }
        libentries {
            set cell $lab
            source [file join $::root lib check libentries.tcl]
            source [file join $::root tests damage.tcl]
            return [test "$cell: internal power, pin capacitance, max_capacitance and leakage of its committed Liberty (tt, ss) within tolerance of an ngspice run of its own (lib/check/libentries.tcl); every internal_power table doubled, every pin capacitance doubled, every leakage doubled (each file) and max_capacitance taken from the fastest edge (one file, where that moves it 6% or more) each caught" {
                # its own decks: lib-entries-case runs on some of the same cells at the same time
                set ::le::work [::hv::build_dir test libentries-runs]
                set cache {}
                unset -nocomplain shown
                set d [::hv::build_dir test damage libentries $cell]
                file delete -force $d; file mkdir $d
                foreach f [lsort [glob [file join $::root cells $cell ${cell}__*.lib]]] {
                    set name [file tail $f]
                    lassign [::le::check_file $f cache] lines bad
                    foreach l $lines { puts "     $name: $l" }
                    expect {![llength $bad]} [join $bad \n]
                    # damaged copies (the committed files are never touched), judged on
                    # the same runs; the max_capacitance copy has runs of its own
                    set t [::hv::slurp $f]
                    foreach {what damage found} {
                        "every internal_power table doubled" {damage_libtables [damage_libtables $t rise_power 2] fall_power 2} "internal power per cycle"
                        "every pin capacitance doubled" {damage_libattrs $t {(?:rise_|fall_)?capacitance} 2} "the charge over its edge"
                        "every leakage doubled" {damage_libattrs $t {value|cell_leakage_power} 2} "leakage"
                        "max_capacitance from the fastest edge" {damage_libmaxcap_fastest $t} "at max_capacitance"
                    } {
                        if {[catch {eval $damage} damaged]} { puts "     $name, $what: nothing to damage ($damaged)"; continue }
                        if {$found eq "at max_capacitance"} {
                            # its own runs: shown on one file of the cell
                            if {[info exists shown]} { puts "     $name, $what: shown on $shown"; continue }
                            # where the fastest edge's load is within 6% of the slowest's, the
                            # slowest edge there stays within what a 3% tolerance can tell
                            set moved [tcl::mathfunc::max 1.0 {*}[lmap {- a} [regexp -all -inline {max_capacitance : ([0-9.eE+-]+);} $t] {- b} [regexp -all -inline {max_capacitance : ([0-9.eE+-]+);} $damaged] {expr {$b / $a}}]]
                            if {$moved < 1.06} { puts [format "     %s, %s: moves it %.1f%% (not required to be caught)" $name $what [expr {100 * ($moved - 1)}]]; continue }
                        }
                        expect {$damaged ne $t} "$name, $what: the damage changed nothing"
                        ::hv::spit $d/$name $damaged
                        lassign [::le::check_file $d/$name cache] - why
                        set hit [lsearch -inline -glob $why "*$found*"]
                        expect {$hit ne ""} "$name, $what: not caught[expr {[llength $why] ? " as such ([lindex $why 0])" : ""}]"
                        puts "     $name, $what: caught ($hit)"
                        if {$found eq "at max_capacitance"} { set shown $name }
                    }
                }
            }]
        }
        lib-entries-case {
            source [file join $::root lib check libentries.tcl]
            source [file join $::root tests damage.tcl]
            return [test "the issue's case c-lib-entries (../shared/cases): internal power per cycle, pin capacitance and the slowest edge at max_capacitance of every row hold in the committed tt Liberty and in lib/check/libentries.tcl's own runs; copies with every internal_power table doubled, every max_capacitance from the fastest edge and every pin capacitance doubled are each caught; the case's fastest-edge loads and their slowest edges are reproduced; the check alone exits 1 on a damaged file" {
                set readme [file join $::root .. shared cases c-lib-entries README.md]
                expect {[file exists $readme]} "[file normalize $readme] is missing: the issue's case (CI lays ../shared beside the clone)"
                # its own decks: libentries:CELL runs on the same cells at the same time
                set ::le::work [::hv::build_dir test lib-entries-case-runs]
                set cache {}
                lassign [lib_entries_case $::root $readme cache] n bad lines
                foreach l $lines { puts "     $l" }
                expect {![llength $bad]} [join $bad \n]
                expect {$n >= 12} "the case's tables gave $n rows"
                set cells [lsort -unique [regexp -all -inline {hu_\w+_\d+} [::hv::slurp $readme]]]
                set d [::hv::build_dir test lib-entries-case]
                foreach {what damage} {
                    "every internal_power table doubled" {damage_libtables [damage_libtables $t rise_power 2] fall_power 2}
                    "every max_capacitance from the fastest edge" {damage_libmaxcap_fastest $t}
                    "every pin capacitance doubled" {damage_libattrs $t {(?:rise_|fall_)?capacitance} 2}
                } {
                    file delete -force $d
                    foreach c $cells {
                        set f [file join cells $c ${c}__tt_025C_1v80.lib]
                        set t [::hv::slurp [file join $::root $f]]
                        ::hv::spit [file join $d $f] [eval $damage]
                    }
                    lassign [lib_entries_case $d $readme cache] - bad
                    expect {[llength $bad]} "$what: not caught"
                    puts "     $what: caught ([lindex $bad 0])"
                }
                # the loads the case gives for a max_capacitance from the fastest edge, and
                # the slowest edge there
                set text [::hv::slurp $readme]
                set stated [regexp -all -inline {(hu_\w+)'s\s+(?:would\s+be\s+)?([0-9.]+)\s+pF,\s+(?:where\s+its\s+slowest\s+edge\s+is\s+)?([0-9.]+)\s+ns} $text]
                expect {[llength $stated] >= 8} "the case states no fastest-edge load"
                foreach {- cell mc edge} $stated {
                    set f [file join cells $cell ${cell}__tt_025C_1v80.lib]
                    set damaged [damage_libmaxcap_fastest [::hv::slurp [file join $::root $f]]]
                    regexp {max_capacitance : ([0-9.eE+-]+);} $damaged -> got
                    expect {abs($got - $mc) <= 1e-4 * $mc} "$cell: the damage gives max_capacitance $got pF, the case $mc"
                    ::hv::spit [file join $d $f] $damaged
                    lassign [::le::measure [file join $d $f] cache {} maxcap] info arcs plan runs
                    lassign [::le::slowest [lindex $arcs 0] $plan $runs [lindex [dict keys [dict get $info outs]] 0]] t which
                    puts [format "     %s at the fastest edge's %s pF: the slowest edge %.3f ns (%s), the case %s" $cell $mc $t $which $edge]
                    expect {abs($t - $edge) <= [dict get $::le::tol maxcap] * $edge} "$cell at $mc pF: the check's slowest edge $t ns, the case's $edge"
                }
                # the check alone, on the last of them
                set out [::hv::run tclsh [file join $::root lib check libentries.tcl] [file join $d $f]]
                expect {$::hv::rc == 1 && [regexp -line {^FAIL .*max_capacitance} $out]} "tclsh lib/check/libentries.tcl on $f with the fastest edge's max_capacitance: exit $::hv::rc\n$out"
                file delete -force $d
            }]
        }
        lib-states {
            source [file join $::root lib check libstates.tcl]
            source [file join $::root tests damage.tcl]
            return [test "Liberty input states: the issue's case points (../shared/cases/c-lib-states) are not more than 10% faster in the table than measured, and every input state of every arc in every logic cell's committed Liberty is held by one timing group with its when and sense; an arc's groups collapsed into one and a table cut below 0.9 x a measured point are each caught" {
                set rows [::ls::read_points $::ls::points_default]
                lassign [::ls::check_points $::root $rows] bad lines
                foreach l $lines { puts "     $l" }
                expect {![llength $bad]} [join $bad \n]
                set d [::hv::build_dir test libstates]
                file delete -force $d; file mkdir $d
                lassign [::ls::check_all $d] bad n
                expect {![llength $bad]} [join $bad \n]
                puts "     $n Liberty files of logic cells: every input state of every arc held by one timing group"
                # damaged copies (the committed files are never touched): the first row's
                # arc collapsed into one group without when, as the old writer wrote it;
                # and the table of the group timing that row's state cut to 0.8 x measured
                lassign [lindex $rows 0] lib rel out others edge slew load table measured
                lassign [::ls::check_point $::root [lindex $rows 0]] ok text value when sense
                set cell [lindex [file split $lib] end-1]
                set lt [::hv::slurp [file join $::root $lib]]
                set from [string first "pin (\"$out\")" $lt]
                set collapsed [string replace $lt $from end [damage_collapse_states [string range $lt $from end] $rel]]
                set head "related_pin : \"$rel\";\n                timing_sense : $sense;\n[expr {$when eq "" ? "" : "                when : \"$when\";\n"}]"
                set at [string first $head $lt $from]
                expect {$at >= 0} "$lib holds no timing group '$head'"
                set cut [damage_libscale $lt $at $table [expr {0.8 * $measured / $value}]]
                foreach {what damaged by} [list "$rel -> $out collapsed into one group" $collapsed states "$table of $rel -> $out with $others cut to 0.8 x measured" $cut points] {
                    set root [file join $d [string map {" " _ ">" "" "." _} $what]]
                    file mkdir [file dirname [file join $root $lib]]
                    ::hv::spit [file join $root $lib] $damaged
                    lassign [::ls::check_points $root [list [lindex $rows 0]]] bad
                    lassign [::ls::states [file join [::hv::cells_dir] $cell $cell.v] $cell $d] ins st
                    set bad2 [::ls::check_states [file join $root $lib] $cell $ins $st]
                    set found [expr {$by eq "states" ? $bad2 : $bad}]
                    expect {[llength $found]} "$what in $lib was not caught by the $by check"
                    puts "     $what: caught by the $by check ([lindex $found 0])"
                }
            }]
        }
        energy-supplies {
            source [file join $::root lib check energy.tcl]
            return [test "energy counts every supply (inputs driven by real inverters): hu_mux2_tg_1 S->X draws most of its energy through its drivers, not its VPWR; input capacitance is gate charge alone (hu_fa_tg_1 A: the least of its input states)" {
                foreach {lab what} {tg_mux mux fa_tg fa} {
                    set l [::hv::lab $lab]; set c [dict get $l cell]
                    set d [::hv::build_dir test energy $lab]
                    file delete -force $d; file mkdir $d
                    file copy [::hv::build_dir cells $c $c.mag] $d/$c.mag
                    ::hv::check_ext $d $c
                    set truth [::hv::truth_table [file join $::root cells $c $c.v] $c $d]
                    lassign [dict get $l arc] in out
                    set res [::hv::run_bench $d energy tt_025C_1v80 [list $d/${c}_pex.spice] \
                        [list [::hv::energy_fragment $d/${c}_pex.spice $c $truth 1.8 [dict get $l bench] $in $out]]]
                    set f [::hv::energy_figures $res 1.8]
                    puts [format "     %s %s->%s: %.2f fJ per transition, %.2f of it from VPWR; Cin %.2f fF" $c $in $out \
                        [dict get $f energy_fj] [dict get $f energy_vpwr_fj] [dict get $f cin_ff]]
                    if {$what eq "mux"} {
                        # the old figure was the VPWR share alone
                        expect {[dict get $f energy_fj] > 2 * [dict get $f energy_vpwr_fj]} "the drivers' share is missing: $f"
                    } else {
                        set qs [lmap k [dict keys $res e_qin_*] {expr {abs([dict get $res $k]) / 1.8e-15}}]
                        expect {[llength $qs] == 4 && abs([dict get $f cin_ff] - [tcl::mathfunc::min {*}$qs]) < 1e-9} "Cin is not the least state's: $qs"
                        expect {[tcl::mathfunc::max {*}$qs] > 1.2 * [dict get $f cin_ff]} "no state charges the load through the pin: $qs"
                    }
                }
            }]
        }
        bad-mag {
            return [test "a .mag that does not load: one line, no traceback" {
                set d [::hv::build_dir test bad]; file mkdir $d
                ::hv::spit $d/hu_inv_1.mag "this is not a magic file\n"
                lassign [hulvet check inv --file $d/hu_inv_1.mag] rc out
                expect {$rc == 2 && [llength [split [string trim $out] \n]] == 1 && ![string match "*while executing*" $out]} $out
            }]
        }
        errors {
            return [test "the command line: a missing lab, a missing tool, --file without a value or with a folder, an unknown option, --help, a symlinked hulvet, a failed start, --force keeping a dated copy, hulvet magic, the 10 s heartbeat, a wrong kit root (PDK_ROOT=nokit: make setup, make ref, make report, make sequentials, make check-views, hulvet check): one line each, no traceback" {
                lassign [hulvet check nosuchlab] rc out
                expect {$rc == 2 && [string match "hulvet: no lab*" $out]} $out
                set path $::env(PATH)
                set ::env(PATH) [file dirname [auto_execok tclsh]]
                lassign [hulvet check inv --file [::hv::build_dir cells hu_inv_1 hu_inv_1.mag]] rc out
                # a start that fails (no magic) leaves no work/LAB behind
                set wd [file join $::env(HULVET_WORK) errors]
                file delete -force $wd
                set ::env(HULVET_WORK) $wd
                lassign [hulvet start inv] rc2 out2
                set ::env(PATH) $path
                expect {$rc == 2 && [string match "hulvet: * is not installed*" $out]} $out
                expect {$rc2 == 2 && ![file exists $wd/inv]} "a failed start left work/inv: $rc2 $out2"
                foreach {args want} {
                    {check inv --file}          "hulvet: --file needs*"
                    {check inv --bogus}         "hulvet: '--bogus' is not an option*"
                    {check}                     "hulvet check needs a lab*"
                    {frobnicate inv}            "hulvet: no command*"
                } {
                    lassign [hulvet {*}$args] rc out
                    expect {$rc == 2 && [string match $want $out] && ![string match "*while executing*" $out]} "hulvet $args: $rc $out"
                }
                lassign [hulvet check inv --file $::root] rc out
                expect {$rc == 2 && [string match "hulvet: --file * is a folder*" $out]} $out
                foreach args {{--help} {help} {check --help} {check inv --help}} {
                    lassign [hulvet {*}$args] rc out
                    expect {$rc == 0 && [string match "usage: hulvet*check LAB*" $out]} "hulvet $args: $rc $out"
                }
                # through a symlink, as on PATH
                set link [::hv::build_dir test hulvet-link]
                file mkdir [file dirname $link]; file delete $link; file link -symbolic $link [file join $::root bin hulvet]
                set out [::hv::run tclsh $link list]
                expect {!$::hv::rc && [regexp -line {^inv } $out]} "hulvet through a symlink: $out"
                # --force keeps the old work as a dated copy
                lassign [hulvet start inv] rc out
                ::hv::spit $wd/inv/mine.txt keep
                lassign [hulvet start inv --force] rc out
                set kept [glob -nocomplain $wd/inv.*/mine.txt]
                expect {$rc == 0 && [llength $kept] == 1} "--force kept no dated copy: $out"
                lassign [hulvet magic inv --print] rc out
                expect {$rc == 0 && [string match "*magic -rcfile */sky130A.magicrc hu_inv_1.mag*" $out]} "hulvet magic: $out"
                # while grading, a tool silent for more than 10 s is announced, and its exit code kept
                set f [::hv::build_dir test heartbeat.tcl]
                ::hv::spit $f "source [list [file join $::root lib hulvet base.tcl]]\nset ::hv::heartbeat 1\nputs \"out=\[::hv::run sh -c {sleep 11; echo done; exit 3}\] rc=\$::hv::rc\""
                set out [::hv::run tclsh $f]
                expect {[string match "*sh still running (10 s)*out=done rc=3*" $out]} "no heartbeat: $out"
                # a wrong kit root: one line naming PDK_ROOT, exit 2 (make's for a failed recipe)
                set kit $::env(PDK_ROOT)
                set ::env(PDK_ROOT) nokit
                # (the report targets too: with no kit they once wrote reports/ with rows missing and exited 0)
                foreach cmd [list [list make -s -C $::root setup] [list make -s -C $::root ref LAB=inv] \
                        [list make -s -C $::root report] [list make -s -C $::root sequentials] [list make -s -C $::root check-views] \
                        [list tclsh [file join $::root bin hulvet] check inv --file [::hv::build_dir cells hu_inv_1 hu_inv_1.mag]]] {
                    lassign [command {*}$cmd] rc out
                    set named [lsearch -all -inline [split $out \n] *PDK_ROOT*]
                    expect {$rc == 2 && [llength $named] == 1 && ![regexp {while executing|invoked from within} $out]} "PDK_ROOT=nokit $cmd: exit $rc:\n$out"
                }
                set ::env(PDK_ROOT) $kit
            }]
        }
        views {
            set cell $lab
            source [file join $::root lib check views.tcl]
            source [file join $::root lib check sta.tcl]
            source [file join $::root lib check lefpins.tcl]
            set bad [test "$cell: committed LEF, Liberty and specify equal a regeneration; LEF matches the layout; OpenSTA reads the Liberty" {
                set bad [::hv::check_views $cell]
                lappend bad {*}[::hv::check_lefpins [file join $::root cells $cell $cell.lef] [::hv::build_dir cells $cell $cell.mag]]
                set libs [glob -nocomplain [file join $::root cells $cell *.lib]]
                if {[llength $libs]} { lappend bad {*}[::hv::check_sta_read $libs] }
                expect {![llength $bad]} [join $bad \n]
            }]
            set tt [file join $::root cells $cell ${cell}__tt_025C_1v80.lib]
            if {[file exists $tt] && [regexp {cell_rise} [::hv::slurp $tt]]} {
                incr bad [test "damage: $cell's Liberty with a delay halved is caught by the re-simulation" {
                    source [file join $::root tests damage.tcl]
                    set d [::hv::build_dir test damage libdelay $cell]
                    file delete -force $d; file mkdir $d
                    foreach f [glob -directory [file join $::root cells $cell] *.lef *.lib *.v] { file copy $f $d }
                    ::hv::spit $d/[file tail $tt] [damage_libdelay [::hv::slurp $tt]]
                    set why [::hv::compare_views $d [::hv::build_dir cells $cell views]]
                    expect {[string match "*re-simulated arc*" $why]} "not caught: $why"
                }]
            }
            return [expr {$bad > 0}]
        }
        damage {
            source [file join $::root tests damage.tcl]
            lassign [split $job :] - kind cell a b
            set lab [dict get [::hv::cell_lab_of $cell] name]
            set d [::hv::build_dir test damage $kind $cell]
            file delete -force $d; file mkdir $d
            set mag [::hv::slurp [::hv::build_dir cells $cell $cell.mag]]
            set must [dict get {spacing {{Magic DRC} {KLayout DRC}} contact {LVS {function tt}} cut {LVS {function tt}} swap {} lefpin {}} $kind]
            if {$kind eq "lefpin"} {
                return [test "damage: $cell's LEF pin $a moved off its shape is caught by the LEF check" {
                    source [file join $::root lib check lefpins.tcl]
                    ::hv::spit $d/$cell.lef [damage_lefpin [::hv::slurp [file join $::root cells $cell $cell.lef]] $a]
                    set why [::hv::check_lefpins $d/$cell.lef [::hv::build_dir cells $cell $cell.mag]]
                    expect {[string match "*pin $a*off*" $why]} "not caught: $why"
                }]
            }
            return [test "damage: $kind [concat $a $b] in $cell is caught ([expr {$kind eq "swap" ? "LVS or function" : [join $must {, }]}])" {
                set damaged [switch $kind {
                    spacing { damage_spacing $mag }
                    contact { damage_contact $mag }
                    cut     { damage_cut $mag $a }
                    swap    { damage_swap $mag $a $b }
                }]
                expect {$damaged ne $mag} "the damage changed nothing"
                ::hv::spit $d/$cell.mag $damaged
                lassign [hulvet check $lab --file $d/$cell.mag] rc out
                expect {$rc == 1} "graded as passing:\n$out"
                if {$kind eq "swap"} {
                    expect {[verdict $out LVS] eq "FAIL" || [verdict $out "function tt"] eq "FAIL"} "neither LVS nor function failed:\n$out"
                }
                foreach step $must { expect {[verdict $out $step] eq "FAIL"} "'$step' did not fail:\n$out" }
            }]
        }
        cdl {
            set cell $lab
            source [file join $::root lib check cdl.tcl]
            if {$file eq "damage"} {
                return [test "damage: $cell's CDL with the nfet's L or the pfet's W 1.5% off (just past netgen's 1%) or the nfet's gate on VGND is caught (regeneration differs, LVS fails); the cell checked as one without a schematic has its devices named; LVS against its CDL holds W and L to 1% (the first device of each model 1.5% past, up and down, fails on sizes alone, 1.5% inside passes)" {
                    source [file join $::root tests damage.tcl]
                    set cdl [::hv::slurp [file join $::root cells $cell $cell.cdl]]
                    foreach {tag model key arg want} {
                        l    nfet_01v8     l    1.015 "*device sizes differ*"
                        w    pfet_01v8_hvt w    1.015 "*device sizes differ*"
                        gate nfet_01v8     gate VGND  "*LVS of the extraction*"
                    } {
                        set damaged [damage_cdl_device $cdl $model $key $arg]
                        set copy [::hv::build_dir test damage cdl ${cell}_$tag.cdl]
                        file mkdir [file dirname $copy]
                        ::hv::spit $copy $damaged
                        set bad [join [::hv::check_cdl $cell $copy] \n]
                        expect {[string match "*differs from a regeneration*" $bad]} "$tag: the regeneration check passed it:\n$bad"
                        expect {[string match $want $bad]} "$tag: LVS passed it:\n$bad"
                        puts "     $model $key [expr {$key eq "gate" ? "on $arg" : "x $arg"}]: caught"
                    }
                    set dir [::hv::build_dir test damage cdl ${cell}_free]
                    file mkdir $dir
                    set bad [::hv::cdl_device_free $cell $dir]
                    expect {[string match "*holds * devices but it has no schematic*" $bad]} "$cell checked as a cell without a schematic passed: $bad"
                    # the CDL check's LVS at the size tolerance (1%: the extraction's kit
                    # devices set it, the CDL setup's own tolerance line does not)
                    set d [::hv::build_dir test damage cdl $cell.edges]
                    file mkdir $d
                    set layout [::hv::cdl_extract $cell $d/ext]
                    set lvs [list apply {{cell layout d text} { lrange [::hv::cdl_netgen $cell $layout $text $d] 0 1 }} $cell $layout $d]
                    set firsts [lvs_size_edges $cdl $lvs]
                    puts "     [join [lmap {dev m} $firsts {string cat $dev " ($m)"}] {, }]: W and L 1.5% past and inside 1%, up and down: [expr {[llength $firsts] * 4}] cases"
                }]
            }
            set lvs [expr {[file exists [file join $::root cells $cell $cell.spice]] ? "netgen LVS of the extraction against it" : "no device, the LEF's pins, and no device in the extraction"}]
            return [test "$cell: committed CDL equals a regeneration; $lvs" {
                set bad [::hv::check_cdl $cell]
                expect {![llength $bad]} [join $bad \n]
            }]
        }
        compare {
            return [test "hulvet compare $lab: reference and kit twin, same flow, one table" {
                lassign [hulvet compare $lab] rc out
                set kit [dict get [::hv::lab $lab] kit]
                expect {$rc == 0 && [regexp -line "^$kit\\s+\[0-9.\]+" $out] && [regexp -line {^reference\s+[0-9.]+} $out]} $out
                puts $out
            }]
        }
    }
    puts "FAIL unknown job $job"
    return 1
}

# LVS at its size tolerance: W, then L, of the first device of each model in the
# netlist TEXT (and of the fingers netgen merges with it) moved 1.5% past the
# stated 1%, up and down, must fail on sizes alone, 1.5% inside must pass. lvs: a
# command taking a netlist text, giving {ok why}. Returns {device model ...}.
proc lvs_size_edges {text lvs} {
    set firsts {}
    foreach dev [netlist_devices $text] {
        if {$dev ne "" && [lindex $dev 6] ni $firsts} { lappend firsts [lindex $dev 1] [lindex $dev 6] }
    }
    foreach {device model} $firsts {
        foreach q {w l} {
            foreach sign {1 -1} {
                foreach {x want} [list [expr {1 + $::gate::step}] 0 [expr {1 - $::gate::step}] 1] {
                    set f [expr {1 + $sign * $::gate::lvs_size * $x}]
                    lassign [{*}$lvs [damage_size $text $device $q $f]] ok why
                    ::gate::expect_verdict "$device's $q x [format %.6f $f] against $::gate::lvs_size ([join $why {, }])" $want $ok
                    if {!$want} { expect {$why eq [list "device sizes differ"]} "$device's $q x $f: '[join $why {, }]', not the sizes alone" }
                }
            }
        }
    }
    return $firsts
}

# The grade lines of `hulvet check` (verdict, step, points; the grade), without
# times and paths: what must read the same in the hand-out as here.
proc grade_lines {out} {
    set lines {}
    foreach line [split $out \n] {
        if {[regexp {^(PASS|FAIL) (.{28}) +(\d+/\d+)} $line -> v step pts]} { lappend lines "$v [string trim $step] $pts" }
        if {[regexp {^(grade: \d+/100 \S+)} $line -> g]} { lappend lines $g }
    }
    return $lines
}

# handout:LAB[:FILE]: a hand-out of LAB alone (make handout LABS=LAB); its reference
# and every broken answer of tests/cases/LAB (or FILE alone) graded there and here:
# the same lines.
proc handout_grades {lab {only ""}} {
    test "hand-out of lab $lab: the reference and [expr {$only eq "" ? "every broken answer" : "broken $only"}] get the same grade there as here, step by step" {
        set h [::hv::build_dir test handout-$lab]
        set out [::hv::run tclsh [file join $::root lib hulvet handout.tcl] $h $lab]
        expect {!$::hv::rc} "make handout LABS=$lab:\n$out"
        set cell [dict get [::hv::lab $lab] cell]
        set answers [list reference [::hv::build_dir cells $cell $cell.mag]]
        foreach {file -} [broken_cases $lab] {
            if {$only eq "" || $file eq $only} { lappend answers $file [file join $::root tests cases $lab $file] }
        }
        expect {$only eq "" || [llength $answers] == 4} "no broken answer $only in tests/cases/$lab"
        foreach {what mag} $answers {
            lassign [hulvet check $lab --file $mag] rc here
            set ::env(HULVET_WORK) [file join $h work]
            lassign [hulvet_in $h check $lab --file $mag] rc2 there
            set ::env(HULVET_WORK) [file join $::root build test-work]
            set a [grade_lines $here]; set b [grade_lines $there]
            expect {[llength $a] > 1 && $a eq $b && $rc == $rc2} "$what graded otherwise in the hand-out:\n$here\n---\n$there"
            puts "     $what: [lindex $a end] in both"
        }
    }
}

source [file join $::root tests gates.tcl]
