# hu_tie_1: the cell's facts, written once. Its lab, skeleton, pin plan, datasheet,
# Liberty (top of the load index) and layout (hu::begin) read them.
set cell {
    function    {constant outputs HI = 1, LO = 0 (no timing arcs)}
    sites       3
    pins {
        LO    output  0.85 0.51
        HI    output  0.51 1.53
    }
    kit         sky130_fd_sc_hd__conb_1
    kit_pins    {HI HI LO LO}
}
