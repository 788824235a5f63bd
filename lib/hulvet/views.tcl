#!/usr/bin/env tclsh
# The committed views of one cell, regenerated from source:
#   CELL.lef                       Magic lef write of the built cell
#   CELL__CORNER.lib               NLDM Liberty per corner (lib/check/lib.tcl)
#   the specify block of CELL.v    delays from the tt Liberty
# tclsh lib/hulvet/views.tcl CELL [--into DIR]   (default: DIR = cells/CELL, i.e. commit them)
source [file join [file dirname [file normalize [info script]]] base.tcl]
source [file join $::hv::root lib check ext.tcl]
source [file join $::hv::root lib check lib.tcl]

# Specify delays (rise, fall) of each arc at a stated point of the tt table:
# input slew 0.053 ns (index 3), load 0.0029 pF (index 3 of 7).
proc ::hv::specify_from_lib {libfile} {
    set lines {}
    set out ""; set in ""; set sense ""; set group ""; set d {}
    foreach line [split [slurp $libfile] \n] {
        set line [string trim $line]
        if {[regexp {^pin \("(\w+)"\)} $line -> p]} { set pin $p }
        if {[regexp {^direction : output;} $line]} { set out $pin }
        if {[regexp {^related_pin : "(\w+)";} $line -> in]} { set d {} }
        if {[regexp {^timing_sense : (\w+);} $line -> sense]} {}
        if {[regexp {^(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) } $line -> group]} { set row 0 }
        if {[regexp {^(?:values\()?"([^"]*)"} $line -> vals] && $group in {cell_rise cell_fall}} {
            if {[incr row] == 3} { lappend d [format %.4f [lindex [split $vals ,] 2]] }
            if {[llength $d] == 2 && $group eq "cell_fall"} {
                lappend lines "        ($in [expr {$sense eq "non_unate" ? "*>" : "=>"}] $out) = ([join $d {, }]);"
                set d {}
            }
        }
    }
    join $lines \n
}

proc ::hv::write_views {cell into} {
    set rd [ensure_ref $cell]
    file copy -force $rd/$cell.lef $into/$cell.lef
    set lab [cell_lab_of $cell]
    set maxcap [expr {$lab ne "" && [dict exists $lab max_cap_pf] ? [dict get $lab max_cap_pf] : 0.1}]
    set vfile [file join [cells_dir] $cell $cell.v]
    set has_logic [expr {[file exists $vfile] && [regexp -line {^\s*output\s} [slurp $vfile]]}]
    if {!$has_logic} { return }
    if {![file exists $rd/${cell}_pex.spice] || [file mtime $rd/${cell}_pex.spice] < [file mtime $rd/$cell.gds]} {
        check_ext $rd $cell
    }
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
