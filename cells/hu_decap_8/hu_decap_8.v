// hu_decap_8: MOS capacitance between the rails, no logic. As the kit's
// sky130_fd_sc_hd__decap_8 functional model: no ports, no contents (the rails are
// not modelled); a netlist that places the cell reads it (block/equiv.tcl, block/sim.tcl).
`timescale 1ns/1ps
`celldefine
module hu_decap_8 ();
endmodule
`endcelldefine
