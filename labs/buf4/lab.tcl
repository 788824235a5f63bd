# Lab buf4: the four-finger buffer, both stages on one strip.
set lab {
    title      "Buffer hu_buf_4: stages of 1 and 4 fingers on one strip, six sites"
    cell       hu_buf_4
    cells      {hu_buf_4}
    neighbours {hu_inv_1}
    arc        {A X}
}
