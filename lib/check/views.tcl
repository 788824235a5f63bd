# Check: the committed views of a cell equal freshly regenerated ones.
#   LEF and Verilog: identical text.  Liberty: identical text apart from numbers,
#   and every number within the tolerance of its quantity (::hv::view_tolerance),
#   entry by entry (no table-wide allowance); and one arc (the first cell_rise at
#   input slew 0.1225 ns, load index 4, in each of its input states' timing groups)
#   re-simulated within 10% of the committed table, named on its own so a
#   hand-edited delay is reported as such.
# Alone: tclsh lib/check/views.tcl CELL
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }

# Tolerance per quantity {relative absolute}: a number passes within either.
# Measured run to run (two regenerations of hu_inv_1 and hu_mux2_tg_1, tt and ss,
# one-thread ngspice, 2026-12-16): every number identical. Committed against a
# fresh run: delays, transitions, capacitances and leakage identical; internal
# power up to 2.3e-4 relative, 1.8e-6 pJ absolute (an internal power near zero is
# the difference of two energies). Delays, transitions, capacitances, leakage:
# the printed precision (6 significant digits: 1e-5 relative; 1e-6 absolute = 1 fs,
# 1 aF, 1e-6 nW). Internal power: 1e-3 relative or 1e-5 pJ (10 aJ), about 5x the
# spread seen.
namespace eval ::hv {
    variable view_tolerance {
        cell_rise {1e-5 1e-6}  cell_fall {1e-5 1e-6}  rise_transition {1e-5 1e-6}  fall_transition {1e-5 1e-6}
        rise_power {1e-3 1e-5} fall_power {1e-3 1e-5}
        other {1e-5 1e-6}
    }
}

# The numbers of a Liberty text, each with its quantity: a table's group name
# (cell_rise, rise_power, ...) or "other" (attributes, indices, leakage, caps).
proc ::hv::lib_quantities {text} {
    set num {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    set out {}
    set group other
    foreach line [split $text \n] {
        if {[regexp {^\s*(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power)\s*\(} $line -> g]} { set group $g }
        # a table's rows: the values( line and the quoted rows continuing it
        set q [expr {[regexp {^\s*(values\(|")} $line] ? $group : "other"}]
        foreach n [regexp -all -inline $num $line] { lappend out $q $n }
        if {[regexp {^\s*\}} $line] && ![regexp {^\s*(values|")} $line]} { set group other }
    }
    return $out
}

# Liberty texts equal but for numbers, each number within its quantity's tolerance.
# Returns "" or the first difference found.
proc ::hv::lib_difference {a b} {
    set num {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    if {[regsub -all $num $a #] ne [regsub -all $num $b #]} { return "the text (not only numbers) differs" }
    foreach {q x} [lib_quantities $a] {- y} [lib_quantities $b] {
        lassign [dict get $::hv::view_tolerance $q] rel abs
        if {abs($x - $y) > max($abs, $rel * abs($y))} { return "$q $x against $y (tolerance $rel relative, $abs absolute)" }
    }
    return ""
}
proc ::hv::same_numbers {a b} { expr {[lib_difference $a $b] eq ""} }

# The first arc's cell_rise at input slew 0.1225 ns, load index 4: one value per
# timing group of that arc (one group per input state that lets it switch).
proc ::hv::first_arc_values {libtext} {
    set first ""; set vals {}
    foreach {- p rel table} [regexp -all -inline {pin \("(\w+)"\)|related_pin : "(\w+)";|cell_rise \("del_7x7"\) \{[^\}]*?values\(([^;]*)\);} $libtext] {
        if {$p ne ""} { set pin $p }
        if {$rel ne ""} { set arc [list $pin $rel] }
        if {$table eq ""} continue
        if {$first eq ""} { set first $arc }
        if {$arc ne $first} continue
        set rows [regexp -all -inline {"[^"]*"} $table]
        lappend vals [string trim [lindex [split [string trim [lindex $rows 3] \"] ,] 3]]
    }
    return $vals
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
            # every input state of the first arc (no timing arc, a tie: nothing to re-simulate)
            set ca [first_arc_values $a]; set cb [first_arc_values $b]
            set apart [expr {[llength $ca] != [llength $cb]}]
            foreach x $ca y $cb { if {!$apart && abs($x - $y) > 0.1 * abs($y)} { set apart 1 } }
            if {$apart} {
                lappend bad "$f: the re-simulated arc gives [join $cb /] ns, the committed table says [join $ca /] ns (more than 10% apart)"
            }
            set why [lib_difference $a $b]
            if {$why ne ""} { lappend bad "$f differs from a fresh regeneration: $why (make views)" }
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
