#!/usr/bin/env tclsh
# Build one cell's .mag, GDS and LEF from its layout source into build/cells/CELL/.
source [file join [file dirname [file normalize [info script]]] base.tcl]
if {[catch {puts [::hv::ensure_ref [lindex $argv 0]]} e]} { puts stderr "build $argv: $e"; exit 1 }
