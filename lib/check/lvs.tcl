# Check: netgen LVS of DIR/CELL.spice (extracted) against the hand-written
# schematic. A pass needs "Circuits match uniquely", no property errors (W, L),
# no failed pin matching and no "Netlists do not match" (netgen exits 0 always).
# Alone: tclsh lib/check/lvs.tcl DIR CELL SCHEMATIC
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }

proc ::hv::check_lvs {dir cell schematic} {
    need netgen
    set layout $dir/$cell.spice
    if {![file exists $layout]} { fail "no extracted netlist: extraction must run before LVS" }
    set report $dir/$cell.lvs
    file delete $report
    set schematic [with_subckts $dir $cell $schematic]
    set here [pwd]; cd $dir
    run netgen -batch lvs "$layout $cell" "$schematic $cell" \
        [pdk]/libs.tech/netgen/sky130A_setup.tcl $report
    cd $here
    if {![file exists $report]} { fail "netgen wrote no report for $cell" }
    set r [slurp $report]
    set why {}
    if {![string match "*Circuits match uniquely*" $r]} { lappend why "circuits do not match uniquely" }
    if {[regexp -nocase {property errors} $r]} { lappend why "device sizes differ" }
    if {[string match "*failed pin matching*" $r] || [string match "*Pins do not match*" $r]} { lappend why "pins do not match" }
    if {[string match "*Netlists do not match*" $r]} { lappend why "netlists do not match" }
    if {![string match "*Final result: Circuits match uniquely*" $r]} { lappend why "final result is not a unique match" }
    list [expr {[llength $why] == 0}] [lsort -unique $why] $report
}

# A schematic that instantiates our cells (a block such as hu_ccs4) does not
# define them: netgen gets a copy with the hand-written cells/CELL/CELL.spice of
# each cell it uses (recursively) appended. A schematic with no such instance
# is returned unchanged.
proc ::hv::with_subckts {dir cell schematic} {
    set text [slurp $schematic]
    set added {}
    while 1 {
        set defined [lmap {- n} [regexp -all -inline -line {^\.subckt\s+(\S+)} $text] {set n}]
        set missing {}
        foreach line [split $text \n] {
            if {![regexp {^[Xx]\S*\s.*\s(hu_\w+)\s*$} $line -> sub]} continue
            if {$sub ni $defined && $sub ni $missing} { lappend missing $sub }
        }
        if {![llength $missing]} break
        foreach sub $missing {
            set f [file join [cells_dir] $sub $sub.spice]
            if {![file exists $f] || $sub in $added} { fail "schematic of $cell uses $sub, which has no cells/$sub/$sub.spice" }
            append text "\n[slurp $f]"
            lappend added $sub
        }
    }
    if {![llength $added]} { return $schematic }
    spit $dir/${cell}_sch.spice $text
    return $dir/${cell}_sch.spice
}

if {[info script] eq $::argv0} {
    lassign $argv dir cell schem
    lassign [::hv::check_lvs [file normalize $dir] $cell [file normalize $schem]] ok why report
    puts "[expr {$ok ? "PASS" : "FAIL"}] $why ($report)"
    exit [expr {!$ok}]
}
