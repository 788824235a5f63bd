# hu_ha_1: the cell's facts, written once. Its lab, skeleton, pin plan, datasheet,
# Liberty (top of the load index) and layout (hu::begin) read them.
set cell {
    function    {COUT = A & B, SUM = A ^ B}
    sites       11
    pins {
        SUM   output  0.17 0.51
        B     input   1.19 1.19
        A     input   3.23 1.19
        COUT  output  4.59 0.51
    }
    top_load_pf 0.15
    kit         sky130_fd_sc_hd__ha_1
    kit_pins    {A A B B COUT COUT SUM SUM}
}
