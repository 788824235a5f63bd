# Lab and2: a NAND2 and its output inverter in one cell, as the document builds AND.
# top_load_pf: top of the Liberty load index, chosen for the drive so the
# slowest edge passes max_transition inside the table (max_capacitance is measured)
set lab {
    title      "AND2 hu_and2_1: NAND2 plus a two-finger output inverter in one cell"
    cell       hu_and2_1
    cells      {hu_and2_1}
    sites      7
    kit        sky130_fd_sc_hd__and2_1
    kit_pins   {A A B B X X}
    neighbours {hu_inv_1}
    arc        {A X}
    top_load_pf 0.55
}
