# hu_fa_tg_1: the cell's facts, written once. Its lab, skeleton, pin plan, datasheet,
# Liberty (top of the load index) and layout (hu::begin) read them.
set cell {
    function    {full adder: SUM = A ^ B ^ CIN, COUT = majority(A, B, CIN)}
    sites       25
    pins {
        B     input   0.51 1.19
        A     input   3.91 1.19
        COUT  output  5.27 1.19
        SUM   output  8.33 1.19
        CIN   input  10.37 1.19
    }
    top_load_pf 0.13
    kit         sky130_fd_sc_hd__fa_1
    kit_pins    {A A B B CIN CIN SUM SUM COUT COUT}
}
