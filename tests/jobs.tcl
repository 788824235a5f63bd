# The test jobs of make test. run_job NAME runs one and prints its verdicts.

proc hulvet {args} {
    set rc 0
    if {[catch {exec tclsh [file join $::root bin hulvet] {*}$args </dev/null 2>@1} out opts]} {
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
        if {[string match "$step*" [string range $line 5 end]]} { return [string range $line 0 3] }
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
    set jobs {sweep lvs-size pin-off bad-mag errors compare:inv compare:ccs4 compare:tspc_dff kitxor block:ccs8 chain library}
    foreach cell [::hv::cell_names] {
        if {[string match hu_tap_* $cell] || [string match hu_fill_* $cell]} { lappend jobs nologic:$cell }
    }
    foreach cell [::hv::cell_names] { lappend jobs views:$cell }
    # damaged copies: kind, cell, arguments
    foreach {kind cell args} {
        spacing hu_inv_1 {}   spacing hu_nand2_1 {}   spacing hu_mux2_tg_1 {}   spacing hu_or2_1 {}
        contact hu_nand2_1 {} contact hu_and2_1 {}    contact hu_mux2_tg_1 {}
        swap hu_mux2_tg_1 {S A0}   swap hu_nand2_1 {A B}   swap hu_mux2_tg_2 {S A1}
        cut hu_mux2_tg_1 0   cut hu_or2_1 2
        lefpin hu_inv_1 A     lefpin hu_nand2_1 B     lefpin hu_mux2_tg_1 S
    } {
        if {$cell in [::hv::cell_names]} { lappend jobs [join [list damage $kind $cell {*}$args] :] }
    }
    foreach lab [::hv::lab_names] {
        lappend jobs flow:$lab
        foreach {file must} [broken_cases $lab] { lappend jobs case:$lab:$file }
    }
    return $jobs
}

proc run_job {job} {
    set ::env(HULVET_WORK) [file join $::root build test-work]
    lassign [split $job :] kind lab file
    switch -- $kind {
        ref {
            return [test "make ref LAB=$lab builds every view" {
                lassign [hulvet ref $lab] rc out
                expect {$rc == 0} $out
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
            incr bad [test "$lab: the empty skeleton is DRC-clean but fails LVS and function" {
                lassign [hulvet check $lab] rc out
                expect {$rc == 1} $out
                expect {[verdict $out "Magic DRC"] eq "PASS" && [verdict $out "KLayout DRC"] eq "PASS"} $out
                expect {[verdict $out "LVS"] eq "FAIL" && [verdict $out "function tt"] eq "FAIL"} $out
            }]
            incr bad [test "$lab: the reference gets full marks, and hulvet list shows it" {
                file copy -force [::hv::build_dir cells $cell $cell.mag] $wd/$cell.mag
                lassign [hulvet check $lab] rc out
                expect {$rc == 0 && [string match "*grade: 100/100 PASS*" $out]} $out
                lassign [hulvet list] rc out
                expect {[regexp -line "^$lab .*last grade 100/100" $out]} $out
            }]
            return [expr {$bad > 0}]
        }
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
            return [test "$cell: no device, no leakage path (DC test at 1.8 V), abuts itself in flipped rows (Magic DRC 0)" {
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
            set design $lab
            return [test "block $design: placed and routed by OpenROAD on our platform, 0 routing violations; merged GDS: Magic DRC 0, kit KLayout deck 0, LVS against the gate netlist with our schematics; OpenSTA tt/ss with routed parasitics; Icarus on the routed netlist" {
                set out [::hv::run make -s -f [file join $::root block Makefile] -C $::root all DESIGN=$design]
                puts [join [lmap l [split $out \n] {expr {[string match HV_* $l] ? "     $l" : [continue]}}] \n]
                set log [::hv::slurp [file join $::root build block $design.flow.log]]
                set v [lindex [regexp -all -inline {Number of violations = (\d+)} $log] end]
                expect {$v eq "0"} "detailed route ended with [expr {$v eq "" ? "no count of" : $v}] violations"
                expect {[regexp -line {^HV_MAGIC_DRC 0$} $out]} "Magic DRC of the merged GDS is not 0:\n$out"
                expect {[regexp -line {^HV_KLAYOUT_DRC 0$} $out]} "the KLayout deck on the merged GDS is not 0:\n$out"
                expect {[regexp -line {^HV_LVS PASS} $out]} "LVS of the block did not pass:\n$out"
                expect {[regexp -line {^HV_STA tt critical path} $out] && [regexp -line {^HV_STA ss critical path} $out]} "OpenSTA of the routed block (tt, ss) failed:\n$out"
                expect {[regexp -line {^HV_SIM OK} $out]} "gate-level simulation of the routed block failed:\n$out"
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
        chain {
            source [file join $::root lib check chain.tcl]
            return [test "OpenSTA on our Liberty agrees within 10% with ngspice on the same extracted chain" {
                lassign [::hv::check_chain] bad msg
                puts "     $msg"
                expect {![llength $bad]} [join $bad \n]
            }]
        }
        kitxor {
            source [file join $::root lib check kitxor.tcl]
            return [test "no hu cell equals a kit cell (XOR of diff, poly, li1, met1 against every kit cell of its width); a kit copy would be caught" {
                set gds [lmap c [::hv::cell_names] { string cat [::hv::ensure_ref $c] / $c.gds }]
                lassign [::hv::check_kitxor $gds] bad rows
                expect {![llength $bad]} [join $bad \n]
                foreach r $rows { puts "     [join $r]" }
                # control: the kit's own inv_1, copied into build/ only, must be flagged
                set copy [::hv::build_dir test kitcopy.gds]
                file mkdir [file dirname $copy]
                ::hv::run klayout -b -r [file join $::root tests kitcopy.py] \
                    -rd kit=[::hv::pdk]/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds -rd cell=sky130_fd_sc_hd__inv_1 -rd out=$copy
                lassign [::hv::check_kitxor $copy] bad rows
                expect {[string match "*equals sky130_fd_sc_hd__inv_1*" $bad]} "a copy of the kit's inv_1 was not caught: $rows"
            }]
        }
        lvs-size {
            return [test "LVS fails when a device size differs from the schematic" {
                set d [::hv::build_dir test lvs]; file mkdir $d
                set ref [::hv::build_dir cells hu_inv_1]
                file copy -force $ref/hu_inv_1.spice $d/hu_inv_1.spice
                ::hv::spit $d/schem.spice [string map {w=0.52 w=0.42} [::hv::slurp [file join $::root cells hu_inv_1 hu_inv_1.spice]]]
                lassign [::hv::check_lvs $d hu_inv_1 $d/schem.spice] ok why
                expect {!$ok && "device sizes differ" in $why} "LVS passed a wrong W: $why"
            }]
        }
        pin-off {
            return [test "a pin off its track is named in one line" {
                set d [::hv::build_dir test pins]; file mkdir $d
                set mag [::hv::slurp [::hv::build_dir cells hu_inv_1 hu_inv_1.mag]]
                # move A's label 0.1 um left, off the x = 0.51 grid line
                regsub {rlabel locali 70 143 104 333 0 A} $mag {rlabel locali 50 143 84 333 0 A} mag2
                expect {$mag2 ne $mag} "the reference's A label moved: update this test"
                ::hv::spit $d/hu_inv_1.mag $mag2
                lassign [hulvet check inv --file $d/hu_inv_1.mag] rc out
                expect {$rc == 1 && [string match "*pin A is not on its track*" $out]} $out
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
            return [test "a missing lab and a missing tool: one line each" {
                lassign [hulvet check nosuchlab] rc out
                expect {$rc == 2 && [string match "hulvet: no lab*" $out]} $out
                set path $::env(PATH)
                set ::env(PATH) [file dirname [auto_execok tclsh]]
                lassign [hulvet check inv --file [::hv::build_dir cells hu_inv_1 hu_inv_1.mag]] rc out
                set ::env(PATH) $path
                expect {$rc == 2 && [string match "hulvet: * is not installed*" $out]} $out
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
