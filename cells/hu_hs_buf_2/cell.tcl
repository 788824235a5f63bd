# hu_hs_buf_2: the speed variant of hu_buf_2 (pfet_01v8, hvtp only as the seam
# bar and edge strips: tech/template.tcl). The cell's facts, written once.
set cell {
    function    {X = A (two inverting stages)}
    sites       7
    pins {
        A     input   0.51 1.19
        X     output  1.87 1.19
    }
    top_load_pf 0.8
    kit         sky130_fd_sc_hd__buf_2
    kit_pins    {A A X X}
    hvt_twin    hu_buf_2
}
