# hu_nor2_1: the cell's facts, written once. Its lab, skeleton, pin plan, datasheet,
# Liberty (top of the load index) and layout (hu::begin) read them.
set cell {
    function    {Y = !(A | B)}
    sites       6
    pins {
        A     input   0.51 1.19
        B     input   1.53 1.19
        Y     output  0.85 0.85
    }
    top_load_pf 0.15
    kit         sky130_fd_sc_hd__nor2_1
    kit_pins    {A A B B Y Y}
}
