# Check: a cell's committed CDL (cells/CELL/CELL.cdl)
#   1. equals a regeneration by lib/hulvet/cdl.tcl (schematic, Verilog, record);
#   2. is an LVS source: netgen compares the cell's Magic extraction (devices only)
#      with the CDL as read, pass = "Circuits match uniquely", no property errors
#      (W, L), no failed pin matching, no "Netlists do not match". A block's CDL is
#      read with the committed CDL of every cell it places.
#   A cell without a schematic (tap, fill) has nothing for netgen to compare ("no
#   elements ... Not checked"): its CDL must hold no device and its LEF's pins, and
#   its extraction no device.
# Alone: tclsh lib/check/cdl.tcl [CELL ...] [--file CELL.cdl]   (no CELL: every cell
# with a CDL; --file: check that file in place of the committed one). Exit 1 on FAIL.
#   tclsh lib/check/cdl.tcl --block DESIGN   the routed block (after make -f block/Makefile
#   lvs DESIGN=...) against the merged CDL with the block's netlist in CDL appended.
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }
source [file join $::hv::root lib hulvet cdl.tcl]

# netgen reads the CDL's M cards with the kit's short names (nfet_01v8); Magic's
# extraction calls the same devices as subcircuits sky130_fd_pr__nfet_01v8. The
# short names are declared as four-pin black boxes, like the long ones in the
# extraction, and equated to them with the kit setup's own rules (drain and source
# swap, W and L within 1%, the kit's placeholder parameters ignored).
proc ::hv::cdl_lvs_setup {dir models} {
    set stub "* the kit's CDL device names as four-pin black boxes (d g s b), read before the CDL\n"
    foreach m $models { append stub ".subckt $m 1 2 3 4\n.ends\n" }
    spit $dir/cdl_devices.spice $stub
    set s "source [pdk]/libs.tech/netgen/sky130A_setup.tcl\n"
    append s [string map [list @MODELS@ $models] {
foreach short {@MODELS@} {
    if {[lsearch $cells2 $short] < 0} continue
    permute "-circuit2 $short" 1 3
    property "-circuit2 $short" parallel enable
    property "-circuit2 $short" parallel {l critical}
    property "-circuit2 $short" parallel {w add}
    property "-circuit2 $short" tolerance {w 0.01} {l 0.01}
    property "-circuit2 $short" delete as ad ps pd mult sa sb sd nf nrd nrs area perim topography
    # a merged CDL defines devices (pfet_01v8 of the speed cells) a block may not
    # use: netgen stops the setup at an equate with no such class in the layout
    if {[lsearch $cells1 sky130_fd_pr__$short] >= 0} { equate classes "-circuit1 sky130_fd_pr__$short" "-circuit2 $short" }
}
}]
    spit $dir/cdl_setup.tcl $s
}

# Devices-only extraction of the built cell, in a folder of this check's own
# (other checks may be extracting the build at the same time).
proc ::hv::cdl_extract {cell dir} {
    set rd [ensure_ref $cell]
    file delete -force $dir; file mkdir $dir
    foreach c [concat [subcells_of [file join [cells_dir] $cell layout.tcl]] [list $cell]] {
        file copy [build_dir cells $c $c.mag] $dir/$c.mag
    }
    spit $dir/extract_lvs.tcl "load $cell\nselect top cell\nextract all\next2spice lvs\next2spice -o $cell.spice\nquit -noprompt\n"
    magic $dir/extract_lvs.tcl $dir {}
    if {![file exists $dir/$cell.spice]} { fail "extraction of $cell wrote no netlist" }
    return $dir/$cell.spice
}

# LVS of the extraction against CDL (plus the CDL of each placed cell); {ok why report}.
proc ::hv::cdl_lvs {cell cdl dir} {
    set layout [cdl_extract $cell $dir/ext]
    set text [slurp $cdl]
    foreach sub [subcells_of [file join [cells_dir] $cell layout.tcl]] {
        append text \n [slurp [file join [cells_dir] $sub $sub.cdl]]
    }
    cdl_netgen $cell $layout $text $dir
}

# netgen: cell TOP of the layout netlist against the CDL text; {ok why report}.
proc ::hv::cdl_netgen {top layout text dir} {
    need netgen
    spit $dir/source.cdl $text
    set models [lsort -unique [lmap {- m} [regexp -all -inline -line {^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} $text] {set m}]]
    cdl_lvs_setup $dir $models
    set report $dir/$top.lvs
    file delete $report
    spit $dir/lvs.tcl [string map [list @L@ $layout @D@ $dir @C@ $top @R@ $report] {
set f1 [readnet spice @L@]
set f2 [readnet spice @D@/cdl_devices.spice]
readnet spice @D@/source.cdl $f2
lvs "$f1 @C@" "$f2 @C@" @D@/cdl_setup.tcl @R@
}]
    set out [run netgen -batch source $dir/lvs.tcl]
    if {![file exists $report]} { fail "netgen wrote no report for $top:\n$out" }
    set r [slurp $report]
    set why {}
    if {![string match "*Circuits match uniquely*" $r]} { lappend why "circuits do not match uniquely" }
    if {[regexp -nocase {property errors} $r]} { lappend why "device sizes differ" }
    if {[string match "*failed pin matching*" $r] || [string match "*Pins do not match*" $r]} { lappend why "pins do not match" }
    if {[string match "*Netlists do not match*" $r]} { lappend why "netlists do not match" }
    if {![string match "*Final result: Circuits match uniquely*" $r]} { lappend why "final result is not a unique match" }
    list [expr {![llength $why]}] $why $report
}

# A routed block (make -f block/Makefile lvs DESIGN=...) against the merged CDL
# with its netlist appended: build/cdl/DESIGN.cdl.
proc ::hv::check_cdl_block {design} {
    set layout [build_dir block ${design}_ext.spice]
    if {![file exists $layout]} { fail "no $layout: run make -f block/Makefile lvs DESIGN=$design first" }
    set text [cdl_block $design]
    spit [build_dir cdl $design.cdl] $text
    set dir [build_dir test cdl block_$design]
    file mkdir $dir
    lassign [cdl_netgen $design $layout $text $dir] ok why report
    if {$ok} { return {} }
    list "block $design LVS of the routed extraction against build/cdl/$design.cdl: [join $why {, }] ($report)"
}

# A cell without a schematic gets a CDL without devices: its layout must hold none
# (a cell with devices needs its hand-written cells/CELL/CELL.spice, or LVS never
# compares them). Problems; empty = PASS.
proc ::hv::cdl_device_free {cell dir} {
    set n [regexp -all -line {^X} [slurp [cdl_extract $cell $dir/ext]]]
    if {!$n} { return {} }
    list "$cell: its layout holds $n devices but it has no schematic cells/$cell/$cell.spice, so its CDL lists none and LVS compares nothing"
}

# Problems of CELL's CDL (default the committed one); empty = PASS.
proc ::hv::check_cdl {cell {cdl ""}} {
    if {$cdl eq ""} { set cdl [file join [cells_dir] $cell $cell.cdl] }
    if {![file exists $cdl]} { return [list "$cell has no CDL (make cdl)"] }
    set bad {}
    set want [cdl_file $cell]
    set have [slurp $cdl]
    if {$have ne $want} {
        set n 0
        foreach h [split $have \n] w [split $want \n] {
            incr n
            if {$h ne $w} { lappend bad "$cell CDL differs from a regeneration at line $n: '$h', regenerated '$w'"; break }
        }
    }
    # a copy under test gets its own folder: the committed one may be checked at the same time
    set dir [build_dir test cdl [expr {$cdl eq [file join [cells_dir] $cell $cell.cdl] ? $cell : "$cell.[file rootname [file tail $cdl]]"}]]
    file mkdir $dir
    if {![file exists [file join [cells_dir] $cell $cell.spice]]} {
        if {[regexp -line {^[MX]} $have]} { lappend bad "$cell has no devices but its CDL lists some" }
        return [concat $bad [cdl_device_free $cell $dir]]
    }
    lassign [cdl_lvs $cell $cdl $dir] ok why report
    if {!$ok} { lappend bad "$cell LVS of the extraction against [file tail $cdl]: [join $why {, }] ($report)" }
    return $bad
}

if {[info script] eq $::argv0} {
    set file ""
    if {[set i [lsearch $argv --file]] >= 0} {
        set file [file normalize [lindex $argv $i+1]]
        set argv [lreplace $argv $i $i+1]
    }
    set fails 0
    if {[set i [lsearch $argv --block]] >= 0} {
        set design [lindex $argv $i+1]
        if {[catch {::hv::check_cdl_block $design} bad]} { puts "FAIL $bad"; exit 1 }
        if {[llength $bad]} { puts "FAIL $design\n     [join $bad "\n     "]"; exit 1 }
        puts "PASS block $design against build/cdl/$design.cdl"
        exit 0
    }
    if {[catch {
        foreach cell [expr {[llength $argv] ? $argv : [::hv::cdl_cells]}] {
            set t0 [clock milliseconds]
            set bad [::hv::check_cdl $cell $file]
            set s [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
            if {[llength $bad]} { incr fails; puts "FAIL $cell ($s s)\n     [join $bad "\n     "]" } else { puts "PASS $cell ($s s)" }
        }
    } e]} { puts "FAIL $e"; exit 1 }
    exit [expr {$fails > 0}]
}
