#!/usr/bin/env tclsh
# make speed (and make report): reports/speed.md, every speed cell (a record naming
# its hvt_twin) beside that twin on the speed cell's lab bench, at tt and ss:
# area, input cap, tpd, energy per transition (every supply, inputs driven:
# lib/check/energy.tcl) and leakage, both extracted with R and C by the same flow.
# Below it, the devices themselves (one ngspice session per corner): why the
# speed option is pfet_01v8 and no lvt device. One cell, corner per job, in parallel.
source [file join [file dirname [file normalize [info script]]] base.tcl]
source [file join $::hv::root lib hulvet grade.tcl]
source [file join $::hv::root lib hulvet compare.tcl]

set corners [dict keys $::T::corners]

# The speed cells and the lab whose cell each is: {speed twin lab}
proc speed_cells {} {
    set out {}
    foreach l [::hv::lab_names] {
        set lab [::hv::lab $l]
        if {[dict exists $lab block] || ![dict exists $lab cell]} continue
        set rec [::hv::cell_record [dict get $lab cell]]
        if {[dict exists $rec hvt_twin]} { lappend out [list [dict get $lab cell] [dict get $rec hvt_twin] $l] }
    }
    return $out
}

file mkdir [::hv::build_dir speed]

# One measurement: CELL on lab LAB's bench at CORNER -> build/speed/CELL.CORNER.txt
proc measure_one {labname cell corner} {
    set lab [::hv::lab $labname]
    set rd [::hv::ensure_ref $cell]
    ::hv::check_ext $rd $cell
    # the lab cell's Verilog states the function; the twin has the same pins
    set fig [::hv::measure $lab $rd $cell $corner]
    if {![dict get $fig ok]} { ::hv::fail "$cell fails its function at $corner: [dict get $fig bad]" }
    dict set fig area_um2 [::hv::cell_area $rd/$cell.mag]
    ::hv::spit [::hv::build_dir speed $cell.$corner.txt] $fig
}

# Drain current of single devices at |Vgs| = |Vds| = VDD (on) and Vgs = 0 (off):
# the template's widest fingers, and the lvt devices at the sizes the rules leave.
set devices {
    pfet_01v8_hvt {p 0.78 0.15 "hvt cells' pfet (widest finger)"}
    pfet_01v8     {p 0.65 0.15 "speed cells' pfet (widest finger under the bar)"}
    pfet_01v8_lvt {p 0.46 0.35 "L >= 0.35 (poly.1b); W it could have without a bar"}
    nfet_01v8     {n 0.52 0.15 "every cell's nfet (widest finger)"}
    nfet_01v8_lvt {n 0.42 0.15 "a width the models accept; the template leaves W <= 0.385"}
}
proc device_deck {corner} {
    set c [dict get $::T::corners $corner]
    set vdd [dict get $c vdd]
    set d "* device currents, $corner\n.lib [::hv::pdk]/libs.tech/combined/sky130.lib.spice [dict get $c lib]\n"
    append d ".temp [dict get $c temp]\n.option gmin=1e-15\nVdd vdd 0 $vdd\nVg g 0 0\nVgn gn 0 $vdd\n"
    set k 0
    foreach {dev spec} $::devices {
        lassign $spec t w l
        incr k
        if {$t eq "p"} {
            append d "V$k d$k 0 0\nX$k d$k g vdd vdd sky130_fd_pr__$dev w=$w l=$l\n"
        } else {
            append d "V$k vdd d$k 0\nX$k d$k gn 0 0 sky130_fd_pr__$dev w=$w l=$l\n"
        }
    }
    set probes {}
    for {set i 1} {$i <= $k} {incr i} { lappend probes "abs(i(V$i))" }
    append d ".control\nop\nprint [join $probes { }]\n"
    append d "alter Vg dc $vdd\nalter Vgn dc 0\nop\nprint [join $probes { }]\n.endc\n.end\n"
}
proc measure_devices {corner} {
    set dir [::hv::build_dir speed devices.$corner]
    file mkdir $dir
    ::hv::spit $dir/.spiceinit "[::hv::slurp [::hv::pdk]/libs.tech/combined/spinit]\nset num_threads=1\n"
    ::hv::spit $dir/dev.sp [device_deck $corner]
    set log [::hv::run sh -c "cd $dir && ngspice -b dev.sp"]
    set vals [lmap {- v} [regexp -all -inline {abs\(i\(v\d+\)\) = ([-0-9.e+]+)} $log] {set v}]
    set n [expr {[dict size $::devices]}]
    if {[llength $vals] != 2 * $n} { ::hv::fail "device deck at $corner: [llength $vals] currents of [expr {2 * $n}] (see $dir)" }
    # the nfet_01v8_lvt the template would leave room for (W 0.385): has the kit a model for it?
    set lone [string map {"w=0.42 l=0.15" "w=0.385 l=0.15"} [::hv::slurp $dir/dev.sp]]
    ::hv::spit $dir/lvt385.sp $lone
    set log385 [::hv::run sh -c "cd $dir && ngspice -b lvt385.sp"]
    set modelled [expr {![regexp -nocase {error|could not find a valid modelname} $log385]}]
    ::hv::spit [::hv::build_dir speed devices.$corner.txt] [list [lrange $vals 0 $n-1] [lrange $vals $n end] $modelled]
}

switch -- [lindex $argv 0] {
    --one { measure_one {*}[lrange $argv 1 end]; exit 0 }
    --devices { measure_devices [lindex $argv 1]; exit 0 }
}

# extraction first, one cell at a time: the corners' jobs of a cell share its build
foreach sc [speed_cells] { foreach c [lrange $sc 0 1] { ::hv::check_ext [::hv::ensure_ref $c] $c } }
set jobs {}
foreach sc [speed_cells] {
    lassign $sc speed twin l
    foreach corner $corners { foreach c [list $speed $twin] { lappend jobs [list tclsh [info script] --one $l $c $corner] } }
}
foreach corner $corners { lappend jobs [list tclsh [info script] --devices $corner] }
set failed 0
::hv::pool $jobs {apply {{cmd text clean} { if {!$clean} { puts stderr "speed: $cmd: $text"; incr ::failed } }}}
if {$failed} { puts stderr "speed: $failed measurement(s) failed"; exit 1 }

set md "# Speed cells (pfet_01v8) next to their hvt twins (generated by make speed / make report)\n\n"
append md "Each speed cell against the hvt cell it varies, on the speed cell's lab bench (load, slew), both extracted with R and C by the same Magic flow. "
append md "Every input is driven by an inverter (hu_inv_1, extracted); tpd is from the driver's input (50% to 50%, rise and fall averaged), energy per transition counts every supply, the drivers' included (lib/check/energy.tcl), leakage is the supply current at the operating point averaged over the input states, Cin the pin's gate charge alone. "
append md "The hvtp arrangement that lets a speed cell abut every other cell, and why no lvt device fits, are in tech/template.tcl.\n\n"
append md "| corner | speed cell | hvt twin | lab | area um2 | Cin fF | tpd ps | energy fJ | leak pW | twin Cin fF | twin tpd ps | twin energy fJ | twin leak pW | tpd speed/hvt | energy speed/hvt | leak speed/hvt |\n"
append md "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
foreach corner $corners {
    foreach sc [speed_cells] {
        lassign $sc speed twin l
        set s [::hv::slurp [::hv::build_dir speed $speed.$corner.txt]]
        set h [::hv::slurp [::hv::build_dir speed $twin.$corner.txt]]
        set row [list $corner $speed $twin $l [format %.2f [dict get $s area_um2]]]
        foreach f [list $s $h] {
            lappend row [format %.2f [dict get $f cin_ff]] [format %.1f [dict get $f tpd_ps]] [format %.2f [dict get $f energy_fj]] [format %.2f [dict get $f leak_pw]]
        }
        foreach k {tpd_ps energy_fj leak_pw} { lappend row [format %.3g [expr {[dict get $s $k] / [dict get $h $k]}]] }
        if {[dict get $s area_um2] != [dict get $h area_um2]} { lset row 4 "[lindex $row 4] (twin [format %.2f [dict get $h area_um2]])" }
        append md "| [join $row { | }] |\n"
    }
}
append md "\n## The devices (drain current of one finger, |Vgs| = |Vds| = VDD on, Vgs = 0 off; gmin 1e-15)\n\n"
append md "| device | W um | L um | why this size | [join [lmap c $corners {set c "on uA $c | off pA $c"}] { | }] |\n"
append md "|---|---|---|---|[string repeat ---| [expr {2 * [llength $corners]}]]\n"
set i 0
foreach {dev spec} $devices {
    lassign $spec t w l why
    set row [list $dev $w $l $why]
    foreach corner $corners {
        lassign [::hv::slurp [::hv::build_dir speed devices.$corner.txt]] on off
        lappend row [format %.1f [expr {[lindex $on $i] * 1e6}]] [format %.3g [expr {[lindex $off $i] * 1e12}]]
    }
    append md "| [join $row { | }] |\n"
    incr i
}
foreach corner $corners {
    set m [lindex [::hv::slurp [::hv::build_dir speed devices.$corner.txt]] 2]
    append md "\nnfet_01v8_lvt at W 0.385, $corner: [expr {$m ? "ngspice simulates it" : "ngspice stops: the kit's models have no bin for it"}].\n"
}
::hv::spit [file join $::hv::root reports speed.md] $md
puts "reports/speed.md"
