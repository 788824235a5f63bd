# magic script (tests/cases/mstg_dff/make_cases.tcl): the reference layout of
# hu_dfxtp_mstg_1 drawn 27 sites wide as case_extra.mag, with two more CLK -> CKN
# inverters (nfet 0.52, pfet 0.78: the template's widest fingers) at its right,
# in parallel with the clock inverter: CLK from the met2 track, CKN onto met1 1.81.
source [file join $env(HU_ROOT) lib magic draw.tcl]
rename ::hu::begin ::hu::begin_ref
proc ::hu::begin {name args} { ::hu::begin_ref case_extra 27 logic }
rename ::hu::finish ::hu::finish_ref
proc ::hu::finish {} {
    global S xq b gy ylo
    foreach x [list [expr {$xq + 0.40}] [expr {$xq + 1.35}]] {
        lassign [hu::chain_inv $x 0.52 0.78 $gy] xp xo
        hu::to_m2 $xp $ylo
        hu::via1 $xo 1.81
    }
    hu::wire metal2 0.14 $b $ylo $xp $ylo
    hu::m1 [dict get $S a] 1.81 $xo 1.81
    ::hu::finish_ref
}
source [file join $env(HU_ROOT) cells hu_dfxtp_mstg_1 layout.tcl]
quit -noprompt
