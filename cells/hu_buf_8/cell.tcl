# hu_buf_8: the cell's facts, written once. Its lab, skeleton, pin plan, datasheet,
# Liberty (top of the load index) and layout (hu::begin) read them.
set cell {
    function    {X = A (two inverting stages)}
    sites       11
    pins {
        A     input   0.17 1.19
        X     output  3.57 1.19
    }
    top_load_pf 0.8
    kit         sky130_fd_sc_hd__buf_8
    kit_pins    {A A X X}
}
