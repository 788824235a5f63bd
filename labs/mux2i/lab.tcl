# Lab mux2i: the restoring inverting 2:1 mux (no pass gate: every output edge is
# drawn from the rails through a two-device stack), select inverter inside.
# Arc S -> Y: the select goes through the inverter to Sb and gates both stacks,
# the longest path; A0/A1 -> Y are single stacks.
set lab {
    title      "MUX2I hu_mux2i_1: restoring inverting mux, two stacks and the select inverter on one strip"
    cell       hu_mux2i_1
    cells      {hu_mux2i_1}
    neighbours {hu_inv_1}
    arc        {S Y}
}
