# Lab buf: the carry-out buffer of the CCS adder (document section 3.4.3), two
# inverting stages in one cell, the second sized by the square-root fan-out rule.
set lab {
    title      "Buffer hu_buf_2: two stages (1 and 3 fingers) sized by the square-root fan-out rule"
    cell       hu_buf_2
    cells      {hu_buf_2}
    neighbours {hu_inv_1}
    arc        {A X}
}
