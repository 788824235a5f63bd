# hu_nor3_1: the cell's facts, written once. Its lab, skeleton, pin plan, datasheet,
# Liberty (top of the load index) and layout (hu::begin) read them.
set cell {
    function    {Y = !(A | B | C)}
    sites       4
    pins {
        C     input   0.51 1.19
        B     input   0.85 1.19
        A     input   1.19 1.19
        Y     output  1.53 1.87
    }
    top_load_pf 0.06
    kit         sky130_fd_sc_hd__nor3_1
    kit_pins    {A A B B C C Y Y}
}
