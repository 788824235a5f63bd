# Lab tie: constants through devices.
set lab {
    title      "Tie hu_tie_1: HI and LO through a cross-held nfet/pfet pair"
    cell       hu_tie_1
    cells      {hu_tie_1}
    neighbours {hu_inv_1 hu_fill_1 hu_fill_2 hu_fill_4 hu_fill_8}
    arc        {}
}
