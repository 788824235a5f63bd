# Lab or2: the document's OR, a NOR2 and its output inverter in one cell.
set lab {
    title      "OR2 hu_or2_1: NOR2 (series pfet stacks) plus a two-finger output inverter"
    cell       hu_or2_1
    cells      {hu_or2_1}
    neighbours {hu_inv_1}
    arc        {A X}
}
