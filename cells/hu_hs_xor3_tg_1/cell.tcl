# hu_hs_xor3_tg_1: the speed variant of hu_xor3_tg_1 (pfet_01v8, hvtp only as the
# seam bar and edge strips: tech/template.tcl). The cell's facts, written once.
# One site wider than hu_xor3_tg_1: the stage-2 select inverter's pfet gate would
# otherwise stand 0.47 from the right edge, inside the 0.56 the edge strip of
# hvtp and hvtp.4 ask.
set cell {
    function    {X = A ^ B ^ C (two transmission-gate XOR stages)}
    sites       24
    pins {
        B     input   0.51 1.19
        A     input   4.59 0.85
        X     output  6.97 1.19
        C     input   9.69 0.85
    }
    top_load_pf 0.035
    kit         sky130_fd_sc_hd__xor3_1
    kit_pins    {A A B B C C X X}
    hvt_twin    hu_xor3_tg_1
}
