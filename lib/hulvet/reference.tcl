#!/usr/bin/env tclsh
# The reference figures a lab grades against, committed as labs/LAB/reference.tcl
# so that a hand-out (make handout), which holds no reference layout, grades an
# answer exactly as this tree does: the delay and energy budgets of a cell lab,
# a clocked cell's energy per cycle, the block's worst case, the pulse pair's
# figures, and each lab cell's area (hulvet compare).
#   tclsh lib/hulvet/reference.tcl [LAB ...]           write them (make references)
#   tclsh lib/hulvet/reference.tcl --check [LAB ...]   compare them with a fresh
#       measurement of the reference built from source; exits 1 on a difference
# Without LAB: every lab.
if {![namespace exists ::hv]} { source [file join [file dirname [file normalize [info script]]] base.tcl] }
if {[info commands ::hv::check_mag] eq ""} { source [file join $::hv::root lib hulvet grade.tcl] }

# Tolerance per quantity {relative absolute}: a number passes within either.
# Measured run to run (2026-12-16, this machine, one-thread ngspice): nand2, fa_tg,
# tg_mux and tie measured twice from scratch (build, extraction, benches), every
# other lab but ccs4 re-measured with its cache removed: identical, digit for
# digit; the figures are ngspice's printed measurements (7 significant digits)
# and sums of them. Delay, energy, capacitance, leakage,
# swing: the printed precision, 1e-6 relative (1e-9 absolute for a value near 0).
# A difference is a changed reference or bench: regenerate (make references) and
# say why in the commit.
namespace eval ::hv {
    variable reference_tolerance {number {1e-6 1e-9}}
}

# What a lab measures of its reference: {file figures}, as measured_once names it.
proc ::hv::lab_measurement {lab} {
    if {[dict exists $lab block]} { return [list worst_tt.txt [block_ref_figures $lab]] }
    if {[lab_is_seq $lab]} { return [list seq_figures.txt [seq_ref_figures $lab]] }
    if {[lab_is_pulse $lab]} { return [list pulse_figures.txt [pulse_ref_figures $lab]] }
    list figures_tt.txt [ref_figures $lab]
}

# Wall times are not figures: dropped wherever a dict holds them.
proc ::hv::without_times {v} {
    if {[string is list $v] && [llength $v] % 2 == 0 && [llength $v] > 0} {
        set keys [lmap {k -} $v {set k}]
        if {[lsearch -regexp -not $keys {^[A-Za-z_][A-Za-z0-9_]*$}] < 0} {
            set out {}
            foreach {k x} $v {
                if {$k in {wall_s _wall_s}} continue
                lappend out $k [without_times $x]
            }
            return $out
        }
    }
    return $v
}

# The fresh reference of a lab (built, extracted and measured from source).
proc ::hv::fresh_reference {lab} {
    foreach c [dict get $lab cells] {
        if {![has_source $c]} { fail "$c has no layout source here: the reference figures are measured in the full tree" }
    }
    lassign [lab_measurement $lab] file fig
    set areas {}
    foreach c [dict get $lab cells] {
        dict set areas $c [format %.4f [cell_area [ensure_ref $c]/$c.mag]]
    }
    dict create measured $file figures [without_times $fig] areas $areas
}

proc ::hv::write_reference {lab} {
    set r [fresh_reference $lab]
    set n [dict get $lab name]
    set t "# Lab $n: the reference's figures, measured from cells/[dict get $lab cell]/layout.tcl\n"
    append t "# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades\n"
    append t "# against them; make test re-measures the reference and compares (job ref:$n).\n"
    append t "set reference {\n"
    dict for {k v} $r { append t "    $k [list $v]\n" }
    append t "}\n"
    spit [reference_file $lab] $t
    return $r
}

# "" or the first difference between two figure values (nested dicts and lists
# alike): text equal but for numbers, every number within its tolerance.
proc ::hv::figures_difference {a b {where ""}} {
    set num {^[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?$}
    lassign [dict get $::hv::reference_tolerance number] rel abs
    if {[regexp $num $a] && [regexp $num $b]} {
        if {abs($a - $b) > max($abs, $rel * abs($b))} { return "$where: $a against $b (tolerance $rel relative, $abs absolute)" }
        return ""
    }
    if {$a eq $b} { return "" }
    if {![string is list $a] || ![string is list $b] || [llength $a] != [llength $b] || [llength $a] < 2} {
        return "$where: '$a' against '$b'"
    }
    foreach x $a y $b i [lsearch -all $a *] {
        set w [expr {$where eq "" ? $i : "$where.$i"}]
        # a dict's keys name the place
        if {[llength $a] % 2 == 0 && $i % 2 == 1} { set w [expr {$where eq "" ? [lindex $a [expr {$i - 1}]] : "$where [lindex $a [expr {$i - 1}]]"}] }
        set d [figures_difference $x $y $w]
        if {$d ne ""} { return $d }
    }
    return ""
}

# The committed reference of a lab against a fresh measurement: "" or why not.
proc ::hv::check_reference {lab} {
    set f [reference_file $lab]
    if {![file exists $f]} { return "labs/[dict get $lab name]/reference.tcl is missing (make references)" }
    set d [figures_difference [committed_reference $lab] [fresh_reference $lab]]
    expr {$d eq "" ? "" : "labs/[dict get $lab name]/reference.tcl differs from a fresh measurement: $d"}
}

if {[info script] eq $::argv0} {
    set check [expr {[lindex $argv 0] eq "--check"}]
    set labs [lrange $argv $check end]
    if {![llength $labs]} { set labs [::hv::lab_names] }
    set bad 0
    foreach n $labs {
        if {[catch {
            set lab [::hv::lab $n]
            if {$check} {
                set why [::hv::check_reference $lab]
                puts [expr {$why eq "" ? "PASS $n" : "FAIL $why"}]
                if {$why ne ""} { incr bad }
            } else {
                ::hv::write_reference $lab
                puts "labs/$n/reference.tcl"
            }
        } e]} { puts "FAIL $n: $e"; incr bad }
    }
    exit [expr {$bad > 0}]
}
