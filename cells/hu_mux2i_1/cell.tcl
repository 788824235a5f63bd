# hu_mux2i_1: the cell's facts, written once. Its lab, skeleton, pin plan, datasheet,
# Liberty (top of the load index) and layout (hu::begin) read them.
set cell {
    function    {Y = !(S ? A1 : A0) (restoring: both stacks from the rails)}
    sites       7
    pins {
        A0    input   1.19 1.19
        Y     output  1.87 0.85
        A1    input   2.21 1.19
        S     input   2.89 1.19
    }
    top_load_pf 0.15
    kit         sky130_fd_sc_hd__mux2i_1
    kit_pins    {A0 A0 A1 A1 S S Y Y}
}
