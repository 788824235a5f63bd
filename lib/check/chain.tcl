# Check: OpenSTA on our Liberty against ngspice on our extracted cells, on the
# same chain: hu_inv_1 -> hu_nand2_1 (A) -> hu_inv_2 -> hu_and2_1 (A) -> hu_inv_4,
# 0.05 ns input slew, 8 fF on the last output, tt. The arrival of the rising and
# the falling input edge at the end must agree within 10%.
# Alone: tclsh lib/check/chain.tcl
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }
source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] ext.tcl]

namespace eval ::hv {
    # instance cell input output; the other inputs are tied high
    variable chain {
        u1 hu_inv_1   A n1
        u2 hu_nand2_1 A n2
        u3 hu_inv_2   A n3
        u4 hu_and2_1  A n4
        u5 hu_inv_4   A out
    }
}

proc ::hv::check_chain {} {
    variable chain
    need sta
    set dir [build_dir chain]; file mkdir $dir
    set corner tt_025C_1v80
    set vdd [dict get $::T::corners $corner vdd]
    set cells [lsort -unique [lmap {i c a o} $chain {set c}]]
    set nets {}
    foreach c $cells {
        set rd [ensure_ref $c]
        check_ext $rd $c
        lappend nets $rd/${c}_pex.spice
    }
    # ngspice: the extracted chain
    set tr [expr {0.05 / 0.6}]
    set text "Vc c_vdd 0 $vdd\nVin in 0 PWL(0 0 0.2n 0 [expr {0.2 + $tr}]n $vdd 3.2n $vdd [expr {3.2 + $tr}]n 0)\nCout out 0 8f\n"
    set prev in
    foreach {i c a o} $chain {
        set map [rails_map $i c_vdd]
        foreach p [subckt_ports [build_dir cells $c ${c}_pex.spice] $c] {
            if {![dict exists $map $p]} { dict set map $p [expr {$p eq $a ? $prev : ($p in {Y X} ? $o : "c_vdd")}] }
        }
        append text [instance $i [build_dir cells $c ${c}_pex.spice] $c $map] \n
        set prev $o
    }
    set h [expr {$vdd / 2}]
    set frag [dict create netlist $text stop 6 meas [list \
        ".meas tran c_r TRIG v(in) VAL=$h RISE=1 TARG v(out) VAL=$h CROSS=1" \
        ".meas tran c_f TRIG v(in) VAL=$h FALL=1 TARG v(out) VAL=$h CROSS=2"]]
    set res [run_bench $dir chain $corner $nets [list $frag]]
    set spice [list [expr {[dict get $res c_r] * 1e9}] [expr {[dict get $res c_f] * 1e9}]]
    # OpenSTA: the same chain from the committed Liberty
    set v "module chain (in, out);\n  input in; output out;\n  wire n1, n2, n3, n4;\n"
    set prev in
    foreach {i c a o} $chain {
        set conns [list ".$a\($prev\)"]
        foreach p [subckt_ports [build_dir cells $c ${c}_pex.spice] $c] {
            if {$p in {VPWR VGND VPB VNB} || $p eq $a} continue
            lappend conns [expr {$p in {Y X} ? ".$p\($o\)" : ".$p\(1'b1\)"}]
        }
        append v "  $c $i ([join $conns {, }]);\n"
        set prev $o
    }
    append v "endmodule\n"
    spit $dir/chain.v $v
    set s ""
    foreach c $cells { append s "read_liberty [file join [cells_dir] $c ${c}__$corner.lib]\n" }
    append s "read_verilog $dir/chain.v\nlink_design chain\nset_input_transition 0.05 \[get_ports in\]\nset_load 0.008 \[get_ports out\]\n"
    # a virtual clock only to make the path a constrained one; its period is moot
    append s "create_clock -name v -period 100\nset_input_delay 0 -clock v \[get_ports in\]\nset_output_delay 0 -clock v \[get_ports out\]\n"
    foreach {edge e} {rise r fall f} {
        append s "puts HU_STA_$e\nreport_checks -${edge}_from \[get_ports in\] -to \[get_ports out\] -digits 5\n"
    }
    append s "exit\n"
    spit $dir/chain_sta.tcl $s
    set out [run sta -no_init -no_splash -exit $dir/chain_sta.tcl]
    # the data arrival time of each report
    if {![regexp {HU_STA_r.*?([0-9.]+)\s+data arrival time} $out -> sr] || ![regexp {HU_STA_f.*?([0-9.]+)\s+data arrival time} $out -> sf]} {
        fail "OpenSTA gave no arrival for the chain: $out"
    }
    set bad {}
    foreach name {rise fall} sp $spice st [list $sr $sf] {
        if {abs($st - $sp) > 0.1 * $sp} { lappend bad [format "input %s: OpenSTA %.1f ps, ngspice %.1f ps" $name [expr {$st * 1000}] [expr {$sp * 1000}]] }
    }
    list $bad [format "rise: STA %.1f ps / ngspice %.1f ps; fall: STA %.1f ps / ngspice %.1f ps" \
        [expr {$sr * 1000}] [expr {[lindex $spice 0] * 1000}] [expr {$sf * 1000}] [expr {[lindex $spice 1] * 1000}]]
}

if {[info script] eq $::argv0} {
    lassign [::hv::check_chain] bad msg
    puts "[expr {[llength $bad] ? "FAIL" : "PASS"}] $msg"
    exit [expr {[llength $bad] > 0}]
}
