# Lab inv8: the widest inverter, eight fingers on one strip.
set lab {
    title      "Inverter hu_inv_8: eight fingers on one strip, one poly bar, nine sites"
    cell       hu_inv_8
    cells      {hu_inv_8}
    neighbours {hu_inv_1}
    arc        {A Y}
}
