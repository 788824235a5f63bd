# One Liberty library from per-cell files (lib/check/lib.tcl, lib/check/seqlib.tcl,
# labs/pulse_latch/liberty.tcl): the first file's header renamed to NAME, then every
# file's cell group. Comments aside, the headers must agree (units, thresholds, the
# corner's operating conditions); their table templates are merged by name (a clocked
# cell brings templates of its own: constraint tables, power by slew), one name meaning
# one template. block/merge.tcl (tt, ss) and lib/hulvet/corners.tcl (the extra corners).
namespace eval ::hv {}
proc ::hv::merge_liberty {files name} {
    set head ""; set first ""; set body ""; set templates [dict create]
    foreach f $files {
        set ch [open $f]; set d [read $ch]; close $ch
        set i [string first "\n    cell (" $d]
        set j [string last "\n\}" $d]
        if {$i < 0 || $j < 0} { error "merge: cannot split $f" }
        set h [string range $d 0 $i]
        regsub {^library \("[^"]*"\)} $h "library (\"$name\")" h
        regsub -all {\n\s*/\*[^\n]*\*/} $h {} h
        foreach {t - tname} [regexp -all -inline {\n    (lu_table_template|power_lut_template) \("([^"]+)"\) \{[^{}]*\}} $h] {
            if {![dict exists $templates $tname]} { dict set templates $tname $t
            } elseif {[dict get $templates $tname] ne $t} { error "merge: $f template $tname differs" }
        }
        regsub -all {\n    (lu_table_template|power_lut_template) \("[^"]+"\) \{[^{}]*\}} $h {} h
        if {$head eq ""} { set head $h; set first $f } elseif {$h ne $head} {
            foreach a [split $head \n] b [split $h \n] { if {$a ne $b} break }
            error "merge: $f header differs from [file tail $first]'s: '[string trim $b]' against '[string trim $a]'"
        }
        append body [string range $d [expr {$i + 1}] $j]
    }
    if {$head eq ""} { error "merge: no Liberty file for $name" }
    return "[string trimright $head][join [dict values $templates] {}]\n$body\}\n"
}
