# Capacitance between the rails of a decap (hu_decap_4, hu_decap_8), measured in
# ngspice on its extracted netlist with R and C (build/cells/CELL/CELL_pex.spice, from
# `tclsh lib/hulvet/views.tcl CELL` or make test's nologic job): the charge the supply
# delivers on a 1 ns ramp of VPWR, with VGND at 0, over the voltage step.
#   C_avg: 0 -> VDD (what a supply bounce from a dead rail sees), C_vdd: VDD-0.1 -> VDD
#   (the small-signal value at the operating point). Per um2: over the cell's area.
#   tclsh cells/hu_decap_4/measure_cap.tcl CELL [corner]
# CELL may be the kit's twin (sky130_fd_sc_hd__decap_4): extracted by the same flow
# into build/kit/ (hulvet compare's kit_dir), its area from the kit's LEF.
source [file join [file dirname [file normalize [info script]]] .. .. lib hulvet base.tcl]
source [file join $::hv::root lib hulvet grade.tcl]
source [file join $::hv::root lib check bench.tcl]
source [file join $::hv::root lib hulvet compare.tcl]
lassign $argv cell corner
if {$corner eq ""} { set corner tt_025C_1v80 }
set kit [string match sky130_fd_sc_hd__* $cell]
set rd [expr {$kit ? [::hv::kit_dir $cell] : [::hv::ensure_ref $cell]}]
set net $rd/${cell}_pex.spice
if {![file exists $net]} { ::hv::check_ext $rd $cell }
set vdd [dict get [::hv::corner $corner] vdd]
set v0 [expr {$vdd - 0.1}]
set nl "Vfull f_vdd 0 PWL(0 0 0.5n 0 1.5n $vdd)\n[::hv::instance f $net $cell [::hv::rails_map f f_vdd]]\n"
append nl "Vtop s_vdd 0 PWL(0 $v0 0.5n $v0 1.5n $vdd)\n[::hv::instance s $net $cell [::hv::rails_map s s_vdd]]\n"
set meas [list ".meas tran q_full INTEG i(vfull) FROM=0.5n TO=3n" ".meas tran q_top INTEG i(vtop) FROM=0.5n TO=3n"]
set res [::hv::run_bench [file dirname $net] decap_cap $corner [list $net] [list [dict create netlist $nl meas $meas stop 3]]]
if {$kit} {
    set lef [::hv::slurp [::hv::pdk]/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef]
    regexp "MACRO $cell\n(.*?)\nEND $cell" $lef -> macro
    regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} $macro -> w h
    set area [expr {$w * $h}]
} else {
    set area [expr {[dict get [::hv::cell_record $cell] sites] * $::T::site_w * $::T::row_h}]
}
set c_avg [expr {abs([dict get $res q_full]) / $vdd * 1e15}]
set c_vdd [expr {abs([dict get $res q_top]) / 0.1 * 1e15}]
puts [format "%s %s: C_avg(0->%.2f V) %.2f fF, C(%.2f->%.2f V) %.2f fF; area %.2f um2: %.3f / %.3f fF/um2" \
    $cell $corner $vdd $c_avg $v0 $vdd $c_vdd $area [expr {$c_avg / $area}] [expr {$c_vdd / $area}]]
