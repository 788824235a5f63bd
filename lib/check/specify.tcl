# Check: every line of each cell's generated specify block (cells/CELL/CELL.v,
# between the BEGIN/END generated delays markers) against the committed tt
# Liberty, read here with nothing of the writer's code (lib/hulvet/views.tcl,
# lib/check/seqlib.tcl, labs/pulse_latch/liberty.tcl): its own Liberty parser,
# its own table interpolation. What a line must say (README, make views):
#   (IN => OUT) = (rise, fall)       cell_rise, cell_fall at 0.053 ns input slew
#                                    and 5 fF, bilinear; the largest over the
#                                    arc's timing groups; *> where a group is
#                                    non_unate or the groups' senses differ
#   (posedge C => (Q +: D))          rising_edge (D: the ff's next_state or the
#                                    latch's data_in)
#   (negedge R => (Q +: 1'b0))       clear: (cell_fall, cell_fall)
#   (posedge C => (P +: 1'b1))       combinational_rise: (cell_rise, cell_rise)
#   $setuphold(EDGE C, D, S, H)      setup_/hold_rising|falling: each the larger of
#                                    its rise and fall constraint at 0.1225 ns
#                                    clock and 0.6507 ns data slew, 0 if negative
#   $recrem(posedge R, posedge C, REC, REM)   recovery_/removal_rising likewise
# Every expected line must be there and nothing else; each number within the
# 4 decimals' rounding (5e-5 ns).
# Alone: tclsh lib/check/specify.tcl [CELL ...]   (default: every cell), exit 1 on FAIL.
if {![namespace exists ::hv]} { source [file join [file dirname [file normalize [info script]]] .. hulvet base.tcl] }

namespace eval ::lc {
    variable delay_point {0.053 0.005}
    variable constraint_point {0.1225 0.6507}
    variable rounding 5e-5
}

# ---- a Liberty reader -------------------------------------------------------
# A statement is {a NAME VALUE} (name : value;), {c NAME ARGS} (name (args);) or
# {g NAME ARGS BODY} (name (args) { body }).
proc ::lc::parse {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set toks [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text]
    set i 0
    set body [statements toks i]
    if {$i < [llength $toks]} { error "Liberty: an unmatched '\}' at token $i" }
    return $body
}
proc ::lc::statements {tv iv} {
    upvar $tv t $iv i
    set out {}
    set n [llength $t]
    while {$i < $n} {
        set name [lindex $t $i]
        if {$name eq "\}"} { incr i; return $out }
        set sep [lindex $t [incr i]]
        incr i
        if {$sep eq ":"} {
            set v {}
            while {$i < $n && [lindex $t $i] ne ";"} { lappend v [string trim [lindex $t $i] \"]; incr i }
            incr i
            lappend out [list a $name [join $v]]
        } elseif {$sep eq "("} {
            set args {}
            while {$i < $n && [lindex $t $i] ne ")"} {
                if {[lindex $t $i] ne ","} { lappend args [string trim [lindex $t $i] \"] }
                incr i
            }
            incr i
            if {[lindex $t $i] eq "\{"} {
                incr i
                lappend out [list g $name $args [statements t i]]
            } else {
                if {[lindex $t $i] eq ";"} { incr i }
                lappend out [list c $name $args]
            }
        } else {
            error "Liberty: '$sep' after '$name'"
        }
    }
    return $out
}
# the groups NAME in a body (with args matching pattern ARG)
proc ::lc::groups {body name {arg *}} {
    lmap s $body { expr {[lindex $s 0] eq "g" && [lindex $s 1] eq $name && [string match $arg [lindex $s 2 0]] ? $s : [continue]} }
}
# a simple attribute's value, or def
proc ::lc::attr {body name {def ""}} {
    foreach s $body { if {[lindex $s 0] eq "a" && [lindex $s 1] eq $name} { return [lindex $s 2] } }
    return $def
}
# a complex attribute's numbers, one list per argument
proc ::lc::numbers {body name} {
    foreach s $body {
        if {[lindex $s 0] eq "c" && [lindex $s 1] eq $name} { return [lmap a [lindex $s 2] { regexp -all -inline {[^\s,]+} $a }] }
    }
    return {}
}
# The body of cell CELL of a parsed library.
proc ::lc::cell {lib cell} {
    set g [lindex [groups [lindex [groups $lib library] 0 3] cell $cell] 0]
    if {$g eq ""} { error "the Liberty has no cell $cell" }
    lindex $g 3
}

# A table group's value at (x, y): 1-D tables over index_1 alone; outside an
# index the nearest segment is extended.
proc ::lc::at {table x {y ""}} {
    set b [lindex $table 3]
    set i1 [lindex [numbers $b index_1] 0]
    set rows [numbers $b values]
    if {![llength $i1]} { error "a [lindex $table 1] table without index_1" }
    if {[llength $rows] == 1 && [llength [lindex $rows 0]] == [llength $i1] && [llength [numbers $b index_2]] == 0} {
        return [lerp $i1 [lindex $rows 0] $x]
    }
    set i2 [lindex [numbers $b index_2] 0]
    lassign [bracket $i1 $x] a t
    lassign [bracket $i2 $y] c u
    set v00 [lindex $rows $a $c];       set v01 [lindex $rows $a $c+1]
    set v10 [lindex $rows $a+1 $c];     set v11 [lindex $rows $a+1 $c+1]
    expr {(1 - $t) * (1 - $u) * $v00 + (1 - $t) * $u * $v01 + $t * (1 - $u) * $v10 + $t * $u * $v11}
}
# {j t}: x lies at fraction t between idx(j) and idx(j+1)
proc ::lc::bracket {idx x} {
    set n [llength $idx]
    if {$n < 2} { return {0 0.0} }
    set j 0
    for {set k 0} {$k <= $n - 2} {incr k} { if {[lindex $idx $k] <= $x} { set j $k } }
    set a [lindex $idx $j]; set b [lindex $idx $j+1]
    list $j [expr {double($x - $a) / ($b - $a)}]
}
proc ::lc::lerp {idx vals x} {
    lassign [bracket $idx $x] j t
    expr {(1 - $t) * [lindex $vals $j] + $t * [lindex $vals $j+1]}
}

# Every timing group of a cell: {pin related_pin type sense body}
proc ::lc::timings {cellbody} {
    set out {}
    foreach p [groups $cellbody pin] {
        foreach t [groups [lindex $p 3] timing] {
            set b [lindex $t 3]
            lappend out [list [lindex $p 2 0] [attr $b related_pin] [attr $b timing_type combinational] [attr $b timing_sense] $b]
        }
    }
    return $out
}
proc ::lc::table {body name} { lindex [groups $body $name] 0 }

# ---- what the specify block must say -----------------------------------------
# {key values}: key is the line with its numbers left out, normalized
proc ::lc::expected {libfile cell} {
    variable delay_point; variable constraint_point
    set cb [cell [parse [::hv::slurp $libfile]] $cell]
    set data ""; set clear ""
    foreach g [groups $cb ff] { set data [attr [lindex $g 3] next_state]; set clear [attr [lindex $g 3] clear] }
    foreach g [groups $cb latch] { set data [attr [lindex $g 3] data_in] }
    lassign $delay_point ds dl
    lassign $constraint_point cs cd
    set arcs [dict create]; set lines [dict create]; set limits [dict create]
    foreach tg [timings $cb] {
        lassign $tg pin rel type sense b
        set rise [table $b cell_rise]; set fall [table $b cell_fall]
        switch -glob $type {
            combinational {
                set k [list $rel $pin]
                dict lappend arcs $k [list $sense [at $rise $ds $dl] [at $fall $ds $dl]]
            }
            combinational_rise {
                set r [at $rise $ds $dl]
                dict set lines [norm "(posedge $rel => ($pin +: 1'b1))"] [list $r $r]
            }
            rising_edge {
                dict set lines [norm "(posedge $rel => ($pin +: $data))"] [list [at $rise $ds $dl] [at $fall $ds $dl]]
            }
            clear {
                set f [at $fall $ds $dl]
                set edge [expr {[string match !* $clear] ? "negedge" : "posedge"}]
                dict set lines [norm "($edge $rel => ($pin +: 1'b0))"] [list $f $f]
            }
            setup_* - hold_* - recovery_* - removal_* {
                set v {}
                foreach e {rise_constraint fall_constraint} {
                    if {[table $b $e] ne ""} { lappend v [at [table $b $e] $cs $cd] }
                }
                regexp {^(\w+)_(rising|falling)$} $type -> kind edge
                dict set limits $kind [list $rel [expr {$edge eq "rising" ? "posedge" : "negedge"}] $pin [expr {max(0.0, [tcl::mathfunc::max {*}$v])}]]
            }
        }
    }
    # an arc split into groups: the largest of each edge
    dict for {k groups} $arcs {
        lassign $k in out
        set senses [lsort -unique [lmap g $groups { lindex $g 0 }]]
        set op [expr {[llength $senses] == 1 && $senses ne "non_unate" ? "=>" : "*>"}]
        dict set lines [norm "($in $op $out)"] [list [tcl::mathfunc::max {*}[lmap g $groups { lindex $g 1 }]] [tcl::mathfunc::max {*}[lmap g $groups { lindex $g 2 }]]]
    }
    if {[dict exists $limits setup]} {
        lassign [dict get $limits setup] clk edge d s
        dict set lines [norm "\$setuphold($edge $clk, $d)"] [list $s [lindex [dict get $limits hold] 3]]
    }
    if {[dict exists $limits recovery]} {
        lassign [dict get $limits recovery] clk edge r rec
        set redge [expr {[string match !* $clear] ? "posedge" : "negedge"}]
        dict set lines [norm "\$recrem($redge $r, $edge $clk)"] [list $rec [lindex [dict get $limits removal] 3]]
    }
    return $lines
}
proc ::lc::norm {s} { regsub -all {\s+} [string trim $s] " " }

# {key values} of the generated block of a Verilog file ("" if it has none)
proc ::lc::written {vfile} {
    if {![regexp {// BEGIN generated delays[^\n]*\n(.*?)// END generated delays} [::hv::slurp $vfile] -> block]} { return "" }
    regsub -all -line {//.*$} $block "" block
    set out [dict create]
    foreach st [split $block ";"] {
        set st [norm $st]
        if {$st eq ""} continue
        if {[regexp {^(\(.*\))\s*=\s*\(([^()]*)\)$} $st -> path vals]} {
            dict set out [norm $path] [lmap v [split $vals ,] { string trim $v }]
        } elseif {[regexp {^(\$\w+)\s*\((.*)\)$} $st -> task args]} {
            set a [lmap v [split $args ,] { string trim $v }]
            dict set out [norm "$task\([join [lrange $a 0 end-2] {, }])"] [lrange $a end-1 end]
        } else {
            dict set out $st {}
        }
    }
    return $out
}

# Problems of one Verilog file against one Liberty (cell CELL); {} if none.
proc ::lc::check_specify {vfile libfile cell} {
    variable rounding
    set want [expected $libfile $cell]
    set have [written $vfile]
    set bad {}
    if {$have eq "" && [dict size $want]} { return [list "$cell: [file tail $vfile] has no generated specify block, its Liberty has [dict size $want] arcs and checks"] }
    dict for {k v} $want {
        if {![dict exists $have $k]} { lappend bad "$cell: no line $k (the Liberty gives ([join [lmap x $v {format %.4f $x}] {, }]))"; continue }
        set h [dict get $have $k]
        set off [expr {[llength $h] != [llength $v]}]
        foreach a $h b $v {
            if {!$off && (![string is double -strict $a] || abs($a - $b) > $rounding + 1e-9)} { set off 1 }
        }
        if {$off} { lappend bad "$cell: $k = ([join $h {, }]), the Liberty gives ([join [lmap x $v {format %.4f $x}] {, }])" }
    }
    dict for {k v} $have {
        if {![dict exists $want $k]} { lappend bad "$cell: $k = ([join $v {, }]) is not an arc or check of the Liberty" }
    }
    return $bad
}

# every cell with a tt Liberty or a generated block
proc ::lc::check_cells {cells} {
    set bad {}
    set n 0
    foreach c $cells {
        set dir [file join [::hv::cells_dir] $c]
        set lib $dir/${c}__tt_025C_1v80.lib
        set v $dir/$c.v
        if {![file exists $lib] || ![file exists $v]} continue
        lappend bad {*}[check_specify $v $lib $c]
        incr n
    }
    list $n $bad
}

if {[info script] eq $::argv0} {
    set cells [expr {[llength $argv] ? $argv : [::hv::cell_names]}]
    if {[catch {::lc::check_cells $cells} res]} { puts "FAIL specify: $res"; exit 1 }
    lassign $res n bad
    puts [expr {[llength $bad] ? "FAIL [join $bad "\n     "]" : "PASS $n cells: every specify line equals its Liberty"}]
    exit [expr {[llength $bad] > 0}]
}
