# hu_hs_inv_1: the speed variant of hu_inv_1 (pfet_01v8, hvtp only as the seam
# bar: tech/template.tcl). The cell's facts, written once.
set cell {
    function    {Y = !A}
    sites       3
    pins {
        A     input   0.51 1.19
        Y     output  0.85 1.19
    }
    top_load_pf 0.15
    kit         sky130_fd_sc_hd__inv_1
    kit_pins    {A A Y Y}
    hvt_twin    hu_inv_1
}
