# make setup: every tool and the kit this project runs, and their versions.
# Nothing is downloaded: the tools come with the machine (see README).
# Each tool: the command that prints its version and the pattern that picks it out.
source [file join [file dirname [info script]] base.tcl]
set bad 0
foreach {tool ver pattern} {
    magic    {magic --version}            {[0-9][0-9.]+}
    netgen   {netgen -batch quit}         {Netgen [0-9][0-9.]+}
    ngspice  {ngspice --version}          {ngspice-[0-9]+}
    klayout  {klayout -v}                 {KLayout [0-9][0-9.]+}
    iverilog {iverilog -V}                {Icarus Verilog version [0-9][0-9.]+}
    vvp      {vvp -V}                     {runtime version [0-9][0-9.]+}
    tclsh    {}                           {}
    openroad {openroad -version}          {[0-9A-Za-z][0-9A-Za-z.+-]*}
    sta      {sta -version}               {[0-9][0-9.]+}
    yosys    {yosys -V}                   {Yosys [0-9][0-9.+a-z]*}
} {
    if {[auto_execok $tool] eq ""} { puts "MISSING $tool: install it and put it on PATH"; set bad 1; continue }
    if {$tool eq "tclsh"} {
        set v "Tcl [info patchlevel]"
    } else {
        catch {exec {*}$ver </dev/null 2>@1} out
        if {![regexp $pattern $out v]} { set v "(version not found in: [string range [string trim $out] 0 40])" }
    }
    puts [format "ok      %-9s %s" $tool $v]
}
if {[catch {::hv::pdk} e]} { puts "MISSING kit: $e"; set bad 1 } else { puts "ok      kit       [::hv::pdk]" }
file mkdir [::hv::build_dir]
exit $bad
