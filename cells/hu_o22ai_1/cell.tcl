# hu_o22ai_1: the cell's facts, written once. Its lab, skeleton, pin plan, datasheet,
# Liberty (top of the load index) and layout (hu::begin) read them.
set cell {
    function    {Y = !((A1 | A2) & (B1 | B2))}
    sites       6
    pins {
        A2    input   0.51 1.19
        A1    input   1.19 1.19
        B1    input   1.53 1.19
        Y     output  1.87 1.19
        B2    input   2.21 1.19
    }
    top_load_pf 0.15
    kit         sky130_fd_sc_hd__o22ai_1
    kit_pins    {A1 A1 A2 A2 B1 B1 B2 B2 Y Y}
}
