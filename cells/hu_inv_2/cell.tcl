# hu_inv_2: the cell's facts, written once. Its lab, skeleton, pin plan, datasheet,
# Liberty (top of the load index) and layout (hu::begin) read them.
set cell {
    function    {Y = !A}
    sites       3
    pins {
        A     input   0.17 1.19
        Y     output  0.85 1.19
    }
    top_load_pf 0.25
    kit         sky130_fd_sc_hd__inv_2
    kit_pins    {A A Y Y}
}
