# Check: every input state that lets an input switch an output is covered by the
# committed Liberty, read with lib/check/specify.tcl's reader (nothing of
# lib/check/lib.tcl's writer):
#   (a) the points of ../shared/cases/c-lib-states/points.txt: delays of one input
#       state measured by an independent ngspice run; a row passes when the table
#       that times that state (the timing groups of the arc whose `when` holds for
#       the row's other inputs and whose sense gives the row's edges; the largest,
#       as STA takes) is at least 0.9 x the measured delay, by bilinear
#       interpolation in input slew and load;
#   (b) every committed Liberty of every logic cell: for each input and output,
#       every input state in which the input toggles the output (from the cell's
#       Verilog truth table, lib/check/truth.tcl) is held by exactly one timing
#       group whose `when` holds there, with that state's sense; an arc of several
#       states has a `when` on each group (a group without one stands for every
#       state but holds one state's measurement); no group for a state that does
#       not switch. Clocked cells (kind seq, latch, pgen) are characterized per
#       edge, each edge in its one state, and are not read here.
# Alone: tclsh lib/check/libstates.tcl [POINTS.txt]   (exits 1 on FAIL)
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }
source [file join [file dirname [info script]] truth.tcl]
source [file join [file dirname [info script]] specify.tcl]

namespace eval ::ls {
    variable points_default [file join $::hv::root .. shared cases c-lib-states points.txt]
    variable parsed [dict create]
}

# ---- the Liberty, read by lib/check/specify.tcl's reader (::lc): the views checks'
# one parser and interpolation, which shares nothing with the writer

# The timing groups of one Liberty: a list of {cell out related sense when tables type},
# tables a dict NAME {the table group, as ::lc::at reads it}.
proc ::ls::timing_groups {file} {
    variable parsed
    if {![dict exists $parsed $file]} { dict set parsed $file [::lc::parse [::hv::slurp $file]] }
    set out {}
    foreach lib [::lc::groups [dict get $parsed $file] library] {
        foreach cell [::lc::groups [lindex $lib 3] cell] {
            foreach tg [::lc::timings [lindex $cell 3]] {
                lassign $tg pin related type sense body
                set tables [dict create]
                foreach st $body { if {[lindex $st 0] eq "g"} { dict set tables [lindex $st 1] $st } }
                lappend out [list [lindex $cell 2 0] $pin $related $sense [::lc::attr $body when] $tables $type]
            }
        }
    }
    return $out
}

# A Liberty boolean (! & | ^ parentheses, juxtaposition = and) under input values.
proc ::ls::holds {when values} {
    if {$when eq ""} { return 1 }
    set e ""; set prev ""
    foreach t [regexp -all -inline {[A-Za-z_][\w]*|[!&|^()*+']|\S} $when] {
        set operand [expr {[regexp {^[A-Za-z_(!]} $t] || $t in {0 1}}]
        if {$operand && ($prev eq "o" || $prev eq ")")} { append e " && " }
        switch -regexp -- $t {
            {^[&*]$} { append e " && "; set prev op }
            {^[|+]$} { append e " || "; set prev op }
            {^\^$}   { append e " ^ "; set prev op }
            {^!$}    { append e "!"; set prev op }
            {^\($}   { append e "("; set prev op }
            {^\)$}   { append e ")"; set prev ")" }
            {^[01]$} { append e $t; set prev o }
            {^[A-Za-z_]} {
                if {![dict exists $values $t]} { ::hv::fail "when \"$when\" names $t, which has no value here" }
                append e [dict get $values $t]; set prev o
            }
            default { ::hv::fail "when \"$when\": '$t' is not read by this check" }
        }
    }
    expr $e
}

# ---- (a) the measured points ----------------------------------------------
# Rows of a points file: {file related output others edge slew load table measured_ps}
proc ::ls::read_points {file} {
    if {![file exists $file]} { ::hv::fail "[file normalize $file] is missing: the issue's case c-lib-states (CI lays ../shared beside the clone)" }
    set rows {}
    foreach line [split [::hv::slurp $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {[llength $line] != 9} { ::hv::fail "[file tail $file]: a row needs 9 fields: $line" }
        lappend rows $line
    }
    if {![llength $rows]} { ::hv::fail "[file tail $file] holds no row" }
    return $rows
}

# One row against the Liberty under root: {ok text value when sense}, the last
# three those of the group that times the row's state.
proc ::ls::check_point {root row} {
    lassign $row lib rel out others edge slew load table measured
    set values [dict create]
    foreach kv [split $others ,] { lassign [split $kv =] p v; dict set values $p $v }
    set f [file join $root $lib]
    if {![file exists $f]} { return [list 0 "$lib: no such Liberty"] }
    # the input edge and the table's output edge ask for one sense
    set same [expr {($edge eq "rise") == ($table eq "cell_rise")}]
    set best ""; set which {}
    foreach g [timing_groups $f] {
        lassign $g cell pin related sense when tables
        if {$pin ne $out || $related ne $rel || ![dict exists $tables $table]} continue
        if {$sense eq (($same) ? "negative_unate" : "positive_unate")} continue
        if {![holds $when $values]} continue
        set v [expr {1e3 * [::lc::at [dict get $tables $table] $slew $load]}]
        if {$best eq "" || $v > $best} { set best $v; set which [list $when $sense] }
    }
    set what "$lib $rel->$out $others $edge, $table at $slew ns / $load pF"
    if {$best eq ""} { return [list 0 "$what: no timing group holds that state"] }
    set ok [expr {$best >= 0.9 * $measured}]
    list $ok [format "%s: table %.1f ps, measured %.1f ps (%.2fx)%s" $what $best $measured [expr {$best / $measured}] \
        [expr {$ok ? "" : ": more than 10% faster than the state it times"}]] $best {*}$which
}

proc ::ls::check_points {root rows} {
    set bad {}; set lines {}
    foreach row $rows {
        lassign [check_point $root $row] ok text
        lappend lines "[expr {$ok ? "ok  " : "FAIL"}] $text"
        if {!$ok} { lappend bad $text }
    }
    list $bad $lines
}

# ---- (b) every state of every arc -------------------------------------------
# The sensitizing states of a cell from its Verilog: a dict {in out} -> {k sense ...}
proc ::ls::states {vfile cell dir} {
    lassign [::hv::truth_table $vfile $cell $dir] ins outs rows
    set st [dict create]
    foreach in $ins {
        set b [lsearch $ins $in]
        foreach out $outs {
            dict set st [list $in $out] {}
            foreach {k want} $rows {
                if {($k >> $b) & 1} continue
                set v0 [dict get $want $out]; set v1 [dict get [dict get $rows [expr {$k | (1 << $b)}]] $out]
                if {$v0 ne $v1} { dict lappend st [list $in $out] $k [expr {$v1 eq "1" ? "positive_unate" : "negative_unate"}] }
            }
        }
    }
    list $ins $st
}

# Problems of one Liberty file of cell against its states.
proc ::ls::check_states {file cell ins states} {
    set bad {}
    set tgs [timing_groups $file]
    set name [file tail $file]
    foreach g $tgs {
        if {[lindex $g 6] ne "combinational"} { lappend bad "$name: [lindex $g 2] -> [lindex $g 1] is a [lindex $g 6] group in a logic cell" }
        if {![dict exists $states [list [lindex $g 2] [lindex $g 1]]]} { lappend bad "$name: a timing group [lindex $g 2] -> [lindex $g 1], not an input and output of $cell.v" }
    }
    dict for {arc st} $states {
        lassign $arc in out
        set gs [lmap g $tgs { expr {[lindex $g 1] eq $out && [lindex $g 2] eq $in ? $g : [continue]} }]
        set used [lrepeat [llength $gs] 0]
        foreach {k sense} $st {
            set values [dict create]
            foreach p $ins { if {$p ne $in} { dict set values $p [expr {($k >> [lsearch $ins $p]) & 1}] } }
            set state [join [lmap {p v} $values {string cat $p = $v}] ,]
            set hit {}
            set n -1
            foreach g $gs {
                incr n
                if {[regexp "\\m$in\\M" [lindex $g 4]]} { lappend bad "$name: $in -> $out: when \"[lindex $g 4]\" names the related pin"; continue }
                if {[holds [lindex $g 4] $values]} { lappend hit $n }
            }
            if {[llength $hit] != 1} {
                lappend bad "$name: $in -> $out with $state: [llength $hit] timing groups hold (one is needed)"
                continue
            }
            lset used [lindex $hit 0] 1
            set gsense [lindex $gs [lindex $hit 0] 3]
            if {$gsense ne $sense} { lappend bad "$name: $in -> $out with $state is $sense, its timing group says $gsense" }
        }
        if {[llength $st] > 2} {
            foreach g $gs {
                if {[lindex $g 4] eq ""} { lappend bad "$name: $in -> $out switches in [expr {[llength $st] / 2}] input states, but a timing group has no when: one table stands for all of them" }
            }
        }
        foreach g $gs u $used {
            if {!$u && [lindex $g 4] ne ""} { lappend bad "$name: $in -> $out: the group when \"[lindex $g 4]\" holds no state in which $in switches $out" }
            if {!$u && [lindex $g 4] eq "" && ![llength $st]} { lappend bad "$name: $in -> $out has a timing group, but $in never switches $out" }
        }
    }
    lsort -unique $bad
}

# Every committed Liberty of every logic cell: {bad count}.
proc ::ls::check_all {dir} {
    set bad {}; set n 0
    foreach cell [::hv::cell_names] {
        set libs [lsort [glob -nocomplain [file join [::hv::cells_dir] $cell ${cell}__*.lib]]]
        if {![llength $libs]} continue
        if {[::hv::getdef [::hv::cell_record $cell] kind logic] ne "logic"} continue
        lassign [states [file join [::hv::cells_dir] $cell $cell.v] $cell $dir] ins st
        foreach f $libs { lappend bad {*}[check_states $f $cell $ins $st]; incr n }
    }
    list $bad $n
}

if {[info script] eq $::argv0} {
    set code [catch {
        set rows [::ls::read_points [expr {[llength $argv] ? [lindex $argv 0] : $::ls::points_default}]]
        lassign [::ls::check_points $::hv::root $rows] bad lines
        puts [join $lines \n]
        set dir [::hv::build_dir libstates]; file mkdir $dir
        lassign [::ls::check_all $dir] bad2 n
        puts "$n Liberty files of logic cells: [expr {[llength $bad2] ? "[llength $bad2] problems" : "every input state of every arc held by one timing group"}]"
        lappend bad {*}$bad2
    } e]
    if {$code} { puts "FAIL $e"; exit 1 }
    puts [expr {[llength $bad] ? "FAIL [join $bad "\n     "]" : "PASS"}]
    exit [expr {[llength $bad] > 0}]
}
