#!/usr/bin/env tclsh
# make test: every lab's reference passes, every broken case fails for its
# reason, the command behaves for a student. Ends with "N passed, N failed".
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib hulvet base.tcl]
source [file join $root lib hulvet grade.tcl]
source [file join $root lib check tapdc.tcl]
set hulvet [file join $root bin hulvet]
set ::env(HULVET_WORK) [file join $root build test-work]
file delete -force $::env(HULVET_WORK)
set passed 0; set failed 0
set t_all [clock seconds]

proc hulvet {args} {
    set rc 0
    if {[catch {exec tclsh $::hulvet {*}$args </dev/null 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] end]
        if {![string is integer -strict $rc]} { set rc 1 }
        regsub {\n?child process exited abnormally$} $out {} out
    }
    list $rc $out
}

proc test {name script} {
    set t0 [clock seconds]
    if {[catch {uplevel 1 $script} err]} {
        incr ::failed
        puts "FAIL $name: $err"
    } else {
        incr ::passed
        puts "ok   $name ([expr {[clock seconds] - $t0}] s)"
    }
    flush stdout
}
proc expect {cond msg} { if {![uplevel 1 [list expr $cond]]} { error $msg } }
# a check line of hulvet check's output: PASS or FAIL
proc verdict {out step} {
    foreach line [split $out \n] {
        if {[string match "* $step*" " [string range $line 5 end]"]} { return [string range $line 0 3] }
    }
    return none
}

# --- template cells -------------------------------------------------------
test "hu_tap_1 builds and holds no leakage path (DC test)" {
    set d [::hv::ensure_ref hu_tap_1]
    ::hv::check_ext $d hu_tap_1
    lassign [::hv::check_tapdc $d hu_tap_1] ok devs i
    expect {$ok} "tap: $devs devices, $i A"
}
test "hu_tap_1 abuts itself and flipped rows: Magic DRC 0" {
    file mkdir [::hv::build_dir test tap]
    set d [::hv::build_dir test tap]
    file copy -force [::hv::build_dir cells hu_tap_1 hu_tap_1.mag] $d/hu_tap_1.mag
    set r [::hv::check_drc $d hu_tap_1 {}]
    expect {[lindex $r 1] == 0 && [lindex $r 4] == 0} "tap DRC: $r"
}

foreach lab [::hv::lab_names] {
    test "make ref LAB=$lab builds every view" {
        lassign [hulvet ref $lab] rc out
        expect {$rc == 0} $out
        set cell [dict get [::hv::lab $lab] cell]
        foreach ext {.mag .gds .lef .spice _pex.spice} {
            expect {[file exists [::hv::build_dir cells $cell $cell$ext]]} "no $cell$ext"
        }
    }
    test "$lab: start, refuse a second start, --force" {
        lassign [hulvet start $lab] rc out
        expect {$rc == 0} $out
        set cell [dict get [::hv::lab $lab] cell]
        set wd [file join $::env(HULVET_WORK) $lab]
        foreach f [list $cell.mag pins.txt bench.tcl] { expect {[file exists $wd/$f]} "start wrote no $f" }
        ::hv::spit $wd/mine.txt keep
        lassign [hulvet start $lab] rc out
        expect {$rc == 2 && [string match "*--force*" $out] && [file exists $wd/mine.txt]} "second start: $rc $out"
        lassign [hulvet start $lab --force] rc out
        expect {$rc == 0} $out
    }
    test "$lab: the empty skeleton is DRC-clean but fails LVS and function" {
        lassign [hulvet check $lab] rc out
        expect {$rc == 1} $out
        expect {[verdict $out "Magic DRC"] eq "PASS" && [verdict $out "KLayout DRC"] eq "PASS"} $out
        expect {[verdict $out "LVS"] eq "FAIL" && [verdict $out "function tt"] eq "FAIL"} $out
    }
    test "$lab: the reference gets full marks" {
        set cell [dict get [::hv::lab $lab] cell]
        file copy -force [::hv::build_dir cells $cell $cell.mag] [file join $::env(HULVET_WORK) $lab $cell.mag]
        lassign [hulvet check $lab] rc out
        expect {$rc == 0 && [string match "*grade: 100/100 PASS*" $out]} $out
    }
    # broken answers: tests/cases/LAB/README.md names the checks each must fail
    set readme [file join $root tests cases $lab README.md]
    if {[file exists $readme]} {
        foreach {- file must} [regexp -all -inline -line {^\| (\S+\.mag) \|[^|]*\| ([^|]+) \|$} [::hv::slurp $readme]] {
            test "$lab: broken $file fails ($must)" {
                lassign [hulvet check $lab --file [file join $root tests cases $lab $file]] rc out
                expect {$rc == 1} "graded as passing:\n$out"
                foreach step [split $must ,] {
                    set step [string trim $step]
                    expect {[verdict $out $step] eq "FAIL"} "$step did not fail:\n$out"
                }
            }
        }
    }
}

# --- the checks can fail --------------------------------------------------
test "LVS fails when a device size differs from the schematic" {
    set d [::hv::build_dir test lvs]; file mkdir $d
    set ref [::hv::build_dir cells hu_inv_1]
    file copy -force $ref/hu_inv_1.spice $d/hu_inv_1.spice
    ::hv::spit $d/schem.spice [string map {w=0.52 w=0.42} [::hv::slurp [file join $root cells hu_inv_1 hu_inv_1.spice]]]
    lassign [::hv::check_lvs $d hu_inv_1 $d/schem.spice] ok why
    expect {!$ok && "device sizes differ" in $why} "LVS passed a wrong W: $why"
}
test "a pin off its track is named in one line" {
    set d [::hv::build_dir test pins]; file mkdir $d
    # move A's label 0.1 um left, off the x = 0.51 grid line
    set mag [::hv::slurp [::hv::build_dir cells hu_inv_1 hu_inv_1.mag]]
    regsub {rlabel locali 70 143 104 333 0 A} $mag {rlabel locali 50 143 84 333 0 A} mag2
    expect {$mag2 ne $mag} "the reference's A label moved: update this test"
    ::hv::spit $d/hu_inv_1.mag $mag2
    lassign [hulvet check inv --file $d/hu_inv_1.mag] rc out
    expect {$rc == 1 && [string match "*pin A is not on its track*" $out]} $out
}
test "a .mag that does not load: one line, no traceback" {
    set d [::hv::build_dir test bad]; file mkdir $d
    ::hv::spit $d/hu_inv_1.mag "this is not a magic file\n"
    lassign [hulvet check inv --file $d/hu_inv_1.mag] rc out
    expect {$rc == 2 && [llength [split [string trim $out] \n]] == 1 && ![string match "*while executing*" $out]} $out
}
test "a missing lab and a missing tool: one line each" {
    lassign [hulvet check nosuchlab] rc out
    expect {$rc == 2 && [string match "hulvet: no lab*" $out]} $out
    set path $::env(PATH)
    set ::env(PATH) [file dirname [auto_execok tclsh]]
    lassign [hulvet check inv] rc out
    set ::env(PATH) $path
    expect {$rc == 2 && [string match "hulvet: * is not installed*" $out]} $out
}
test "hulvet list shows every lab with its last grade" {
    lassign [hulvet list] rc out
    foreach lab [::hv::lab_names] { expect {[string match "*$lab *" $out]} "list lacks $lab" }
    expect {[string match "*last grade*" $out]} $out
}
test "hulvet compare inv: student, reference and kit in one table" {
    lassign [hulvet compare inv] rc out
    expect {$rc == 0 && [string match "*sky130_fd_sc_hd__inv_1*" $out] && [string match "*reference*" $out]} $out
    puts $out
}

puts "total [expr {[clock seconds] - $t_all}] s"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
