# hu_pgen_1: the cell's facts, written once. Its lab, skeleton, pin plan,
# datasheet, Liberty and layout (hu::begin) read them.
set cell {
    function    {pulse generator: P = CLK & !!CLK_delayed (three slow inverters), a pulse of that delay at each CLK rise}
    kind        pgen
    sites       14
    pins {
        CLK   input   0.51 1.53
        P     output  5.61 1.53
    }
    top_load_pf 0.006
    kit         {}
}
