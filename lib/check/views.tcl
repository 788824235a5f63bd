# Check: the committed views of a cell equal freshly regenerated ones.
#   LEF and Verilog: identical text.  Liberty: identical text apart from numbers,
#   every number within 0.1% of the fresh one, or within 1e-6 of the library's
#   units (1 fs, 1 aF, 1 aJ, 1 fW: below what the benches resolve), and inside a
#   table within 0.1% of the table's largest value (internal power near zero is
#   a difference of two energies) - ngspice's threaded sums move the 5th digit
#   from run to run; and one arc (the first
#   cell_rise at input slew 0.1225 ns, load index 4) re-simulated within 10% of the
#   committed table, named on its own so a hand-edited delay is reported as such.
# Alone: tclsh lib/check/views.tcl CELL
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }

# Liberty texts equal but for numbers; each number within 0.1% of the fresh one
# or 1e-6 of the library's units, and inside a table within 0.1% of that table's
# largest magnitude (an internal power near zero is a difference of two energies,
# and carries their noise).
proc ::hv::same_numbers {a b} {
    set num {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    if {[regsub -all $num $a # ] ne [regsub -all $num $b #]} { return 0 }
    set tables_a [regexp -all -inline {values\([^;]*\);} $a]
    set tables_b [regexp -all -inline {values\([^;]*\);} $b]
    foreach ta $tables_a tb $tables_b {
        set ys [regexp -all -inline $num $tb]
        set big [tcl::mathfunc::max 0 {*}[lmap y $ys {expr {abs($y)}}]]
        foreach x [regexp -all -inline $num $ta] y $ys {
            if {abs($x - $y) > max(1e-6, 1e-3 * abs($y), 1e-3 * $big)} { return 0 }
        }
    }
    regsub -all {values\([^;]*\);} $a {} ra
    regsub -all {values\([^;]*\);} $b {} rb
    foreach x [regexp -all -inline $num $ra] y [regexp -all -inline $num $rb] {
        if {abs($x - $y) > max(1e-6, 1e-3 * abs($y))} { return 0 }
    }
    return 1
}

proc ::hv::first_arc_value {libtext} {
    if {![regexp {cell_rise \("del_7x7"\) \{[^\}]*?values\(([^;]*)\);} $libtext -> vals]} { return "" }
    set rows [regexp -all -inline {"[^"]*"} $vals]
    lindex [split [string trim [lindex $rows 3] \"] ,] 3
}

proc ::hv::check_views {cell} {
    # views regenerated from the current build of the cell (the build, its
    # extraction and its characterization are keyed on their inputs: what
    # hulvet ref made for the same inputs is reused, nothing stale)
    set rd [ensure_ref $cell]
    set fresh $rd/views
    file delete -force $fresh; file mkdir $fresh
    set log [run tclsh [file join $::hv::root lib hulvet views.tcl] $cell --into $fresh]
    if {$::hv::rc} { fail "regenerating the views of $cell failed: $log" }
    compare_views [file join [cells_dir] $cell] $fresh
}

# Committed views in src against fresh ones in fresh: a list of problems.
proc ::hv::compare_views {src fresh} {
    set bad {}
    foreach f [lsort [glob -nocomplain -tails -directory $fresh *.lef *.lib *.v]] {
        if {![file exists $src/$f]} { lappend bad "$f is not committed (make views)"; continue }
        set a [slurp $src/$f]; set b [slurp $fresh/$f]
        if {[string match *.lib $f]} {
            set ca [first_arc_value $a]; set cb [first_arc_value $b]
            if {$ca eq "" && $cb eq ""} {
                # no timing arc (tie): nothing to re-simulate
            } elseif {$ca eq "" || $cb eq "" || abs($ca - $cb) > 0.1 * abs($cb)} {
                lappend bad "$f: the re-simulated arc gives $cb ns, the committed table says $ca ns (more than 10% apart)"
            }
            if {![same_numbers $a $b]} { lappend bad "$f differs from a fresh regeneration by more than 0.1% (make views)" }
        } elseif {$a ne $b} {
            lappend bad "$f differs from a fresh regeneration (make views)"
        }
    }
    if {![llength [glob -nocomplain $fresh/*.lef]]} { lappend bad "no LEF was regenerated" }
    return $bad
}

if {[info script] eq $::argv0} {
    set bad [::hv::check_views [lindex $argv 0]]
    puts [expr {[llength $bad] ? "FAIL [join $bad {; }]" : "PASS"}]
    exit [expr {[llength $bad] > 0}]
}
