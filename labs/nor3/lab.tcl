# Lab nor3: three parallel nfets, three series pfets, three gate contacts in one gap.
set lab {
    title      "NOR3 hu_nor3_1: three parallel nfets, three series pfets, in four sites"
    cell       hu_nor3_1
    cells      {hu_nor3_1}
    neighbours {hu_inv_1 hu_nand3_1}
    arc        {A Y}
}
