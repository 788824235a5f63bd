# Lab o21ai: the OR-AND-invert, dual of lab a21oi.
# Arc A1 -> Y: A1 sits in the series pfet pair (next to the output) and in the
# parallel nfets feeding the B1 nfet, the slower of the two paths to Y.
set lab {
    title      "O21AI hu_o21ai_1: OR-AND-invert, three gates contacted in one row"
    cell       hu_o21ai_1
    cells      {hu_o21ai_1}
    neighbours {hu_inv_1}
    arc        {A1 Y}
}
