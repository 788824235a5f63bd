# Lab xor2: the restoring two-input XOR a synthesizer maps adders and parity onto.
# Arc A -> X: A drives both halves (the NOR and the AOI's series stack), so its
# path through n1 and the output stage is the one that sets the cell's delay.
set lab {
    title      "XOR2 hu_xor2_1: NOR2 into AOI21, ten devices on two unbroken strips"
    cell       hu_xor2_1
    cells      {hu_xor2_1}
    neighbours {hu_inv_1}
    arc        {A X}
}
