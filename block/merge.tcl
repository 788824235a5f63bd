#!/usr/bin/env tclsh
# Merge the committed per-cell views into build/block/:
#   cells.lef          every cell's LEF as one LIBRARY: by default from build/block/lef/
#                      (Magic `lef write` without -hide, block/lef_detail.tcl); with the
#                      argument `committed`, from the committed cells/*/CELL.lef
#   hulvet_tt.lib      every cells/*/CELL__tt_025C_1v80.lib as one library group
#   hulvet_ss.lib      the same at ss_100C_1v60
# Generated, never committed. Cells without a Liberty view are named on stderr.
set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build block]
file mkdir $out
proc slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }
proc spit {f d} { set h [open $f w]; puts -nonewline $h $d; close $h }
# placeable cells: those with a committed LEF (row, tap, fill; blocks such as hu_ccs4 are not)
set cells [lsort [lmap f [glob $root/cells/hu_*/hu_*.lef] {file rootname [file tail $f]}]]

# LEF: header of the first, every MACRO ... END name, one END LIBRARY
set src [expr {[lindex $argv 0] eq "committed" ? "committed" : "detailed"}]
set lef ""
foreach c $cells {
    set f [expr {$src eq "committed" ? "$root/cells/$c/$c.lef" : "$out/lef/$c.lef"}]
    if {![file exists $f]} { puts stderr "merge: $c has no LEF"; continue }
    set d [slurp $f]
    if {![regexp "(MACRO $c\n.*\nEND $c\n)" $d -> m]} { error "merge: no MACRO $c in $f" }
    if {$lef eq ""} {
        regexp {^(.*?)MACRO } $d -> lef
        # Magic writes NOWIREEXTENSIONATPIN, obsolete since LEF 5.6: OpenROAD warns (ODB-0220)
        regsub -all -line {^\s*NOWIREEXTENSIONATPIN\s.*\n} $lef {} lef
    }
    append lef $m "\n"
}
spit $out/cells.lef "${lef}END LIBRARY\n"

# Liberty: the first file's header (everything before its first cell group),
# renamed, then every file's cell group(s); the headers must agree.
foreach corner {tt_025C_1v80 ss_100C_1v60} tag {tt ss} {
    set head ""; set body ""; set missing {}; set templates [dict create]
    foreach c $cells {
        set f $root/cells/$c/${c}__$corner.lib
        if {![file exists $f]} {
            # tap and fill cells (no schematic, no logic) have no Liberty by design
            if {[file exists $root/cells/$c/$c.spice]} { lappend missing $c }
            continue
        }
        set d [slurp $f]
        set i [string first "\n    cell (" $d]
        set j [string last "\n\}" $d]
        if {$i < 0 || $j < 0} { error "merge: cannot split $f" }
        set h [string range $d 0 $i]
        regsub {^library \("[^"]*"\)} $h "library (\"hulvet_$tag\")" h
        # comments aside, the headers must agree; their table templates are merged by name
        # (a sequential cell brings templates of its own: constraint tables, power by slew)
        regsub -all {\n\s*/\*[^\n]*\*/} $h {} h
        foreach {t - name} [regexp -all -inline {\n    (lu_table_template|power_lut_template) \("([^"]+)"\) \{[^{}]*\}} $h] {
            if {![dict exists $templates $name]} { dict set templates $name $t
            } elseif {[dict get $templates $name] ne $t} { error "merge: $f template $name differs" }
        }
        regsub -all {\n    (lu_table_template|power_lut_template) \("[^"]+"\) \{[^{}]*\}} $h {} h
        if {$head eq ""} { set head $h } elseif {$h ne $head} { error "merge: $f header differs" }
        append body [string range $d [expr {$i + 1}] $j]
    }
    spit $out/hulvet_$tag.lib "[string trimright $head][join [dict values $templates] {}]\n$body\}\n"
    if {[llength $missing]} { puts stderr "merge: WARNING logic cells without $corner Liberty yet: $missing" }
}
puts "build/block/cells.lef ($src LEF), hulvet_tt.lib, hulvet_ss.lib ([llength $cells] cells)"
