# Everything a check needs before it runs; sourced once.
set here [file dirname [file normalize [info script]]]
foreach f {util.tcl arrays.tcl ref.tcl lab.tcl pool.tcl} { source [file join $here $f] }
unset here
