# Lab nor2: the document's NOR (Table 3), parallel nfets and series pfets.
set lab {
    title      "NOR2 hu_nor2_1: parallel nfets, two series pfet stacks (pull-up doubled)"
    cell       hu_nor2_1
    cells      {hu_nor2_1}
    neighbours {hu_inv_1}
    arc        {A Y}
}
