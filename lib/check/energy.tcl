# Check: delay, energy per transition and input capacitance of one arc at the
# lab's load and input slew, in the same ngspice session as the function check.
#   tpd    = (t_in_rise + t_in_fall) / 2, 50% to 50%
#   energy = VDD * (charge drawn from VDD over the rise and the fall) / 2
#   cin    = charge drawn by the input pin over its rising edge / VDD
# Alone: tclsh lib/check/energy.tcl DIR CELL VERILOG IN OUT [CORNER]
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }
source [file join [file dirname [info script]] truth.tcl]
source [file join [file dirname [info script]] bench.tcl]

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

proc ::hv::energy_fragment {netlist cell truth vdd opts in out} {
    lassign $truth ins outs rows
    set k [sensitize $truth $in $out]
    set tr [expr {[dict get $opts slew_ns] / 0.8}]
    set t1 0.2; set half [expr {[dict get $opts period_ns] / 2.0}]
    set t2 [expr {$t1 + $half}]; set t3 [expr {$t2 + $half}]
    set map [rails_map e e_vdd]
    set text "Ve e_vdd 0 $vdd\n"
    foreach i $ins {
        dict set map $i e_$i
        if {$i eq $in} {
            append text "Ve_$i e_$i 0 PWL(0 0 ${t1}n 0 [expr {$t1 + $tr}]n $vdd ${t2}n $vdd [expr {$t2 + $tr}]n 0)\n"
        } else {
            append text "Ve_$i e_$i 0 [expr {(($k >> [lsearch $ins $i]) & 1) * $vdd}]\n"
        }
    }
    foreach o $outs {
        dict set map $o e_$o
        append text "Ce_$o e_$o 0 [dict get $opts load_ff]f\n"
    }
    append text [instance e $netlist $cell $map] \n
    set h [expr {$vdd / 2.0}]
    set meas [list \
        ".meas tran e_tp_r TRIG v(e_$in) VAL=$h RISE=1 TARG v(e_$out) VAL=$h CROSS=1" \
        ".meas tran e_tp_f TRIG v(e_$in) VAL=$h FALL=1 TARG v(e_$out) VAL=$h CROSS=2" \
        ".meas tran e_q_r INTEG i(ve) FROM=${t1}n TO=${t2}n" \
        ".meas tran e_q_f INTEG i(ve) FROM=${t2}n TO=${t3}n" \
        ".meas tran e_q_in INTEG i(ve_$in) FROM=${t1}n TO=[expr {$t1 + $tr + 0.2}]n"]
    dict create netlist $text meas $meas stop $t3
}

# Figures in ps, fJ, fF.
proc ::hv::energy_figures {res vdd} {
    foreach k {e_tp_r e_tp_f e_q_r e_q_f e_q_in} {
        if {![dict exists $res $k]} { fail "the delay/energy arc did not switch ($k not measured)" }
    }
    dict create \
        tpd_ps [expr {([dict get $res e_tp_r] + [dict get $res e_tp_f]) / 2 * 1e12}] \
        energy_fj [expr {-$vdd * ([dict get $res e_q_r] + [dict get $res e_q_f]) / 2 * 1e15}] \
        cin_ff [expr {-[dict get $res e_q_in] / $vdd * 1e15}]
}

if {[info script] eq $::argv0} {
    lassign $argv dir cell vfile in out corner
    if {$corner eq ""} { set corner tt_025C_1v80 }
    set dir [file normalize $dir]
    set truth [::hv::truth_table [file normalize $vfile] $cell $dir]
    set vdd [dict get $::T::corners $corner vdd]
    set net $dir/${cell}_pex.spice
    set res [::hv::run_bench $dir energy $corner [list $net] \
        [list [::hv::energy_fragment $net $cell $truth $vdd {period_ns 2 slew_ns 0.05 load_ff 5} $in $out]]]
    puts [::hv::energy_figures $res $vdd]
}
