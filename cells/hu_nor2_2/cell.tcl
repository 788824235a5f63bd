# hu_nor2_2: the cell's facts, written once. Its lab, skeleton, pin plan, datasheet,
# Liberty (top of the load index) and layout (hu::begin) read them.
set cell {
    function    {Y = !(A | B)}
    sites       5
    pins {
        B     input   0.51 1.19
        A     input   1.19 1.19
        Y     output  1.19 1.87
    }
    top_load_pf 0.15
    kit         sky130_fd_sc_hd__nor2_2
    kit_pins    {A A B B Y Y}
}
