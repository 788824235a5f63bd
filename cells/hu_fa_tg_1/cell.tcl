# hu_fa_tg_1: the cell's facts, written once. Its lab, skeleton, pin plan, datasheet,
# Liberty (top of the load index) and layout (hu::begin) read them.
set cell {
    function    {full adder: SUM = A ^ B ^ CIN, COUT = majority(A, B, CIN)}
    sites       25
    pins {
        B     input   0.51 0.85
        A     input   4.25 1.19
        COUT  output  5.61 1.19
        SUM   output  9.01 1.19
        CIN   input  11.05 1.19
    }
    top_load_pf 0.13
    kit         sky130_fd_sc_hd__fa_1
    kit_pins    {A A B B CIN CIN SUM SUM COUT COUT}
}
