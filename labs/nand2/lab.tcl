# Lab nand2: series nfets, parallel pfets.
set lab {
    title      "NAND2 hu_nand2_1: two series nfets, two parallel pfets"
    cell       hu_nand2_1
    cells      {hu_nand2_1}
    neighbours {hu_inv_1}
    arc        {A Y}
}
