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

# Liberty: every cell's file at the corner as one library group (lib/hulvet/libmerge.tcl)
source $root/lib/hulvet/base.tcl
source $root/lib/hulvet/libmerge.tcl
foreach corner {tt_025C_1v80 ss_100C_1v60} tag {tt ss} {
    set files {}; set missing {}
    foreach c $cells {
        set f $root/cells/$c/${c}__$corner.lib
        if {![file exists $f]} {
            # tap, fill and decap cells (no logic) have no Liberty by design
            if {[::hv::has_logic $c]} { lappend missing $c }
            continue
        }
        lappend files $f
    }
    spit $out/hulvet_$tag.lib [::hv::merge_liberty $files hulvet_$tag]
    if {[llength $missing]} { puts stderr "merge: WARNING logic cells without $corner Liberty yet: $missing" }
}
puts "build/block/cells.lef ($src LEF), hulvet_tt.lib, hulvet_ss.lib ([llength $cells] cells)"
