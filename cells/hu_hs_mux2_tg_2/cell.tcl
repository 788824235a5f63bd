# hu_hs_mux2_tg_2: the speed variant of hu_mux2_tg_2 (pfet_01v8, hvtp only as the
# seam bar and edge strips: tech/template.tcl). The cell's facts, written once.
set cell {
    function    {X = S ? A1 : A0 (transmission-gate mux, CLA_MUX role)}
    sites       10
    pins {
        S     input   0.51 1.19
        A0    input   2.21 1.19
        X     output  2.55 1.19
        A1    input   2.89 1.19
    }
    top_load_pf 0.16
    kit         sky130_fd_sc_hd__mux2_1
    kit_pins    {A0 A0 A1 A1 S S X X}
    hvt_twin    hu_mux2_tg_2
}
