# hu_and3_1: the cell's facts, written once. Its lab, skeleton, pin plan, datasheet,
# Liberty (top of the load index) and layout (hu::begin) read them.
set cell {
    function    {X = A & B & C}
    sites       5
    pins {
        X     output  0.17 1.87
        C     input   0.85 1.19
        B     input   1.19 1.19
        A     input   1.87 1.19
    }
    top_load_pf 0.15
    kit         sky130_fd_sc_hd__and3_1
    kit_pins    {A A B B C C X X}
}
