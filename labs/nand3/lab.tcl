# Lab nand3: three series nfets, three parallel pfets, three gate contacts in one gap.
set lab {
    title      "NAND3 hu_nand3_1: three series nfets, three parallel pfets, in four sites"
    cell       hu_nand3_1
    cells      {hu_nand3_1}
    neighbours {hu_inv_1 hu_nand2_1}
    arc        {A Y}
}
