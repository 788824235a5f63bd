# magic script (tests/cases/pulse_latch/make_cases.tcl): hu_pgen_1 with its
# three-inverter delay chain cut to one inverter (L = 0.65): the first chain
# inverter is drawn longer, the second and third are left out and the first's
# output runs straight to the NAND's DLB pad.
source [file join $env(HU_ROOT) lib magic draw.tcl]
rename ::hu::chain_inv ::hu::chain_inv_ref
set ::case_calls 0
proc ::hu::chain_inv {x wn wp gy {L 0.15} {mirror 0}} {
    incr ::case_calls
    switch $::case_calls {
        1 { set ::case_out [::hu::chain_inv_ref $x $wn $wp $gy 0.65 $mirror]; return $::case_out }
        2 - 3 { set o [lindex $::case_out 1]; return [list [expr {$o + 0.085}] $o] }
        default { return [::hu::chain_inv_ref $x $wn $wp $gy $L $mirror] }
    }
}
rename ::hu::begin ::hu::begin_ref
proc ::hu::begin {name args} { ::hu::begin_ref case_short 14 pgen }
source [file join $env(HU_ROOT) cells hu_pgen_1 layout.tcl]
quit -noprompt
