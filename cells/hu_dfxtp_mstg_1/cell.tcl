# hu_dfxtp_mstg_1: the cell's facts, written once. Its lab, skeleton, pin plan,
# datasheet, Liberty and layout (hu::begin) read them.
set cell {
    function    {D flip-flop, rising edge: Q <= D at CLK rise (static master-slave transmission gates)}
    kind        seq
    clock       CLK
    sites       22
    pins {
        CLK   input   0.51 1.19
        D     input   1.53 1.19
        Q     output  9.69 1.19
    }
    top_load_pf 0.012
    kit         sky130_fd_sc_hd__dfxtp_1
    kit_pins    {CLK CLK D D Q Q}
}
