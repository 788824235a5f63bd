# Lab a22oi: two series stacks under two parallel pairs, the pfet pairs in series.
set lab {
    title      "AND-OR-INVERT hu_a22oi_1: Y = !((A1 & A2) | (B1 & B2)) on one strip per row"
    cell       hu_a22oi_1
    cells      {hu_a22oi_1}
    neighbours {hu_inv_1}
    arc        {A1 Y}
}
