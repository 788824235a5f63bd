# Lab or3: a NOR3 and its output inverter in one cell, four gate pads in one gap.
set lab {
    title      "OR3 hu_or3_1: NOR3 plus an output inverter in five sites"
    cell       hu_or3_1
    cells      {hu_or3_1}
    neighbours {hu_inv_1 hu_nor3_1}
    arc        {A X}
}
