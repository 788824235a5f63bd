# Place and route one gate netlist of our cells on our own platform. From the repo root:
#   DESIGN=ccs8 openroad -exit block/flow.tcl          (block/ccs8.v, hand-instantiated)
#   DESIGN=mult8 HV_NETLIST=build/block/mult8_synth.v HV_RESTORE=1 openroad -exit block/flow.tcl
# (make -f block/Makefile pnr DESIGN=... RTL=... synthesizes first and sets these.)
# HV_CLOCK / HV_PERIOD: block/constraints.tcl. Steps: restoring rule (HV_RESTORE=1,
# block/restore.tcl), floorplan, taps, PDN, global placement, repair_design, clock tree,
# repair_timing (setup, then hold), detailed placement, fill, global and detailed routing.
source [file join [file dirname [info script]] platform.tcl]
source [file join [file dirname [info script]] restore.tcl]
set out $::HV_ROOT/build/block
set t0 [clock milliseconds]
proc stamp {what} { puts "HV_TIME $what [expr {([clock milliseconds] - $::t0) / 1000.0}] s" }

set design [expr {[info exists ::env(DESIGN)] ? $::env(DESIGN) : "ccs8"}]
set netlist [expr {[info exists ::env(HV_NETLIST)] && $::env(HV_NETLIST) ne "" ? $::env(HV_NETLIST) : "$::HV_ROOT/block/$design.v"}]
# one file, or several (a hand netlist and the netlists it instantiates): flattened by link
foreach f $netlist { read_verilog $f }
link_design $design
# synthesized netlists obey the whole restoring rule (HV_RESTORE=all); a hand-instantiated
# one (HV_RESTORE=seq: ccs8, radd8) keeps its TG chains as its designer drew them (the
# slice's, simulated in SPICE by its lab) and gets restoring buffers into registers only
hv_restore [expr {[info exists ::env(HV_RESTORE)] ? $::env(HV_RESTORE) : "seq"}]

# floorplan: rows of hu_site sized from the netlist's cell area (taps and fill come later):
# core area = cell area / HV_UTIL (default 0.45), near square; at least 10 rows x 80 sites
# (the first floorplan); margins for the pins below. HV_ROWS / HV_SITES override.
set cell_area 0.0
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
foreach i [[ord::get_db_block] getInsts] {
    set mm [$i getMaster]
    set cell_area [expr {$cell_area + double([$mm getWidth]) * [$mm getHeight] / $dbu / $dbu}]
}
set util [expr {[info exists ::env(HV_UTIL)] ? $::env(HV_UTIL) : 0.45}]
set side [expr {sqrt($cell_area / $util)}]
set rows  [expr {max(10, int(ceil($side / $::T::row_h)))}]
set sites [expr {max(80, int(ceil($cell_area / $util / ($rows * $::T::row_h) / $::T::site_w)))}]
if {[info exists ::env(HV_ROWS)]}  { set rows  $::env(HV_ROWS) }
if {[info exists ::env(HV_SITES)]} { set sites $::env(HV_SITES) }
puts "HV_FLOORPLAN $rows rows x $sites sites (cell area before taps [format %.2f $cell_area] um2, target utilization $util)"
# margins of 10 sites and 2 rows, on the grids (initialize_floorplan would snap: IFP-0028)
set mx [expr {10 * $::T::site_w}]
set my [expr {2 * $::T::row_h}]
set cw [expr {$sites * $::T::site_w}]
set ch [expr {$rows * $::T::row_h}]
initialize_floorplan -site $::T::site \
    -die_area  [list 0 0 [expr {$cw + 2*$mx}] [expr {$ch + 2*$my}]] \
    -core_area [list $mx $my [expr {$mx + $cw}] [expr {$my + $ch}]]
hv_tracks
place_pins -hor_layers met3 -ver_layers met2
# a tap closes both ends of every row: a logic cell's pdiff may lie nearer than
# diff/tap.8's 0.18 nwell enclosure to its edge, which only a neighbour covers
tapcell -distance $::T::tap_pitch -tapcell_master $::HV_TAP -endcap_master $::HV_TAP
stamp floorplan

# power: met1 rails on the row edges (the cells' own rails), met4 straps
add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins met4
add_pdn_stripe -grid core -layer met1 -width $::T::rail_m1_w -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 14.72 -offset 5.52
add_pdn_connect -grid core -layers {met1 met4}
pdngen
stamp pdn

# timing: the one constraint file; wire RC from the tech LEF (met2 signal, met3 clock)
source $::HV_ROOT/block/constraints.tcl
hv_set_rc
set_wire_rc -signal -layer met2
set_wire_rc -clock  -layer met3
# the resizer and CTS buffer with our buffers and inverters only: cells with pass-gate
# inputs or several outputs are never inserted or swapped in (block/synth.tcl says why)
# A hand netlist's TG muxes may be resized (mux2_tg_1 <-> mux2_tg_2: same function, same
# pins): radd8's carry-out mux, 1.59 ns at ss into its register's restoring buffer, needs
# the wider gates; the resizer never inserts a mux, so no new TG chain comes of it.
set hv_mode [expr {[info exists ::env(HV_RESTORE)] ? $::env(HV_RESTORE) : "seq"}]
set_dont_use [expr {$hv_mode eq "all" ? $::HV_DONT_USE_REPAIR : [lsearch -all -inline -not -glob $::HV_DONT_USE_REPAIR hu_mux2_tg_*]}]

# one site of padding on each side of every cell for the detailed placer: our pins sit
# on the 0.34 grid, not the 0.46 site grid (README finding 4), and a neighbour flush
# against a pin leaves the router stubborn violations (mult8: 2 left after 16 passes).
# Fill closes the gaps at the end.
set_placement_padding -global -left 1 -right 1
global_placement -density 0.55
estimate_parasitics -placement
# 10 % margins: the placement's wire estimate is short of the routed wire (radd8's sum[7]
# xor3 came out at 1.51 ns against 1.5 at ss after routing, 0 violations before)
repair_design -slew_margin 10 -cap_margin 10
puts "HV_REPAIR design: [hv_slew_cap] after repair_design"
detailed_placement
# the padding spaced the first legal placement; the buffers CTS and repair add later are
# legalized without it (with it, radd8's 51 hold buffers found no room: DPL-0036)
set_placement_padding -global -left 0 -right 0
stamp place
if {$hv_clock ne ""} {
    # clock tree from our cells: the clock buffers when the library has them, else hu_buf_2
    clock_tree_synthesis -buf_list $::HV_CTS_BUFS -root_buf [lindex $::HV_CTS_BUFS end] -sink_clustering_enable
    set_propagated_clock [all_clocks]
    estimate_parasitics -placement
    repair_clock_nets
    detailed_placement
    stamp cts
}
estimate_parasitics -placement
# -skip_buffer_removal: the restoring buffers are not the resizer's to take out
repair_timing -setup -skip_pin_swap -skip_buffer_removal
if {$hv_clock ne ""} { repair_timing -hold -hold_margin 0.05 }
detailed_placement
estimate_parasitics -placement
repair_design -slew_margin 10 -cap_margin 10
detailed_placement
puts "HV_REPAIR timing: [hv_slew_cap] after repair_timing; worst slack [format %.3f [worst_slack -max]] ns (placement parasitics)"
report_check_types -max_slew -max_capacitance -violators
filler_placement $::HV_FILL
check_placement -verbose
stamp repair

# threads for detailed routing (pin access dominates: off-track pins, README finding 4); default 1
set_thread_count [expr {[info exists ::env(HV_THREADS)] ? $::env(HV_THREADS) : 1}]

# signal routing on met1-met5 (pins are reached from li1 through mcon, as on sky130hd);
# HV_ROUTE_LI1=1 adds li1 as a routing layer (the first platform did, when or2 B and
# mux2_tg_2 A0 sat under their cells' own met1; with li1 the router crawled on mult8)
if {[info exists ::env(HV_ROUTE_LI1)] && $::env(HV_ROUTE_LI1)} {
    set_routing_layers -signal li1-met5
    set_global_routing_layer_adjustment li1 0.8
} else {
    set_routing_layers -signal met1-met5
}
global_route -verbose
stamp global_route
if {[catch {detailed_route -output_drc $out/${design}_route_drc.rpt -verbose 1} e]} {
    puts "HV_FAIL detailed_route: $e"
    exit 1
}
stamp detailed_route

set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set ca [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set ia 0.0
foreach i [$block getInsts] {
    set mm [$i getMaster]
    if {[$mm getName] in $::HV_FILL} continue
    set ia [expr {$ia + double([$mm getWidth]) * [$mm getHeight] / $dbu / $dbu}]
}
puts [format "HV_AREA core %.2f um2 (%.2f x %.2f), cells without fill %.2f um2, utilization %.1f %%" \
    $ca [expr {[$core dx] / double($dbu)}] [expr {[$core dy] / double($dbu)}] $ia [expr {100 * $ia / $ca}]]
report_design_area
report_wire_length -net * -summary

# parasitics of the routed nets for block/sta.tcl (RC per layer from the tech LEF)
hv_set_rc
estimate_parasitics -global_routing -spef_file $out/${design}.spef
# with two corners OpenROAD writes DESIGN_tt.spef and DESIGN_ss.spef; the wire RC is the
# same in both (the tech LEF's), so one file serves every corner
if {[file exists $out/${design}_tt.spef]} {
    file rename -force $out/${design}_tt.spef $out/${design}.spef
    file delete $out/${design}_ss.spef
}
stamp parasitics

write_def     $out/${design}.def
write_verilog -include_pwr_gnd $out/${design}_routed_pwr.v
# the logic netlist for OpenSTA and Icarus (block/netlist.tcl, from the DEF just written)
if {[catch {exec [info nameofexecutable] -exit $::HV_ROOT/block/netlist.tcl 2>@1} e] || ![string match *HV_NETLIST* $e]} {
    puts "HV_FAIL block/netlist.tcl: $e"
    exit 1
}
stamp done
