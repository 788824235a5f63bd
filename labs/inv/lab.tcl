# Lab inv: the template's first real cell.
set lab {
    title      "Inverter hu_inv_1: one nfet and one pfet on the 2.38 um template"
    cell       hu_inv_1
    cells      {hu_inv_1}
    neighbours {}
    arc        {A Y}
}
