# magic script (tests/cases/tspc_dffr/make_cases.tcl): the reference layout of
# hu_dfrtp_tspc_1 drawn 15 sites wide as case_extra.mag, with three nfet and
# three pfet fingers added on CLK at its right, their diffusions on the rails.
source [file join $env(HU_ROOT) lib magic draw.tcl]
rename ::hu::begin ::hu::begin_ref
proc ::hu::begin {name args} { ::hu::begin_ref case_extra 15 logic }
rename ::hu::finish ::hu::finish_ref
proc ::hu::finish {} {
    set gates {5.04 5.47 5.90}
    hu::fets n 4.775 6.315 0.52 $gates
    hu::fets p 4.775 6.315 0.78 $gates
    foreach g $gates { hu::gate $g }
    foreach x {4.9 5.33 5.76 6.19} {
        hu::cut ndc $x $::T::ncon_y; hu::to_rail $x $::T::ncon_y
        hu::cut pdc $x $::T::pcon_y; hu::to_rail $x $::T::pcon_y
    }
    # the gates joined by a poly bar in the gap, one contact, over to the CLK track (y 1.30)
    hu::rect poly 5.04 0.90 6.05 1.17
    hu::pcon 5.545 1.035
    hu::li 5.46 0.87 5.63 1.20
    hu::via1 5.545 1.035
    hu::m1 3.56 1.30 5.545 1.30
    hu::rect metal1 5.40 0.92 5.69 1.37   ;# the via's pad up to the track: no notch (met1.2)
    ::hu::finish_ref
}
source [file join $env(HU_ROOT) cells hu_dfrtp_tspc_1 layout.tcl]
quit -noprompt
