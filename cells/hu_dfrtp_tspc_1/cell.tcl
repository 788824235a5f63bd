# hu_dfrtp_tspc_1: the cell's facts, written once. Its lab, skeleton, pin plan, datasheet,
# Liberty (top of the load index) and layout (hu::begin) read them.
# kind seq with reset: characterized with a clear arc and recovery/removal
# (lib/check/seqlib.tcl), benched with a clearing sequence (lib/check/seqsim.tcl).
set cell {
    function    {Q <= D at the rising edge of CLK, Q = 0 while RESET_B = 0 (TSPC flip-flop, asynchronous active-low reset)}
    kind        seq
    clock       CLK
    reset       RESET_B
    sites       10
    pins {
        Q       output  0.17 1.19
        RESET_B input   2.55 0.85
        D       input   2.89 0.85
        CLK     input   3.57 0.85
    }
    top_load_pf 0.08
    kit         sky130_fd_sc_hd__dfrtp_1
    kit_pins    {CLK CLK D D Q Q RESET_B RESET_B}
}
