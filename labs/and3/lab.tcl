# Lab and3: a NAND3 and its output inverter in one cell, four gate pads in one gap.
set lab {
    title      "AND3 hu_and3_1: NAND3 plus an output inverter in five sites"
    cell       hu_and3_1
    cells      {hu_and3_1}
    neighbours {hu_inv_1 hu_nand3_1}
    arc        {A X}
}
