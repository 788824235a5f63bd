#!/usr/bin/env tclsh
# The committed views of one cell, regenerated from source:
#   CELL.lef                       Magic lef write of the built cell
#   CELL__CORNER.lib               NLDM Liberty per corner (lib/check/lib.tcl)
#   the specify block of CELL.v    delays from the tt Liberty
# tclsh lib/hulvet/views.tcl CELL [--into DIR]   (default: DIR = cells/CELL, i.e. commit them)
source [file join [file dirname [file normalize [info script]]] base.tcl]
source [file join $::hv::root lib check ext.tcl]
source [file join $::hv::root lib check lib.tcl]
source [file join $::hv::root lib check seqlib.tcl]

# Specify delays (rise, fall) of each arc at a stated point of the tt table:
# input slew 0.053 ns (the third slew), load 5 fF (interpolated linearly
# between the two loads of the cell's own index around it).
namespace eval ::hv { variable specify_load_pf 0.005 }
proc ::hv::at_load {loads vals} {
    set c $::hv::specify_load_pf
    foreach l0 [lrange $loads 0 end-1] l1 [lrange $loads 1 end] v0 [lrange $vals 0 end-1] v1 [lrange $vals 1 end] {
        if {$c <= $l1} { return [expr {$v0 + ($c - $l0) / ($l1 - $l0) * ($v1 - $v0)}] }
    }
    lindex $vals end
}
proc ::hv::specify_from_lib {libfile} {
    # each arc (in, out) once: the largest delay over its timing groups (one per input state)
    set worst [dict create]
    set out ""; set in ""; set sense ""; set group ""; set d {}
    foreach line [split [slurp $libfile] \n] {
        set line [string trim $line]
        if {[regexp {^pin \("(\w+)"\)} $line -> p]} { set pin $p }
        if {[regexp {^direction : output;} $line]} { set out $pin }
        if {[regexp {^related_pin : "(\w+)";} $line -> in]} { set d {} }
        if {[regexp {^timing_sense : (\w+);} $line -> sense]} {}
        if {[regexp {^(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) } $line -> group]} { set row 0 }
        if {[regexp {^index_2\("([^"]*)"\)} $line -> idx]} { set loads [split [string map {" " ""} $idx] ,] }
        if {[regexp {^(?:values\()?"([^"]*)"} $line -> vals] && $group in {cell_rise cell_fall}} {
            if {[incr row] == 3} { lappend d [format %.4f [at_load $loads [split [string map {" " ""} $vals] ,]]] }
            if {[llength $d] == 2 && $group eq "cell_fall"} {
                set arc [list $in $out]
                lassign [expr {[dict exists $worst $arc] ? [dict get $worst $arc] : [list $d {}]}] w senses
                dict set worst $arc [list [lmap a $w b $d {expr {max($a, $b)}}] [lsort -unique [concat $senses $sense]]]
                set d {}
            }
        }
    }
    set lines {}
    dict for {arc v} $worst {
        lassign $arc in out; lassign $v w senses
        set star [expr {[llength $senses] > 1 || $senses eq "non_unate"}]
        lappend lines "        ($in [expr {$star ? "*>" : "=>"}] $out) = ([join [lmap x $w {format %.4f $x}] {, }]);"
    }
    join $lines \n
}

# What characterizing CELL needs: {build_dir verilog top_load_pf}, extracted
# and up to date; {} for a cell with no logic (tap, fill).
proc ::hv::char_inputs {cell} {
    # a clocked cell is characterized by lib/check/seqlib.tcl (write_views_seq) or,
    # the pulsed pair's latch and pgen, by labs/pulse_latch/liberty.tcl, not here
    if {[cell_kind $cell] in {seq latch pgen}} { return {} }
    set rd [ensure_ref $cell]
    # top of the load index: the cell's record states it for its drive
    set rec [cell_record $cell]
    set maxcap [expr {[dict exists $rec top_load_pf] ? [dict get $rec top_load_pf] : 0.1}]
    set vfile [file join [cells_dir] $cell $cell.v]
    set has_logic [expr {[file exists $vfile] && [regexp -line {^\s*output\s} [slurp $vfile]]}]
    if {!$has_logic} { return {} }
    check_ext $rd $cell
    list $rd $vfile $maxcap
}

proc ::hv::write_views {cell into} {
    # a clocked cell (record kind seq) has its own characterization
    if {[cell_kind $cell] eq "seq"} { return [write_views_seq $cell $into] }
    # the pulsed pair's latch and pulse generator (kind latch | pgen)
    if {[cell_kind $cell] in {latch pgen}} {
        source [file join $::hv::root labs pulse_latch liberty.tcl]
        return [write_views_pulse $cell $into]
    }
    set rd [ensure_ref $cell]
    file copy -force $rd/$cell.lef $into/$cell.lef
    set in [char_inputs $cell]
    if {![llength $in]} { return }
    lassign $in rd vfile maxcap
    foreach corner [dict keys $::T::corners] {
        lassign [characterize $rd $cell $vfile $corner $maxcap] file wall
        file copy -force $file $into/[file tail $file]
        puts [format "%-16s %-14s %5.1f s in ngspice" $cell $corner $wall]
        spit [build_dir char_times $cell.$corner] $wall
    }
    set spec [specify_from_lib $into/${cell}__tt_025C_1v80.lib]
    set v [slurp $vfile]
    regsub {(// BEGIN generated delays[^\n]*\n).*?(\s*// END generated delays)} $v "\\1$spec\\2" v
    spit $into/$cell.v $v
}

if {[info script] eq $::argv0} {
    lassign $argv cell flag dir
    set into [expr {$flag eq "--into" ? [file normalize $dir] : [file join [::hv::cells_dir] $cell]}]
    file mkdir $into
    if {[catch {::hv::write_views $cell $into} e opts]} {
        puts stderr "views $cell: $e"; exit 1
    }
}
