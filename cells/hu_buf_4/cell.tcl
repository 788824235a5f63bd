# hu_buf_4: the cell's facts, written once. Its lab, skeleton, pin plan, datasheet,
# Liberty (top of the load index) and layout (hu::begin) read them.
set cell {
    function    {X = A (two inverting stages)}
    sites       6
    pins {
        A     input   0.51 1.19
        X     output  1.87 0.51
    }
    top_load_pf 0.5
    kit         sky130_fd_sc_hd__buf_4
    kit_pins    {A A X X}
}
