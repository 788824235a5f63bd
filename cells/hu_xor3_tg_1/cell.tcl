# hu_xor3_tg_1: the cell's facts, written once. Its lab, skeleton, pin plan, datasheet,
# Liberty (top of the load index) and layout (hu::begin) read them.
set cell {
    function    {X = A ^ B ^ C (two transmission-gate XOR stages)}
    sites       23
    pins {
        B     input   0.51 1.19
        A     input   4.59 0.85
        X     output  6.97 1.19
        C     input   9.69 0.85
    }
    top_load_pf 0.035
    kit         sky130_fd_sc_hd__xor3_1
    kit_pins    {A A B B C C X X}
}
