#!/usr/bin/env tclsh
# reports/block.md: every design through our flow beside the same RTL through ORFS sky130hd.
#   make -f block/Makefile report      (runs `all` and `hd` for each design first; this only
#   tclsh block/report.tcl DESIGN...    reads their outputs)
# Ours: build/block/DESIGN.{flow.log,def,sta.log,magic_drc.log,lyrdb,equiv.txt,sim.log,
#       power.log}, DESIGN_lvs.rpt, cells.lef.
# hd:   build/block/hd/ (ORFS WORK_HOME): logs/.../6_report.json, 5_2_route.json, and
#       build/block/hd/NAME.sta.log, NAME.power.log (block/sta.tcl, block/power.tcl on ORFS's
#       6_final.v + 6_final.spef). NAME = the design, or DESIGN_hd for a hand netlist.
set root [file normalize [file join [file dirname [info script]] ..]]
set b $root/build/block
set designs $argv
if {![llength $designs]} { puts stderr "usage: tclsh block/report.tcl DESIGN..."; exit 2 }
proc slurp {f} {
    if {![file exists $f]} {
        puts stderr "report: missing [string map [list $::root/ {}] $f]: run make -f block/Makefile report"
        exit 1
    }
    set h [open $f]; set d [read $h]; close $h; return $d
}
proc must {re text what} {
    if {![regexp -line $re $text -> x]} { puts stderr "report: cannot find $what"; exit 1 }
    return $x
}
proc maybe {re text {none -}} { expr {[regexp -line $re $text -> x] ? $x : $none} }
# minimal JSON (flat "key": number objects as ORFS writes its metrics)
proc metrics {f} {
    set d [dict create]
    foreach {- k v} [regexp -all -inline {"([^"]+)":\s*(-?[0-9.eE+-]+)} [slurp $f]] { dict set d $k $v }
    return $d
}
proc f2 {x} { expr {[string is double -strict $x] ? [format %.2f $x] : $x} }
proc f3 {x} { expr {[string is double -strict $x] ? [format %.3f $x] : $x} }

# cell areas from our merged LEF
set size [dict create]
foreach line [split [slurp $b/cells.lef] \n] {
    if {[regexp {^MACRO (\w+)} $line -> m]} continue
    if {[regexp {^\s*SIZE ([0-9.]+) BY ([0-9.]+)} $line -> w h]} { dict set size $m [expr {$w * $h}] }
}

proc ours {design} {
    set b $::b
    set r [dict create]
    set flow [slurp $b/$design.flow.log]
    if {![regexp {HV_AREA core ([0-9.]+) um2} $flow -> core]} { puts stderr "report: no HV_AREA in $design.flow.log"; exit 1 }
    dict set r core $core
    dict set r wl [lindex [regexp -all -inline {Total wire length = ([0-9.]+) um} $flow] end]
    dict set r viol [lindex [regexp -all -inline {Number of violations = (\d+)} $flow] end]
    dict set r restore [maybe {^HV_RESTORE (\d+) buffers} $flow 0]
    set def [slurp $b/$design.def]
    regexp {COMPONENTS \d+ ;(.*?)END COMPONENTS} $def -> comps
    set n 0; set a 0.0; set kinds [dict create]
    foreach {- inst m} [regexp -all -inline {\n\s*- (\S+) (\S+)} $comps] {
        if {[regexp {^hu_(fill|tap)_} $m]} continue
        incr n; set a [expr {$a + [dict get $::size $m]}]
        dict incr kinds $m
    }
    dict set r cells $n; dict set r logic $a; dict set r kinds $kinds
    set sta [slurp $b/$design.sta.log]
    dict set r tt [must {^HV_STA tt critical path ([0-9.]+) ns} $sta "$design tt critical path"]
    dict set r ttp [must {^HV_STA tt critical path [0-9.]+ ns\s+(\S+ -> \S+)} $sta "$design tt path"]
    dict set r ss [must {^HV_STA ss critical path ([0-9.]+) ns} $sta "$design ss critical path"]
    dict set r ttper [maybe {^HV_STA tt min period ([0-9.]+) ns} $sta]
    dict set r ssper [maybe {^HV_STA ss min period ([0-9.]+) ns} $sta]
    dict set r ttrr [maybe {^HV_STA tt reg->reg ([0-9.]+) ns} $sta]
    dict set r slewcap [must {^HV_STA slew/cap violations: (\d+ max-slew, \d+ max-cap)} $sta "$design slew/cap"]
    dict set r mdrc [must {^HV_MAGIC_DRC (\d+)} [slurp $b/$design.magic_drc.log] "$design HV_MAGIC_DRC"]
    dict set r kdrc [regexp -all {<item>} [slurp $b/$design.lyrdb]]
    set lvs [slurp $b/${design}_lvs.rpt]
    dict set r lvs [expr {[string match "*Circuits match uniquely*" $lvs] && ![string match -nocase "*property errors*" $lvs] ? "PASS" : "FAIL"}]
    dict set r equiv [must {^HV_EQUIV (PASS|FAIL)} [slurp $b/$design.equiv.txt] "$design HV_EQUIV"]
    dict set r sim [expr {[file exists $b/$design.sim.log] ? [maybe {^HV_SIM (PASS [^\n]*)$} [slurp $b/$design.sim.log] FAIL] : "-"}]
    dict set r power [expr {[file exists $b/$design.power.log] ? [slurp $b/$design.power.log] : ""}]
    return $r
}
proc hd {name} {
    set b $::b
    set log $b/hd/logs/sky130hd/$name/base
    set m6 [metrics $log/6_report.json]
    set mr [metrics $log/5_2_route.json]
    set r [dict create]
    set ntap [dict get $m6 finish__design__instance__count__class:tap_cell]
    set atap [dict get $m6 finish__design__instance__area__class:tap_cell]
    dict set r core [dict get $m6 finish__design__core__area]
    dict set r wl [dict get $mr detailedroute__route__wirelength]
    dict set r viol [dict get $mr detailedroute__route__drc_errors]
    set hv [slurp $b/hd/results/sky130hd/$name/base/6_final.v]
    set n 0; set kinds [dict create]
    foreach {- m} [regexp -all -inline {\n\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(} $hv] {
        if {[regexp {tapvpwrvgnd|fill|decap} $m]} continue
        incr n; dict incr kinds [string map {sky130_fd_sc_hd__ {}} $m]
    }
    dict set r cells $n; dict set r kinds $kinds
    # logic area: every instance but taps, fill and decaps (ORFS's instance area minus taps;
    # ORFS counts no fill or decap in it)
    dict set r logic [expr {[dict get $m6 finish__design__instance__area] - $atap}]
    set sta [slurp $b/hd/$name.sta.log]
    dict set r tt [must {^HV_STA tt critical path ([0-9.]+) ns} $sta "hd $name tt critical path"]
    dict set r ttp [must {^HV_STA tt critical path [0-9.]+ ns\s+(\S+ -> \S+)} $sta "hd $name tt path"]
    dict set r ttper [maybe {^HV_STA tt min period ([0-9.]+) ns} $sta]
    dict set r ttrr [maybe {^HV_STA tt reg->reg ([0-9.]+) ns} $sta]
    dict set r slewcap [must {^HV_STA slew/cap violations: (\d+ max-slew, \d+ max-cap)} $sta "hd $name slew/cap"]
    dict set r power [expr {[file exists $b/hd/$name.power.log] ? [slurp $b/hd/$name.power.log] : ""}]
    return $r
}
proc hdname {design} {
    expr {[file exists $::root/block/designs/$design.v] ? $design : "${design}_hd"}
}
proc mix {kinds} { join [lmap {k v} [lsort -stride 2 -index 0 $kinds] {expr {"$v [string map {hu_ {}} $k]"}}] ", " }

set rows ""
set details ""
set unmet ""
foreach d $designs {
    set o [ours $d]
    set h [hd [hdname $d]]
    set ra [expr {[dict get $o core] / [dict get $h core]}]
    set rd [expr {[dict get $o tt] / [dict get $h tt]}]
    append rows "| $d | ours | [dict get $o cells] | [f2 [dict get $o core]] | [f2 [dict get $o logic]] | [f2 [dict get $o wl]] | [f3 [dict get $o tt]] | [f3 [dict get $o ss]] | [dict get $o slewcap] | [dict get $o viol] | [dict get $o mdrc] / [dict get $o kdrc] / [dict get $o lvs] / [dict get $o equiv] |\n"
    append rows "| | hd | [dict get $h cells] | [f2 [dict get $h core]] | [f2 [dict get $h logic]] | [f2 [dict get $h wl]] | [f3 [dict get $h tt]] | | [dict get $h slewcap] | [dict get $h viol] | |\n"
    append rows "| | ours / hd | | **[format %.3f $ra]** | [format %.3f [expr {[dict get $o logic] / [dict get $h logic]}]] | | **[format %.3f $rd]** | | | | |\n"
    append details "- **$d**: ours [mix [dict get $o kinds]] ([dict get $o restore] restoring buffers); worst tt path [dict get $o ttp]. hd: [mix [dict get $h kinds]]; worst tt path [dict get $h ttp].\n"
    if {$ra > 0.875} { append unmet "| $d core area vs sky130hd | <= 0.875x | [format %.3f $ra]x ([f2 [dict get $o core]] / [f2 [dict get $h core]] um2) | reports/block.md |\n" }
    if {$rd > 1.0}   { append unmet "| $d worst path at tt vs sky130hd | <= 1.0x | [format %.3f $rd]x ([f3 [dict get $o tt]] / [f3 [dict get $h tt]] ns) | reports/block.md |\n" }
    if {![string match "0 max-slew, 0 max-cap" [dict get $o slewcap]]} { append unmet "| $d slew/cap after repair | 0 | [dict get $o slewcap] | reports/block.md |\n" }
    set O($d) $o; set H($d) $h
}

set md "# Blocks: our cells beside sky130_fd_sc_hd on the same RTL

Generated by `make -f block/Makefile report` (block/report.tcl) from this machine's build/block/;
do not edit by hand. Designs: [join $designs {, }].

Both sides get the same constraints (block/constraints.tcl: a combinational design has a
virtual 10 ns clock and its inputs arrive at 0 ns; a clocked one has its clock and period
(block/designs/DESIGN.mk, block/radd8.mk) and its inputs arrive at 20 % of the period; 50 ps
input edges, outputs required at 0 ns with 5 fF) and the same OpenSTA script on
the routed netlist with its parasitics (block/sta.tcl). **Ours**: Yosys onto our Liberty
(block/synth.tcl; ccs8 and radd8 are hand netlists), the restoring rule (block/restore.tcl),
our platform and flow (block/flow.tcl: repair_design, CTS, repair_timing), parasitics from
estimate_parasitics over the routed nets with the tech LEF's RC per layer (no coupling:
optimistic). **hd**: ORFS on \$FLOW_HOME's sky130hd platform (block/hd/config.mk: the same
RTL, CORE_UTILIZATION 45, no port buffers, the same PDN shape), OpenRCX SPEF (coupling
included). Our rows are 2.38 um high, hd's 2.72 um. A hand netlist X is compared with
block/hd/X_hd.v (ccs8: the adder alone, without the glue outputs; radd8: the registered adder
alone).

| design | flow | cells | core um2 | logic um2 | wirelength um | worst path tt ns | ss ns | slew/cap after repair | route violations | DRC Magic / KLayout / LVS / equiv |
|---|---|---|---|---|---|---|---|---|---|---|
$rows
Cells: logic instances without taps and fill (ours: with the restoring, repair, hold and
clock-tree buffers). Core: the row area (ours: cell area / 0.45 and at least 10 rows x 80
sites; hd: ORFS's CORE_UTILIZATION 45).
Logic area: those cells' area. Worst path: the critical path of block/sta.tcl (for a clocked
design, the longest data arrival, clock latency included). ss: 100 C 1.6 V (the platform has no
ss Liberty for hd here).

$details
"
# ---- the registered adder lab
if {[info exists O(radd8)]} {
    set o $O(radd8); set h $H(radd8)
    set ep [maybe {^HV_POWER energy per cycle ([0-9.]+) pJ} [dict get $o power]]
    set hp [maybe {^HV_POWER energy per cycle ([0-9.]+) pJ} [dict get $h power]]
    set pm [maybe {^HV_POWER method: (.*)$} [dict get $o power]]
    set ottp [dict get $o ttper]; set osp [dict get $o ssper]; set http [dict get $h ttper]
    append md "## The registered 8-bit adder (radd8)

block/radd8.v: ccs8's two CCS slices and glue (every row cell) between 17 input and 9 output
hu_dfxtp_tspc_1 registers, one clock; hd: block/hd/radd8_hd.v, the same registered adder
(ORFS maps its registers onto dfxtp_1). Gate-level simulation of our routed netlist:
[dict get $o sim] (block/radd8_tb.v: the worst case A=0xFF B=0x01 CIN=0, random vectors).

| | ours (radd8) | hd (radd8_hd) | ours / hd |
|---|---|---|---|
| core area um2 | [f2 [dict get $o core]] | [f2 [dict get $h core]] | [format %.3f [expr {[dict get $o core] / [dict get $h core]}]] |
| min clock period tt (max frequency) | [f3 $ottp] ns ([expr {$ottp eq "-" ? "-" : [format %.0f [expr {1000.0 / $ottp}]]}] MHz) | [f3 $http] ns ([expr {$http eq "-" ? "-" : [format %.0f [expr {1000.0 / $http}]]}] MHz) | [expr {$ottp eq "-" || $http eq "-" ? "-" : [format %.3f [expr {$ottp / $http}]]}] |
| min clock period ss | [f3 $osp] ns ([expr {$osp eq "-" ? "-" : [format %.0f [expr {1000.0 / $osp}]]}] MHz) | (no ss Liberty) | |
| reg -> reg path tt | [f3 [dict get $o ttrr]] ns | [f3 [dict get $h ttrr]] ns | |
| energy per addition, 50 % input activity | $ep pJ | $hp pJ | [expr {$ep eq "-" || $hp eq "-" ? "-" : [format %.3f [expr {$ep / $hp}]]}] |

Energy: $pm

"
    if {$ottp ne "-" && $http ne "-" && $ottp > $http} { append unmet "| radd8 min clock period at tt vs sky130hd | <= 1.0x | [f3 $ottp] / [f3 $http] ns | reports/block.md |\n" }
}
append md "## Targets not met (rows for UNMET.md)

[expr {$unmet eq "" ? "None.\n" : "| figure | target | measured | where |\n|---|---|---|---|\n$unmet"}]"
set h [open $root/reports/block.md w]; puts -nonewline $h $md; close $h
puts "reports/block.md written ([llength $designs] designs)"
