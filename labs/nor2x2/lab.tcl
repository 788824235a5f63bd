# Lab nor2x2: the NOR2 with twice the pull-down, two fingers per input in five sites.
set lab {
    title      "NOR2 x2 hu_nor2_2: four parallel nfets, two series pfet stacks, one shared A contact"
    cell       hu_nor2_2
    cells      {hu_nor2_2}
    neighbours {hu_inv_2 hu_nand2_2}
    arc        {A Y}
}
