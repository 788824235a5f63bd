# Lab buf1: the smallest buffer, two one-finger stages sharing one diffusion strip.
set lab {
    title      "Buffer hu_buf_1: two one-finger stages on one strip, four sites"
    cell       hu_buf_1
    cells      {hu_buf_1}
    neighbours {hu_inv_1}
    arc        {A X}
}
