# The routed block's logic netlist for OpenSTA and Icarus, from the routed DEF:
#   DESIGN=ccs8 openroad -exit block/netlist.tcl    (flow.tcl runs it after write_def)
# Writes build/block/DESIGN_routed.v without tap and fill (no logic, no Liberty, no
# Verilog model) and without the supply ports pdngen added (VPWR, VGND: inout ports no
# signal reaches, which OpenSTA would list as unconstrained endpoints). A fresh
# session: in the routing session, destroying those ports does not reach write_verilog.
set ::HV_NO_LIBERTY 1
source [file join [file dirname [info script]] platform.tcl]
set design [expr {[info exists ::env(DESIGN)] ? $::env(DESIGN) : "ccs8"}]
set out $::HV_ROOT/build/block
read_def $out/$design.def
foreach bt [[ord::get_db_block] getBTerms] {
    if {[[$bt getNet] getSigType] in {POWER GROUND}} { odb::dbBTerm_destroy $bt }
}
write_verilog -remove_cells [concat $::HV_FILL [list $::HV_TAP]] $out/${design}_routed.v
puts "HV_NETLIST build/block/${design}_routed.v"
