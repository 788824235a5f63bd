# Lab a21oi: the AND-OR-invert a synthesizer uses for carry and select logic.
# Arc A1 -> Y: A1 sits in the series nfet pair (next to the output) and in the
# parallel pfets feeding the B1 pfet, the slower of the two paths to Y.
set lab {
    title      "A21OI hu_a21oi_1: AND-OR-invert, three gates contacted in one row"
    cell       hu_a21oi_1
    cells      {hu_a21oi_1}
    neighbours {hu_inv_1}
    arc        {A1 Y}
}
