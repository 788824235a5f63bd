# make setup: every tool and the kit this project runs, and their versions.
# Nothing is downloaded: the tools come with the machine (see README).
source [file join [file dirname [info script]] base.tcl]
set bad 0
foreach {tool ver} {magic {magic --version} netgen {} ngspice {ngspice --version} klayout {klayout -v} iverilog {iverilog -V} vvp {} tclsh {}} {
    if {[auto_execok $tool] eq ""} { puts "MISSING $tool: install it and put it on PATH"; set bad 1; continue }
    set v ""
    if {$ver ne ""} { catch {exec {*}$ver </dev/null 2>@1} v; set v [lindex [split [string trim $v] \n] 0] }
    puts [format "ok      %-9s %s" $tool [string range $v 0 60]]
}
if {[catch {::hv::pdk} e]} { puts "MISSING kit: $e"; set bad 1 } else { puts "ok      kit       [::hv::pdk]" }
file mkdir [::hv::build_dir]
exit $bad
