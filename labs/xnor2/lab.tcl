# Lab xnor2: the restoring two-input XNOR (equality, parity), dual of lab xor2.
# Arc A -> Y: A drives both halves (the NAND and the OAI's parallel pair), so its
# path through n2 and the output stage is the one that sets the cell's delay.
set lab {
    title      "XNOR2 hu_xnor2_1: NAND2 into OAI21, ten devices on two unbroken strips"
    cell       hu_xnor2_1
    cells      {hu_xnor2_1}
    neighbours {hu_inv_1}
    arc        {A Y}
}
