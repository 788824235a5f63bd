# hu_dlxtp_pulse_1: the cell's facts, written once. Its lab, skeleton, pin plan,
# datasheet, Liberty and layout (hu::begin) read them.
set cell {
    function    {latch: Q = D while GATE = 1, held while GATE = 0 (the pulsed latch hu_pgen_1 drives)}
    kind        latch
    sites       12
    pins {
        GATE  input   0.51 1.19
        D     input   2.89 1.19
        Q     output  5.27 1.19
    }
    top_load_pf 0.08
    kit         sky130_fd_sc_hd__dlxtp_1
    kit_pins    {D D GATE GATE Q Q}
}
