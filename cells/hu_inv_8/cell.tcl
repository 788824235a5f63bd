# hu_inv_8: the cell's facts, written once. Its lab, skeleton, pin plan, datasheet,
# Liberty (top of the load index) and layout (hu::begin) read them.
set cell {
    function    {Y = !A}
    sites       9
    pins {
        A     input   0.51 1.19
        Y     output  0.85 1.19
    }
    top_load_pf 0.8
    kit         sky130_fd_sc_hd__inv_8
    kit_pins    {A A Y Y}
}
