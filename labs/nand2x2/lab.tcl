# Lab nand2x2: the NAND2 at twice the drive, two fingers per input in five sites.
set lab {
    title      "NAND2 x2 hu_nand2_2: two series stacks and four pfets, one shared A contact"
    cell       hu_nand2_2
    cells      {hu_nand2_2}
    neighbours {hu_inv_2 hu_nand2_1}
    arc        {A Y}
}
