# Lab buf8: the strongest buffer, 2 + 8 fingers on one strip, all on li1.
set lab {
    title      "Buffer hu_buf_8: stages of 2 and 8 fingers on one strip, eleven sites"
    cell       hu_buf_8
    cells      {hu_buf_8}
    neighbours {hu_inv_1}
    arc        {A X}
}
