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

# The specify block is read off the tt Liberty at stated points:
#   delays at 0.053 ns input slew and 5 fF, constraints at 0.1225 ns clock and
#   0.6507 ns data slew; each table interpolated bilinearly (linear in each index
#   between its two entries around the point, the end segment beyond an end), so a
#   table whose index lacks the point (hu_pgen_1's slews) is read where stated.
namespace eval ::hv {
    variable specify_load_pf 0.005
    variable specify_slew_ns 0.053
    variable specify_constraint_point {0.1225 0.6507}
}
# vals over the ascending index idx, linear at x
proc ::hv::interp1 {idx x vals} {
    set i 0
    while {$i < [llength $idx] - 2 && $x > [lindex $idx $i+1]} { incr i }
    lassign [lrange $idx $i $i+1] x0 x1
    lassign [lrange $vals $i $i+1] v0 v1
    # on an entry, its own value (a printed 0.01875 must not become 0.018750000000000003)
    if {$x == $x0} { return $v0 } elseif {$x == $x1} { return $v1 }
    expr {$v0 + ($x - $x0) / ($x1 - $x0) * ($v1 - $v0)}
}
# A 2-D table (rows over idx1, columns over idx2) at the point (x, y).
proc ::hv::interp2 {idx1 idx2 rows x y} {
    set col {}
    foreach r $rows { lappend col [interp1 $idx2 $y $r] }
    interp1 $idx1 $x $col
}
# The table GRP of a Liberty chunk (one timing group) at the point (x, y), or ""
# if the chunk has no such table.
proc ::hv::table_at {chunk grp x y} {
    if {![regexp "$grp \\(\"\\w+\"\\) \[\x7b\](\[^\x7d\]*)" $chunk -> body]} { return "" }
    set t {}
    foreach key {index_1 index_2 values} {
        regexp "$key\\((\[^;\]*)\\);" $body -> list
        dict set t $key [lmap r [regexp -all -inline {"[^"]*"} $list] { split [string map {" " "" \" ""} $r] , }]
    }
    interp2 [lindex [dict get $t index_1] 0] [lindex [dict get $t index_2] 0] [dict get $t values] $x $y
}
# The timing groups of a Liberty text, in order: {pin related_pin timing_type sense chunk},
# pin being the pin whose group holds the timing group.
proc ::hv::timing_groups {text} {
    set out {}
    set pin ""
    set chunks [split [string map [list "timing () \x7b" \x01] $text] \x01]
    foreach {- p} [regexp -all -inline {pin \("(\w+)"\)} [lindex $chunks 0]] { set pin $p }
    foreach chunk [lrange $chunks 1 end] {
        set type combinational; set sense ""
        regexp {related_pin : "(\w+)";} $chunk -> rel
        regexp {timing_type : (\w+);} $chunk -> type
        regexp {timing_sense : (\w+);} $chunk -> sense
        lappend out [list $pin $rel $type $sense $chunk]
        # the chunk runs on to the next timing group, past any pin header between
        foreach {- p} [regexp -all -inline {pin \("(\w+)"\)} $chunk] { set pin $p }
    }
    return $out
}
# A delay table at the specify point (ns, 4 decimals as written).
proc ::hv::specify_delay {chunk grp} {
    set v [table_at $chunk $grp $::hv::specify_slew_ns $::hv::specify_load_pf]
    if {$v eq ""} { return "" }
    format %.4f $v
}
# A constraint's specify limit: the worse of its rise and fall tables at the
# stated point, never negative (Icarus and most simulators reject negative
# limits without extra flags).
proc ::hv::specify_limit {chunk} {
    lassign $::hv::specify_constraint_point x y
    set v [lmap dir {rise fall} { table_at $chunk ${dir}_constraint $x $y }]
    format %.4f [expr {max(0.0, [tcl::mathfunc::max {*}[lsearch -all -inline -not $v {}]])}]
}

# The specify lines of a logic cell: one per arc (IN => OUT), rise and fall each
# the LARGEST over the arc's timing groups (one per input state where the
# Liberty splits an arc by `when`); `*>` where a group is non_unate or the
# groups' senses differ.
proc ::hv::specify_from_lib {libfile} {
    set arcs [dict create]
    foreach g [timing_groups [slurp $libfile]] {
        lassign $g out in type sense chunk
        set key [list $in $out]
        set a [expr {[dict exists $arcs $key] ? [dict get $arcs $key] : {senses {} cell_rise {} cell_fall {}}}]
        dict lappend a senses $sense
        foreach grp {cell_rise cell_fall} {
            set v [table_at $chunk $grp $::hv::specify_slew_ns $::hv::specify_load_pf]
            if {$v ne ""} { dict lappend a $grp $v }
        }
        dict set arcs $key $a
    }
    set lines {}
    dict for {key a} $arcs {
        lassign $key in out
        set senses [lsort -unique [dict get $a senses]]
        set op [expr {[llength $senses] == 1 && $senses ne "non_unate" ? "=>" : "*>"}]
        set d [lmap grp {cell_rise cell_fall} { format %.4f [tcl::mathfunc::max {*}[dict get $a $grp]] }]
        lappend lines "        ($in $op $out) = ([join $d {, }]);"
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
    if {![has_logic $cell]} { return {} }
    set vfile [file join [cells_dir] $cell $cell.v]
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
