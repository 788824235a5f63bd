# Lab or2: the document's OR, a NOR2 and its output inverter in one cell.
# top_load_pf: top of the Liberty load index, chosen for the drive so the
# slowest edge passes max_transition inside the table (max_capacitance is measured)
set lab {
    title      "OR2 hu_or2_1: NOR2 (series pfet stacks) plus a two-finger output inverter"
    cell       hu_or2_1
    cells      {hu_or2_1}
    sites      9
    kit        sky130_fd_sc_hd__or2_1
    kit_pins   {A A B B X X}
    neighbours {hu_inv_1}
    arc        {A X}
    top_load_pf 0.55
}
