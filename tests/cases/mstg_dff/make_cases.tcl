#!/usr/bin/env tclsh
# Writes the broken answers of lab mstg_dff from the reference (cells/hu_dfxtp_mstg_1):
#   tclsh tests/cases/mstg_dff/make_cases.tcl
# README.md says what each must fail.
set casedir [file dirname [file normalize [info script]]]
source [file join $casedir .. .. .. lib hulvet base.tcl]
set cell hu_dfxtp_mstg_1
set mag [::hv::slurp [::hv::ensure_ref $cell]/$cell.mag]

# 1. D and CLK swapped: the two input labels trade places.
set n [regsub -all -line {^(rlabel locali .* )D$} $mag {\1@SWAP@} sw]
set m [regsub -all -line {^(rlabel locali .* )CLK$} $sw {\1D} sw]
if {!$n || !$m} { error "no D and CLK labels" }
::hv::spit $casedir/d_clk_swapped.mag [string map {@SWAP@ CLK} $sw]

# 2. An extra row of fingers on the clock inverter (extra_fingers.tcl): it
#    works, but every cycle charges their gates and drains.
set dir [::hv::build_dir cases mstg_dff]
file delete -force $dir; file mkdir $dir
::hv::magic [file join $casedir extra_fingers.tcl] $dir [list ROOT $::hv::root]
if {![file exists $dir/case_extra.mag]} { error "extra_fingers.tcl wrote nothing" }
file copy -force $dir/case_extra.mag $casedir/extra_fingers.mag
puts "wrote d_clk_swapped.mag extra_fingers.mag"
