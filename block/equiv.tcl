#!/usr/bin/env tclsh
# Formal equivalence (Yosys) of the routed gate netlist build/block/DESIGN_routed.v
# (after restoring buffers, repair, clock tree, routing) against GOLD: the RTL, or the
# hand-instantiated netlist for a design without RTL (ccs8). The cells are read from
# their own models cells/*/CELL.v (the ones Icarus simulates).
#   tclsh block/equiv.tcl DESIGN GOLD.v [MORE.v ...]
# Both sides are flattened; equiv_make pairs every port and every same-named wire (the
# registers keep their RTL names through synthesis and routing), equiv_simple and
# equiv_induct prove each pair, equiv_status -assert fails on any unproven one.
# Prints HV_EQUIV PASS|FAIL; exit 1 on FAIL. Every run also checks a damaged copy of the
# routed netlist (proc damage), which must not prove: the check is shown able to fail.
set root [file normalize [file join [file dirname [info script]] ..]]
set design [lindex $argv 0]
set gold [lmap f [lrange $argv 1 end] {file normalize $f}]
set b $root/build/block
proc slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }
proc spit {f d} { set h [open $f w]; puts -nonewline $h $d; close $h }
# the verdict also goes to build/block/DESIGN.equiv.txt (for block/report.tcl)
proc verdict {line} {
    puts $line
    set h [open $::b/$::design.equiv.txt w]; puts $h $line; close $h
}
proc fail {msg} { verdict "HV_EQUIV FAIL $msg"; exit 1 }
set gate $b/${design}_routed.v
if {![file exists $gate]} { fail "no build/block/${design}_routed.v: run make -f block/Makefile pnr DESIGN=$design" }
if {![llength $gold]} { fail "usage: tclsh block/equiv.tcl DESIGN GOLD.v ..." }
foreach f $gold { if {![file exists $f]} { fail "no $f" } }
# every placeable cell's model (the decaps' port-less ones included)
source $root/lib/hulvet/base.tcl
set models [lmap c [::hv::placeable_cells] { file join $root cells $c $c.v }]
# the self-test's damage k (0, 1, ...): in a copy of the routed netlist, the first TG mux
# gets its A0 and S nets swapped (k = 0), or the k-th nand2/nor2/and2/or2 gets its B net on
# A too, or (k = 0, no such gate) the first full adder's SUM and COUT nets are swapped, or
# (k = 0, none of these) the first cell's input A is tied to 0
proc damage {gate out k} {
    set v [slurp $gate]
    set gates [regexp -all -indices -inline {hu_(nand2|nor2|and2|or2)_\d\s+\S+\s*\([^;]*?\.A\(([^)]*)\)} $v]
    if {$k == 0 && [regexp -indices {hu_mux2_tg_\d\s+\S+\s*\([^;]*?\.A0\(([^)]*)\)[^;]*?\.S\(([^)]*)\)} $v -> a s]} {
        set va [string range $v {*}$a]; set vs [string range $v {*}$s]
        set v [string replace $v {*}$s $va]; set v [string replace $v {*}$a $vs]
        set what "A0 and S of the first TG mux swapped"
    } elseif {[llength $gates] > 3 * $k} {
        set a [lindex $gates [expr {3 * $k + 2}]]
        regexp -start [lindex $a 1] -indices {\.B\(([^)]*)\)} $v -> bb
        set v [string replace $v {*}$a [string range $v {*}$bb]]
        set what "two-input gate no. [expr {$k + 1}] with its A on its B net"
    } elseif {$k == 0 && [regexp -indices {hu_fa_\w+\s+\S+\s*\([^;]*?\.COUT\(([^)]*)\)} $v -> - c]} {
        # a full adder's inputs are symmetric: put its SUM on its COUT net (and COUT on SUM's)
        regexp -start [lindex $c 1] -indices {\.SUM\(([^)]*)\)} $v -> ss
        set vc [string range $v {*}$c]; set vs [string range $v {*}$ss]
        set v [string replace $v {*}$ss $vc]; set v [string replace $v {*}$c $vs]
        set what "the first full adder's SUM and COUT nets swapped"
    } elseif {$k == 0 && [regexp -indices {hu_\w+\s+\S+\s*\([^;]*?\.A\(([^)]*)\)} $v -> a]} {
        # none of those (a design of inverters and buffers): the first input A tied to 0
        set v [string replace $v {*}$a "1'b0"]
        set what "the first cell's input A tied to 0"
    } else { return "" }
    spit $out $v
    return $what
}
# gold and gate are read in separate designs (the RTL and the netlist share a module name)
proc prove {gate tag} {
    global b design models gold
    set ys "
read_verilog [join $models]
read_verilog -sv [join $gold]
hierarchy -check -top $design
proc; flatten; opt_clean; splitnets -ports; rename $design gold
design -stash gold
read_verilog [join $models]
read_verilog $gate
hierarchy -check -top $design
proc; flatten; opt_clean; splitnets -ports; rename $design gate
design -stash gate
design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
async2sync
equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple -seq 5
equiv_induct -seq 5
equiv_status -assert
"
    spit $b/${design}_equiv$tag.ys $ys
    set rc [catch {exec yosys -q -l $b/$design.equiv$tag.log -s $b/${design}_equiv$tag.ys 2>@1} e]
    set log [slurp $b/$design.equiv$tag.log]
    set n [expr {[regexp {Found (\d+) \$equiv cells} $log -> n] ? $n : "?"}]
    set un [expr {[regexp {Of those cells (\d+) are proven and (\d+) are unproven} $log -> pr un] ? $un : "?"}]
    list $rc $n $un $e
}
set t0 [clock milliseconds]
lassign [prove $gate ""] rc n un e
if {$rc || $un ne "0"} {
    fail "$design: [string range $e 0 1500] ($n equiv cells, $un unproven; build/block/$design.equiv.log)"
}
# the check shown able to fail on every run: a damaged copy must not prove. A damage can
# land on logic that does not matter (fsm: a gate whose A equals its B in every reachable
# state), so up to ten are tried, one after the other, until one is caught.
set caught 0
for {set k 0} {$k < 10 && !$caught} {incr k} {
    set what [damage $gate $b/${design}_routed_damaged.v $k]
    if {$what eq ""} break
    lassign [prove $b/${design}_routed_damaged.v _damaged] drc dn dun
    set caught [expr {$drc && $dun ne "0"}]
}
if {!$caught} { fail "self-test: no damaged copy of the routed netlist failed the proof (last: $what)" }
puts "HV_EQUIV self-test: damaged copy ($what): $dun of $dn points unproven, FAIL as it must"
set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
verdict "HV_EQUIV PASS $design: routed netlist equivalent to [string map [list $root/ {}] [join $gold]] ($n equivalence points, all proven; $wall s with the self-test)"
