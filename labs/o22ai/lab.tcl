# Lab o22ai: two parallel pairs in series under two series stacks, the dual of a22oi.
set lab {
    title      "OR-AND-INVERT hu_o22ai_1: Y = !((A1 | A2) & (B1 | B2)), a met1 bar for the inner node"
    cell       hu_o22ai_1
    cells      {hu_o22ai_1}
    neighbours {hu_inv_1}
    arc        {A1 Y}
}
