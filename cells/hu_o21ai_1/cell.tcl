# hu_o21ai_1: the cell's facts, written once. Its lab, skeleton, pin plan, datasheet,
# Liberty (top of the load index) and layout (hu::begin) read them.
set cell {
    function    {Y = !((A1 | A2) & B1)}
    sites       4
    pins {
        A2    input   0.51 1.19
        A1    input   0.85 1.19
        B1    input   1.53 1.19
        Y     output  1.53 0.51
    }
    top_load_pf 0.15
    kit         sky130_fd_sc_hd__o21ai_1
    kit_pins    {A1 A1 A2 A2 B1 B1 Y Y}
}
