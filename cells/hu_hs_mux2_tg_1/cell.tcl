# hu_hs_mux2_tg_1: the speed variant of hu_mux2_tg_1 (pfet_01v8, hvtp only as the
# seam bar and edge strips: tech/template.tcl). The cell's facts, written once.
set cell {
    function    {X = S ? A1 : A0 (transmission-gate mux, CCS_MUX role)}
    sites       8
    pins {
        S     input   0.51 1.19
        A0    input   1.53 1.19
        X     output  2.21 1.19
        A1    input   2.89 1.19
    }
    top_load_pf 0.08
    kit         sky130_fd_sc_hd__mux2_1
    kit_pins    {A0 A0 A1 A1 S S X X}
    hvt_twin    hu_mux2_tg_1
}
