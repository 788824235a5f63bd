#!/usr/bin/env tclsh
# Writes the broken answers of lab pulse_latch from the reference (cells/hu_pgen_1):
#   tclsh tests/cases/pulse_latch/make_cases.tcl
# README.md says what each must fail.
set casedir [file dirname [file normalize [info script]]]
source [file join $casedir .. .. .. lib hulvet base.tcl]
set dir [::hv::build_dir cases pulse_latch]
file delete -force $dir; file mkdir $dir
::hv::magic [file join $casedir pgen_short.tcl] $dir [list ROOT $::hv::root]
if {![file exists $dir/case_short.mag]} { error "pgen_short.tcl wrote nothing" }
file copy -force $dir/case_short.mag $casedir/pgen_short.mag
puts "wrote pgen_short.mag"
