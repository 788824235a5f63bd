# Check for cells with no logic (tap, later fill): a DC test on the extracted
# netlist with R and C. With VPWR at VDD and VGND at 0, the cell may draw no
# more than `limit` amps (no leakage path), and it must hold no device. Rails
# that extract as one net (a short) fail with current "inf".
# Alone: tclsh lib/check/tapdc.tcl DIR CELL
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }
source [file join [file dirname [info script]] bench.tcl]

proc ::hv::check_tapdc {dir cell {limit 1e-12} {corner tt_025C_1v80}} {
    set net $dir/${cell}_pex.spice
    set devs [regexp -all -line {^X} [slurp $dir/$cell.spice]]
    # rails shorted together extract as one net: no VPWR-to-VGND path to measure, a FAIL
    set ports [subckt_ports $net $cell]
    # (a tap's rails extract under their body names VPB, VNB: either name counts)
    if {"VPWR" ni $ports && "VPB" ni $ports || "VGND" ni $ports && "VNB" ni $ports} { return [list 0 $devs inf] }
    # (a datasheet reads the same current at every corner, at the corner's VDD)
    set vdd [expr {$corner eq "tt_025C_1v80" ? 1.8 : [dict get [corner $corner] vdd]}]
    set frag [dict create netlist "Vt t_vdd 0 $vdd\n[instance t $net $cell [rails_map t t_vdd]]\n" \
        meas [list ".meas tran t_i FIND i(vt) AT=0.9n"] stop 1]
    set res [run_bench $dir dc $corner [list $net] [list $frag]]
    set i [expr {abs([dict get $res t_i])}]
    # a decap (record kind decap) may hold devices, each a MOS capacitor: drain and
    # source on one rail, gate on the other
    set caps 0
    foreach {- d g s} [regexp -all -inline -line {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s} [slurp $dir/$cell.spice]] {
        if {$d eq $s && [lsort [list $d $g]] eq {VGND VPWR}} { incr caps }
    }
    set rec [cell_record $cell]
    set decap [expr {[dict exists $rec kind] && [dict get $rec kind] eq "decap" && $caps == $devs}]
    list [expr {($devs == 0 || $decap) && $i <= $limit}] $devs $i
}

if {[info script] eq $::argv0} {
    lassign $argv dir cell
    lassign [::hv::check_tapdc [file normalize $dir] $cell] ok devs i
    puts "[expr {$ok ? "PASS" : "FAIL"}] $devs devices, [expr {$i eq "inf" ? "VPWR and VGND are one net (shorted)" : "[format %.3g $i] A from VPWR at 1.8 V"}]"
    exit [expr {!$ok}]
}
