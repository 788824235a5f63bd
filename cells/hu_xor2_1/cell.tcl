# hu_xor2_1: the cell's facts, written once. Its lab, skeleton, pin plan, datasheet,
# Liberty (top of the load index) and layout (hu::begin) read them.
set cell {
    function    {X = A ^ B}
    sites       7
    pins {
        B     input   0.51 1.19
        X     output  1.19 1.53
        A     input   2.21 1.19
    }
    top_load_pf 0.15
    kit         sky130_fd_sc_hd__xor2_1
    kit_pins    {A A B B X X}
}
