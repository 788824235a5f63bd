# magic script (tests/cases/LAB/make_cases.tcl): HU_CELL's reference layout, with
# the Magic commands of HU_DAMAGE drawn just before the cell is saved, written as
# HU_CELL.mag into the current dir.
source [file join $env(HU_ROOT) lib magic draw.tcl]
rename ::hu::finish ::hu::finish_ref
proc ::hu::finish {} {
    eval $::env(HU_DAMAGE)
    ::hu::finish_ref
}
if {[catch {source [file join $env(HU_ROOT) cells $env(HU_CELL) layout.tcl]} e]} {
    puts "HU_ERROR $env(HU_CELL): $e"
}
quit -noprompt
