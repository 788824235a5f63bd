# hu_buf_1: the cell's facts, written once. Its lab, skeleton, pin plan, datasheet,
# Liberty (top of the load index) and layout (hu::begin) read them.
set cell {
    function    {X = A (two inverting stages)}
    sites       4
    pins {
        X     output  0.51 0.51
        A     input   1.19 1.19
    }
    top_load_pf 0.15
    kit         sky130_fd_sc_hd__buf_1
    kit_pins    {A A X X}
}
