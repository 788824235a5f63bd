# hulvet OpenROAD platform: our own, from the template and the committed cell views.
# Needs `make tech` (build/tech/) and `tclsh block/merge.tcl` (build/block/) first.
set ::HV_ROOT [file normalize [file join [file dirname [info script]] ..]]
source $::HV_ROOT/tech/template.tcl
read_lef     $::HV_ROOT/build/tech/hulvet.tlef
read_lef     $::HV_ROOT/build/block/cells.lef
# both corners: repair_design, repair_timing (setup and hold) and CTS see tt and ss
# (a hold fixed at tt alone came back -0.16 ns at ss on radd8; a TG output's slew into a
# flop's D, within the limit at tt, was 1.55 ns at ss)
# (block/netlist.tcl sets ::HV_NO_LIBERTY: it only rewrites a DEF as Verilog, and a DEF read
# after two corners' Liberty makes OpenROAD call the ss cells master-less, ORD-2056)
if {![info exists ::HV_NO_LIBERTY]} {
    define_corners tt ss
    read_liberty -corner tt $::HV_ROOT/build/block/hulvet_tt.lib
    read_liberty -corner ss $::HV_ROOT/build/block/hulvet_ss.lib
}
# cells the flow needs by role
set ::HV_TAP     hu_tap_1
set ::HV_FILL    {hu_fill_8 hu_fill_4 hu_fill_2 hu_fill_1}
set ::HV_TIE     {hu_tie_1 HI LO}
proc hv_tracks {} { source $::HV_ROOT/build/tech/tracks.tcl }
# Wire and via RC for estimate_parasitics, from our tech LEF (build/tech/hulvet.tlef, the
# kit's layer data): per routing layer at its minimum width w, r = RPERSQ / w and
# c = CPERSQDIST * w + 2 * EDGECAPACITANCE (plate + both fringes, no coupling to
# neighbours); per cut layer its RESISTANCE. Units: kohm/um, pF/um (the Liberty's).
# OpenRCX (extract_parasitics) is not used: even with -lef_rc it wants a model file,
# and the only ones at hand belong to $FLOW_HOME's platforms.
proc hv_set_rc {} {
    set dbu [[ord::get_db_block] getDbUnitsPerMicron]
    foreach l [[ord::get_db_tech] getLayers] {
        set n [$l getName]
        switch [$l getType] {
            ROUTING {
                set w [expr {double([$l getWidth]) / $dbu}]
                set r [expr {[$l getResistance] / $w / 1000.0}]
                set c [expr {[$l getCapacitance] * $w + 2 * [$l getEdgeCapacitance]}]
                if {$r <= 0 || $c <= 0} { error "hv_set_rc: layer $n has no RC in the tech LEF" }
                set_layer_rc -layer $n -resistance $r -capacitance $c
            }
            CUT {
                if {[$l getResistance] > 0} { set_layer_rc -via $n -resistance [expr {[$l getResistance] / 1000.0}] }
            }
        }
    }
}
# cells by role for synthesis and repair, from the cells the merged LEF holds (so a cell
# with a committed LEF and Liberty is picked up without edits)
set ::HV_CELLS [lmap m [[lindex [[ord::get_db] getLibs] end] getMasters] {$m getName}]
# never inserted or swapped in by the resizer or CTS: pass-gate inputs (TG muxes, xor3),
# multi-output adders, ties, the speed cells hu_hs_*, the cells of block/pin_access.tcl
# (block/synth.tcl says why; taps and fills have no Liberty)
source $::HV_ROOT/block/pin_access.tcl
set ::HV_DONT_USE_REPAIR [concat [lsearch -all -inline -regexp $::HV_CELLS {^hu_(mux2_tg|xor3_tg|fa|ha|tie|hs)_}] \
    [lmap c $::HV_NO_PIN_ACCESS {expr {$c in $::HV_CELLS ? $c : [continue]}}]]
# clock tree: the clock buffers when the library has them, else our general buffers
set ::HV_CTS_BUFS [lsort [lsearch -all -inline -glob $::HV_CELLS hu_clkbuf_*]]
if {![llength $::HV_CTS_BUFS]} { set ::HV_CTS_BUFS [lsort [lsearch -all -inline -glob $::HV_CELLS hu_buf_*]] }
# the restoring buffer (block/restore.tcl): the narrowest general buffer the library has
set ::HV_RESTORE_BUF [lindex [lsort -command {apply {{a b} {
    expr {[[[ord::get_db] findMaster $a] getWidth] - [[[ord::get_db] findMaster $b] getWidth]}
}}} [lsearch -all -inline -regexp $::HV_CELLS {^hu_buf_\d+$}]] 0]
# max slew / max capacitance violations against the Liberty's limits (placement or route parasitics)
proc hv_slew_cap {} {
    return "[sta::max_slew_violation_count] max-slew, [sta::max_capacitance_violation_count] max-cap violations"
}
