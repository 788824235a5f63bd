# Lab buf: the carry-out buffer of the CCS adder (document section 3.4.3), two
# inverting stages in one cell, the second sized by the square-root fan-out rule.
# top_load_pf: top of the Liberty load index, chosen for the drive so the
# slowest edge passes max_transition inside the table (max_capacitance is measured)
set lab {
    title      "Buffer hu_buf_2: two stages (1 and 3 fingers) sized by the square-root fan-out rule"
    cell       hu_buf_2
    cells      {hu_buf_2}
    sites      7
    kit        sky130_fd_sc_hd__buf_2
    kit_pins   {A A X X}
    neighbours {hu_inv_1}
    arc        {A X}
    top_load_pf 0.8
}
