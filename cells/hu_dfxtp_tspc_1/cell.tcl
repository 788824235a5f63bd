# hu_dfxtp_tspc_1: the cell's facts, written once. Its lab, skeleton, pin plan, datasheet,
# Liberty (top of the load index) and layout (hu::begin) read them.
# kind seq: a clocked cell; characterization, views and grading dispatch on it
# (lib/check/seqlib.tcl, lib/check/seqsim.tcl, lib/hulvet/grade_seq.tcl).
set cell {
    function    {Q <= D at the rising edge of CLK (TSPC flip-flop)}
    kind        seq
    clock       CLK
    sites       10
    pins {
        D     input   0.85 0.85
        CLK   input   1.19 0.85
        Q     output  4.25 1.19
    }
    top_load_pf 0.08
    kit         sky130_fd_sc_hd__dfxtp_1
    kit_pins    {CLK CLK D D Q Q}
}
