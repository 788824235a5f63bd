# Lab and2: a NAND2 and its output inverter in one cell, as the document builds AND.
set lab {
    title      "AND2 hu_and2_1: NAND2 plus a two-finger output inverter in one cell"
    cell       hu_and2_1
    cells      {hu_and2_1}
    neighbours {hu_inv_1}
    arc        {A X}
}
