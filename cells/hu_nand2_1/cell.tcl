# hu_nand2_1: the cell's facts, written once. Its lab, skeleton, pin plan, datasheet,
# Liberty (top of the load index) and layout (hu::begin) read them.
set cell {
    function    {Y = !(A & B)}
    sites       3
    pins {
        B     input   0.17 1.19
        Y     output  0.85 0.51
        A     input   1.19 1.19
    }
    top_load_pf 0.15
    kit         sky130_fd_sc_hd__nand2_1
    kit_pins    {A A B B Y Y}
}
