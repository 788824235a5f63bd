# magic script: build HU_CELL's .mag from its layout source into the current dir.
source [file join $env(HU_ROOT) lib magic draw.tcl]
if {[catch {source [file join $env(HU_ROOT) cells $env(HU_CELL) layout.tcl]} e]} {
    puts "HU_ERROR $env(HU_CELL): $e"
}
quit -noprompt
