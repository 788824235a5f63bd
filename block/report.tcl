#!/usr/bin/env tclsh
# reports/block.md: our ccs8 block beside the same 8-bit adder on sky130hd (ORFS).
#   make -f block/Makefile report      (runs `all` and `hd` first; this only reads their outputs)
# Ours: build/block/ccs8.{flow.log,def,sta.log,sim.log,magic_drc.log,lyrdb}, _lvs.rpt, cells.lef.
# hd:   build/block/hd/ (ORFS WORK_HOME): logs/.../6_report.json, 5_2_route.json, and
#       build/block/hd/adder8_hd.sta.log (block/sta.tcl on ORFS's 6_final.v + 6_final.spef).
set root [file normalize [file join [file dirname [info script]] ..]]
set b $root/build/block
set design ccs8
set hdname adder8_hd
set hdlog $b/hd/logs/sky130hd/$hdname/base
proc slurp {f} {
    if {![file exists $f]} {
        puts stderr "report: missing [string map [list $::root/ {}] $f]: run make -f block/Makefile all hd"
        exit 1
    }
    set h [open $f]; set d [read $h]; close $h; return $d
}
proc must {re text what} {
    if {![regexp -line $re $text -> x]} { puts stderr "report: cannot find $what"; exit 1 }
    return $x
}
# minimal JSON (flat "key": number objects as ORFS writes its metrics)
proc metrics {f} {
    set d [dict create]
    foreach {- k v} [regexp -all -inline {"([^"]+)":\s*(-?[0-9.eE+-]+)} [slurp $f]] { dict set d $k $v }
    return $d
}

# ---- ours
set flow [slurp $b/$design.flow.log]
regexp {HV_AREA core ([0-9.]+) um2 \(([0-9.]+) x ([0-9.]+)\), cells without fill ([0-9.]+) um2, utilization ([0-9.]+) %} $flow -> o_core o_w o_h o_cells o_util
if {![info exists o_core]} { puts stderr "report: no HV_AREA in $design.flow.log"; exit 1 }
set o_wl [lindex [regexp -all -inline {Total wire length = ([0-9.]+) um} $flow] end]
set o_vias [lindex [regexp -all -inline {Total number of vias = ([0-9]+)} $flow] end]
set o_viol [lindex [regexp -all -inline {Number of violations = (\d+)} $flow] end]
set o_rows [must {^HV_FLOORPLAN (\d+) rows} $flow "HV_FLOORPLAN"]
# cell counts and areas from the DEF and the merged LEF
set lef [slurp $b/cells.lef]
foreach line [split $lef \n] {
    if {[regexp {^MACRO (\w+)} $line -> m]} continue
    if {[regexp {^\s*SIZE ([0-9.]+) BY ([0-9.]+)} $line -> w h]} { set size($m) [expr {$w * $h}] }
}
set def [slurp $b/$design.def]
regexp {COMPONENTS \d+ ;(.*?)END COMPONENTS} $def -> comps
array set n {logic 0 adder 0 glue 0 tap 0 fill 0}
array set a {logic 0.0 adder 0.0 glue 0.0 tap 0.0 fill 0.0}
set kinds [dict create]
foreach {- inst m} [regexp -all -inline {\n\s*- (\S+) (\S+)} $comps] {
    if {[string match hu_fill_* $m]} { set k fill } elseif {[string match hu_tap_* $m]} { set k tap } else {
        set k logic
        dict incr kinds $m
        set s [expr {[regexp {^s[01]_} $inst] ? "adder" : "glue"}]
        incr n($s); set a($s) [expr {$a($s) + $size($m)}]
    }
    incr n($k); set a($k) [expr {$a($k) + $size($m)}]
}
set sta [slurp $b/$design.sta.log]
set o_tt   [must {^HV_STA tt critical path ([0-9.]+) ns} $sta "tt critical path"]
set o_ss   [must {^HV_STA ss critical path ([0-9.]+) ns} $sta "ss critical path"]
set o_ttp  [must {^HV_STA tt critical path [0-9.]+ ns\s+(\S+ -> \S+)} $sta "tt path"]
set o_tta  [must {^HV_STA tt adder \(sum, cout\) critical path ([0-9.]+) ns} $sta "tt adder path"]
set o_ttap [must {^HV_STA tt adder \(sum, cout\) critical path [0-9.]+ ns\s+(\S+ -> \S+)} $sta "tt adder path"]
set o_ssa  [must {^HV_STA ss adder \(sum, cout\) critical path ([0-9.]+) ns} $sta "ss adder path"]
set o_par  [must {^HV_STA parasitics: (.*)$} $sta "parasitics line"]
set sim [slurp $b/$design.sim.log]
set o_sim [must {^HV_SIM (PASS [^\n]*)$} $sim "HV_SIM PASS"]
set o_mdrc [must {^HV_MAGIC_DRC (\d+)} [slurp $b/$design.magic_drc.log] "HV_MAGIC_DRC"]
set o_kdrc [regexp -all {<item>} [slurp $b/$design.lyrdb]]
set lvs [slurp $b/${design}_lvs.rpt]
set o_lvs [expr {[string match "*Circuits match uniquely*" $lvs] && ![string match -nocase "*property errors*" $lvs] ? "PASS" : "FAIL"}]

# ---- hd
set m6 [metrics $hdlog/6_report.json]
set mr [metrics $hdlog/5_2_route.json]
set ms [metrics $hdlog/1_synth.json]
foreach k {finish__design__core__area finish__design__instance__area finish__design__instance__count
           finish__design__instance__count__class:tap_cell finish__design__instance__area__class:tap_cell
           finish__design__instance__count__class:fill_cell finish__design__die__area finish__design__rows} {
    if {![dict exists $m6 $k]} { puts stderr "report: no $k in 6_report.json"; exit 1 }
}
set h_core  [dict get $m6 finish__design__core__area]
set h_inst  [dict get $m6 finish__design__instance__area]
set h_ntap  [dict get $m6 finish__design__instance__count__class:tap_cell]
set h_atap  [dict get $m6 finish__design__instance__area__class:tap_cell]
set h_nlog  [expr {[dict get $m6 finish__design__instance__count] - $h_ntap}]
set h_alog  [expr {$h_inst - $h_atap}]
set h_nfill [dict get $m6 finish__design__instance__count__class:fill_cell]
set h_rows  [dict get $m6 finish__design__rows]
set h_wl    [dict get $mr detailedroute__route__wirelength]
set h_vias  [expr {[dict exists $mr detailedroute__route__vias] ? [dict get $mr detailedroute__route__vias] : "?"}]
set h_drc   [dict get $mr detailedroute__route__drc_errors]
set hsta [slurp $b/hd/$hdname.sta.log]
set h_tt   [must {^HV_STA tt critical path ([0-9.]+) ns} $hsta "hd tt critical path"]
set h_ttp  [must {^HV_STA tt critical path [0-9.]+ ns\s+(\S+ -> \S+)} $hsta "hd tt path"]
set h_par  [must {^HV_STA parasitics: (.*)$} $hsta "hd parasitics line"]
set hv [slurp $b/hd/results/sky130hd/$hdname/base/6_final.v]
set hk [dict create]
foreach {- m} [regexp -all -inline {\n\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(} $hv] {
    if {[regexp {tapvpwrvgnd|fill|decap} $m]} continue
    dict incr hk [string map {sky130_fd_sc_hd__ {}} $m]
}

# ---- write
proc f2 {x} { format %.2f $x }
set mix [join [lmap {k v} [lsort -stride 2 -index 0 $kinds] {expr {"$v $k"}}] ", "]
set hmix [join [lmap {k v} [lsort -stride 2 -index 0 $hk] {expr {"$v $k"}}] ", "]
set md "# Block: ccs8 on our cells vs the same adder on sky130_fd_sc_hd

Generated by `make -f block/Makefile report` (block/report.tcl) from this machine's build/block/;
do not edit by hand. Both blocks: combinational, inputs at 0 ns with 50 ps edges, outputs
required at 0 ns with 5 fF, one virtual clock of 10 ns (block/sta.tcl; block/hd/constraint.sdc);
OpenSTA on the routed netlist with its parasitics, tt 25 C 1.8 V.

- **ours**: block/ccs8.v, two hu_ccs4 slices' structure (46 cells, prefixes s0_, s1_) plus glue
  that instantiates every row cell ($n(glue) cells: a hu_fa_tg_1 half adder, hu_tie_1, hu_nand2_1,
  hu_nor2_1, hu_inv_1/2/4 on cout). Hand-instantiated; our platform and flow (block/flow.tcl).
  Parasitics: estimate_parasitics over the routed nets with the tech LEF's plate + fringe RC per
  layer (no coupling between neighbours).
- **hd**: block/hd/adder8_hd.v, `assign {cout, sum} = a + b + cin`, synthesized by ORFS (Yosys,
  ABC) on \$FLOW_HOME's sky130hd platform, config block/hd/config.mk (CORE_UTILIZATION 45,
  no port buffers, block/hd/pdn.tcl: the same met1 rails + met4 straps as ours). Parasitics:
  ORFS's OpenRCX SPEF (6_final.spef, the platform's extraction rules, coupling included).

| | ours (ccs8, hulvet cells) | hd (adder8_hd, sky130_fd_sc_hd) |
|---|---|---|
| core area um2 | [f2 $o_core] ($o_w x $o_h, $o_rows rows of 2.38 um) | [f2 $h_core] ($h_rows rows of 2.72 um) |
| logic cells | [expr {$n(logic)}] ([f2 $a(logic)] um2): adder $n(adder) ([f2 $a(adder)] um2) + glue $n(glue) ([f2 $a(glue)] um2) | $h_nlog ([f2 $h_alog] um2) |
| cell mix | $mix | $hmix |
| tap / fill cells | $n(tap) / $n(fill) | $h_ntap / $h_nfill |
| utilization (logic + tap, no fill) | [f2 [expr {100.0 * ($a(logic) + $a(tap)) / $o_core}]] % | [f2 [expr {100.0 * $h_inst / $h_core}]] % |
| detailed-route wirelength um | $o_wl ($o_vias vias) | $h_wl ($h_vias vias) |
| detailed-route violations | $o_viol | $h_drc |
| critical path tt, ns | **$o_tt** ($o_ttp); adder outputs only **$o_tta** ($o_ttap) | **$h_tt** ($h_ttp) |
| critical path ss 100 C 1.6 V, ns | $o_ss; adder outputs only $o_ssa | (no ss Liberty in the platform) |
| parasitics | $o_par | $h_par |
| Magic DRC / KLayout deck / LVS | $o_mdrc / $o_kdrc / $o_lvs | (not run here: ORFS's own checks) |
| gate-level simulation (routed netlist, Icarus) | $o_sim | |

Reading it: the adder-outputs-only delay is the like-for-like figure (the hd block has no glue;
our worst path overall runs on through the glue's three inverters on cout). Area like for like:
our adder's 46 cells against hd's logic cells; our rows are 2.38 um high, hd's 2.72 um. Our
core is sized by block/flow.tcl (cell area / 0.45, at least 80 sites wide), hd's by ORFS
(CORE_UTILIZATION 45); both then hold about half logic. The delay figures use different
parasitics (above): ours without coupling capacitance, so ours is the optimistic one.
"
set h [open $root/reports/block.md w]; puts -nonewline $h $md; close $h
puts "reports/block.md written"
