# hu_and2_1: the cell's facts, written once. Its lab, skeleton, pin plan, datasheet,
# Liberty (top of the load index) and layout (hu::begin) read them.
set cell {
    function    {X = A & B}
    sites       7
    pins {
        A     input   0.51 1.19
        B     input   1.53 1.19
        X     output  2.55 1.19
    }
    top_load_pf 0.55
    kit         sky130_fd_sc_hd__and2_1
    kit_pins    {A A B B X X}
}
