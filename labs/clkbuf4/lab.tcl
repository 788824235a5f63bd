# Lab clkbuf4: the clock tree's buffer, drawn for equal rise and fall delays.
set lab {
    title      "Clock buffer hu_clkbuf_4: stages of 1 and 4 fingers, nfets narrowed for balanced edges"
    cell       hu_clkbuf_4
    cells      {hu_clkbuf_4}
    neighbours {hu_inv_1}
    arc        {A X}
}
