# magic script (lab ccs_sweep): build one layout source into the current dir.
# HU_ROOT the repository, HU_SRC the layout.tcl to run. The source reads its
# parameters from the environment (HU_MUX_*, HU_SLICE_*): see sweep.tcl.
source [file join $env(HU_ROOT) lib magic draw.tcl]
if {[catch {source $env(HU_SRC)} e]} {
    puts "HU_ERROR $env(HU_SRC): $e"
}
quit -noprompt
