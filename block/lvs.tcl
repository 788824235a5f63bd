#!/usr/bin/env tclsh
# LVS of the routed block: Magic extraction of build/block/DESIGN.gds against the routed
# gate netlist build/block/DESIGN_routed.v (OpenROAD's, after repair and routing: every
# buffer the flow added is in it; block/equiv.tcl proves it equal to the RTL) expanded
# with the cells' hand-written schematics cells/*/CELL.spice.
#   tclsh block/lvs.tcl DESIGN
# Pass = netgen says "Circuits match uniquely", with no property errors (netgen 1.5.321
# reports a subcell's W mismatch as "match uniquely with property errors" and still ends
# "Final result: Circuits match uniquely", so any "property errors" fails), no failed
# pin matching and no "Netlists do not match" (netgen itself always exits 0).
set root [file normalize [file join [file dirname [info script]] ..]]
set design [lindex $argv 0]
set out $root/build/block
proc slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }
proc spit {f d} { set h [open $f w]; puts -nonewline $h $d; close $h }

# subckt pin orders from the schematics
set sch "* $design: build/block/${design}_routed.v expanded with cells/*/CELL.spice (generated)\n"
foreach f [lsort [glob $root/cells/*/*.spice]] {
    set d [slurp $f]
    if {[regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $d -> name pins]} { set order($name) $pins }
    append sch "$d\n"
}
# structural Verilog -> SPICE: ports, wires, one X line per instance
set src $out/${design}_routed.v
if {![file exists $src]} { puts "HV_LVS FAIL no build/block/${design}_routed.v: run make -f block/Makefile pnr DESIGN=$design"; exit 1 }
set v [regsub -all {//[^\n]*} [slurp $src] {}]
# escaped identifiers (\name[3] ) become plain names: netgen reads brackets as text
# (a bit of an escaped bus, \core/g [0], becomes core/g[0])
set v [regsub -all {\\(\S+)\s+(\[\d+\])} $v {\1\2}]
set v [regsub -all {\\(\S+)\s} $v {\1 }]
regexp {module\s+(\w+)\s*\(([^)]*)\)\s*;(.*)endmodule} $v -> top ports body
set bits {}
foreach stmt [split $body ";"] {
    set stmt [string trim $stmt]
    if {[regexp {^(input|output)\s+(\[(\d+):(\d+)\]\s*)?(.*)$} $stmt -> dir - hi lo names]} {
        foreach n [split [string map {" " ""} $names] ,] {
            if {$hi ne ""} {
                for {set i $hi} {$i >= $lo} {incr i -1} { lappend bits "$n\[$i\]" }
            } else { lappend bits $n }
        }
    }
}
set alias [dict create]
foreach stmt [split $body ";"] {
    if {[regexp {^\s*assign\s+(\S+)\s*=\s*(\S+)\s*$} $stmt -> l r]} { dict set alias $l $r }
}
# every name resolves through the assigns to one net; a port keeps its port name
proc net {n} {
    global alias bits
    set seen {}
    while {[dict exists $alias $n] && $n ni $seen} { lappend seen $n; set n [dict get $alias $n] }
    foreach p [concat [list $n] $seen] { if {$p in $bits} { return $p } }
    return $n
}
# reverse aliases too: c[0] = cin, cout = c[8]
foreach {l r} $alias { dict set alias $r $l }
set x ""
set nx 0
foreach {- cell inst conns} [regexp -all -inline {(hu_\w+)\s+(\S+)\s*\(([^;]*)\)\s*;} $body] {
    # (tap and fill, the cells without one, never reach the routed netlist: block/netlist.tcl)
    if {![info exists order($cell)]} { puts "HV_LVS FAIL $cell (instance $inst) has no schematic cells/$cell/$cell.spice to compare its layout with"; exit 1 }
    set pins [dict create VPWR VPWR VGND VGND VPB VPWR VNB VGND]
    foreach {- p n} [regexp -all -inline {\.(\w+)\s*\(\s*([^)\s]+)\s*\)} $conns] {
        dict set pins $p [net $n]
    }
    set line "X$inst"
    # an open pin (.SUM() or left out) is a net of its own
    foreach p $order($cell) { append line " " [expr {[dict exists $pins $p] ? [dict get $pins $p] : "nc_${inst}_$p"}] }
    append x "$line $cell\n"
    incr nx
}
append sch ".subckt $top [join $bits] VPWR VGND\n$x.ends\n"
spit $out/${design}_sch.spice $sch

# extract the routed GDS
set rc $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
set t0 [clock milliseconds]
exec sh -c "cd $out && HU_TOP=$design magic -dnull -noconsole -rcfile $rc $root/block/extract.tcl </dev/null >$design.ext.log 2>&1"
set t1 [clock milliseconds]
exec sh -c "cd $out && netgen -batch lvs \"${design}_ext.spice $design\" \"${design}_sch.spice $design\" \
    $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl ${design}_lvs.rpt >$design.lvs.log 2>&1"
set t2 [clock milliseconds]
set r [slurp $out/${design}_lvs.rpt]
set log [slurp $out/$design.lvs.log]
set ok [expr {[string match "*Circuits match uniquely*" $log] &&
              ![string match -nocase "*property errors*" $r] &&
              ![string match "*failed pin matching*" $r] &&
              ![string match "*Netlists do not match*" $r]}]
puts "HV_LVS [expr {$ok ? "PASS" : "FAIL"}] ($nx instances in the schematic; extract [expr {($t1-$t0)/1000.0}] s, netgen [expr {($t2-$t1)/1000.0}] s; build/block/${design}_lvs.rpt)"
exit [expr {!$ok}]
