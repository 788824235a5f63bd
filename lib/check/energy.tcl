# Check: delay, energy per transition and input capacitance of one arc at the
# lab's load and input slew, in the same ngspice session as the function check.
# Every input of the cell is driven by a real inverter (the reference hu_inv_1,
# extracted with R and C; renamed hv_driver so that it never clashes with the
# cell under test), whose input gets the bench's slew; the cell and every driver
# share one supply, so the energy counts every joule the arc costs: a TG cell
# takes its output charge through its data and select inputs, i.e. from their
# drivers' supplies.
#   tpd    = (t_rise + t_fall) / 2, 50% of the toggling driver's INPUT to 50% of
#            the output (the driver's own delay, loaded by this cell, included)
#   energy = VDD * (charge from the shared supply over the rise and the fall,
#            less what the toggling driver draws with nothing on its output) / 2
#   energy_vpwr = the cell's own VPWR share of it (what was counted before)
#   cin    = gate charge alone: charge into the input pin over its rising edge
#            (through a 0 V sense source), with the other inputs in the state that
#            draws the least of all states, i.e. the TG behind the pin off and the
#            output not charged through it; / VDD
# Alone: tclsh lib/check/energy.tcl DIR LAB [CORNER]  (the lab's cell, arc and bench)
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }
source [file join [file dirname [info script]] truth.tcl]
source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] ext.tcl]

# Values of the other inputs that let `in` toggle `out` (from the truth table).
proc ::hv::sensitize {truth in out} {
    lassign $truth ins outs rows
    set b [lsearch $ins $in]
    foreach {k want} $rows {
        if {($k >> $b) & 1} continue
        set k1 [expr {$k | (1 << $b)}]
        if {[dict get $want $out] ne [dict get [dict get $rows $k1] $out]} { return $k }
    }
    fail "$in never changes $out in the Verilog model"
}

# The input driver: hu_inv_1 as built from its source, extracted with R and C,
# written into dir as subckt hv_driver. Returns the file.
proc ::hv::driver_netlist {dir} {
    set f $dir/hv_driver.spice
    spit $f [regsub -all {\mhu_inv_1\M} [slurp [ref_pex hu_inv_1]] hv_driver]
    return $f
}

# An inverter driving node `out` from node `in` on supply `vdd`.
proc ::hv::driver {name drv in out vdd} {
    instance $name $drv hv_driver [dict merge [rails_map $name $vdd] [dict create A $in Y $out]]
}

proc ::hv::energy_fragment {netlist cell truth vdd opts in out} {
    lassign $truth ins outs rows
    set k [sensitize $truth $in $out]
    set drv [driver_netlist [file dirname $netlist]]
    set tr [expr {[dict get $opts slew_ns] / 0.8}]
    set t1 0.2; set half [expr {[dict get $opts period_ns] / 2.0}]
    set t2 [expr {$t1 + $half}]; set t3 [expr {$t2 + $half}]
    # the toggling driver's input falls at t1 (the cell's input rises) and rises at t2
    set toggle "PWL(0 $vdd ${t1}n $vdd [expr {$t1 + $tr}]n 0 ${t2}n 0 [expr {$t2 + $tr}]n $vdd)"
    set text ".include $drv\nVe e_vdd 0 $vdd\nVei e_vddi 0 $vdd\nVe_d e_d_$in 0 $toggle\n"
    # energy: the cell and all its drivers on e_vdd; an unloaded twin of the toggling driver
    # on e_vddi; the cell's own VPWR through a 0 V sense source (its share, reported apart)
    append text "Ve_cell e_vdd e_cvdd 0\n"
    set map [rails_map e e_cvdd]
    foreach i $ins {
        dict set map $i e_$i
        if {$i ne $in} {
            append text "Ve_d_$i e_d_$i 0 [expr {(1 - (($k >> [lsearch $ins $i]) & 1)) * $vdd}]\n"
        }
        append text [driver ed_$i $drv e_d_$i e_$i e_vdd] \n
    }
    append text [driver ei $drv e_d_$in e_idle e_vddi] \n
    foreach o $outs {
        dict set map $o e_$o
        append text "Ce_$o e_$o 0 [dict get $opts load_ff]f\n"
    }
    append text [instance e $netlist $cell $map] \n
    set h [expr {$vdd / 2.0}]
    set meas [list \
        ".meas tran e_tp_r TRIG v(e_d_$in) VAL=$h FALL=1 TARG v(e_$out) VAL=$h CROSS=1" \
        ".meas tran e_tp_f TRIG v(e_d_$in) VAL=$h RISE=1 TARG v(e_$out) VAL=$h CROSS=2" \
        ".meas tran e_q_r INTEG i(ve) FROM=${t1}n TO=${t2}n" \
        ".meas tran e_q_f INTEG i(ve) FROM=${t2}n TO=${t3}n" \
        ".meas tran e_qi_r INTEG i(vei) FROM=${t1}n TO=${t2}n" \
        ".meas tran e_qi_f INTEG i(vei) FROM=${t2}n TO=${t3}n" \
        ".meas tran e_qc_r INTEG i(ve_cell) FROM=${t1}n TO=${t2}n" \
        ".meas tran e_qc_f INTEG i(ve_cell) FROM=${t2}n TO=${t3}n"]
    # input capacitance: one copy per state of the other inputs, each with its own
    # supply and a 0 V sense source between the toggling driver and the pin
    set others [lsearch -all -inline -not -exact $ins $in]
    for {set s 0} {$s < (1 << [llength $others])} {incr s} {
        set p c${s}
        set cmap [rails_map $p ${p}_vdd]
        append text "V${p} ${p}_vdd 0 $vdd\nV${p}_sense ${p}_do ${p}_$in 0\n"
        append text [driver ${p}d_$in $drv e_d_$in ${p}_do ${p}_vdd] \n
        dict set cmap $in ${p}_$in
        set j 0
        foreach i $others {
            append text "V${p}_d_$i ${p}_d_$i 0 [expr {(1 - (($s >> $j) & 1)) * $vdd}]\n"
            append text [driver ${p}d_$i $drv ${p}_d_$i ${p}_$i ${p}_vdd] \n
            dict set cmap $i ${p}_$i
            incr j
        }
        foreach o $outs {
            dict set cmap $o ${p}_$o
            append text "C${p}_$o ${p}_$o 0 [dict get $opts load_ff]f\n"
        }
        append text [instance $p $netlist $cell $cmap] \n
        lappend meas ".meas tran e_qin_$s INTEG i(v${p}_sense) FROM=${t1}n TO=${t2}n"
    }
    dict create netlist $text meas $meas stop $t3
}

# Figures in ps, fJ, fF.
proc ::hv::energy_figures {res vdd} {
    foreach k {e_tp_r e_tp_f e_q_r e_q_f e_qi_r e_qi_f e_qin_0} {
        if {![dict exists $res $k]} { fail "the delay/energy arc did not switch ($k not measured)" }
    }
    set qin {}
    for {set s 0} {[dict exists $res e_qin_$s]} {incr s} { lappend qin [expr {abs([dict get $res e_qin_$s])}] }
    dict create \
        tpd_ps [expr {([dict get $res e_tp_r] + [dict get $res e_tp_f]) / 2 * 1e12}] \
        energy_fj [expr {-$vdd * ([dict get $res e_q_r] - [dict get $res e_qi_r] + [dict get $res e_q_f] - [dict get $res e_qi_f]) / 2 * 1e15}] \
        cin_ff [expr {[tcl::mathfunc::min {*}$qin] / $vdd * 1e15}] \
        energy_vpwr_fj [expr {$vdd * ([dict get $res e_qc_r] + [dict get $res e_qc_f]) / 2 * 1e15}]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] < 2} { puts stderr "usage: tclsh lib/check/energy.tcl DIR LAB \[CORNER\]"; exit 2 }
    lassign $argv dir name corner
    if {$corner eq ""} { set corner tt_025C_1v80 }
    if {[catch {
        set lab [::hv::lab $name]
        set cell [dict get $lab cell]
        set dir [file normalize $dir]
        set truth [::hv::truth_table [file join [::hv::cells_dir] $cell $cell.v] $cell $dir]
        set vdd [dict get [::hv::corner $corner] vdd]
        set net $dir/${cell}_pex.spice
        lassign [dict get $lab arc] in out
        set res [::hv::run_bench $dir energy $corner [list $net] \
            [list [::hv::energy_fragment $net $cell $truth $vdd [dict get $lab bench] $in $out]]]
        set fig [::hv::energy_figures $res $vdd]
    } msg]} { puts stderr "energy: $msg"; exit 2 }
    puts [format "%s %s -> %s at %s: tpd %.1f ps, energy %.2f fJ per transition (%.2f of it from the cell's VPWR), input cap %.2f fF (load %s fF, slew %s ns)" \
        $cell $in $out $corner [dict get $fig tpd_ps] [dict get $fig energy_fj] [dict get $fig energy_vpwr_fj] [dict get $fig cin_ff] \
        [dict get $lab bench load_ff] [dict get $lab bench slew_ns]]
}
