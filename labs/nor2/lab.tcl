# Lab nor2: the document's NOR (Table 3), parallel nfets and series pfets.
# top_load_pf: top of the Liberty load index, chosen for the drive so the
# slowest edge passes max_transition inside the table (max_capacitance is measured)
set lab {
    title      "NOR2 hu_nor2_1: parallel nfets, two series pfet stacks (pull-up doubled)"
    cell       hu_nor2_1
    cells      {hu_nor2_1}
    sites      6
    kit        sky130_fd_sc_hd__nor2_1
    kit_pins   {A A B B Y Y}
    neighbours {hu_inv_1}
    arc        {A Y}
    top_load_pf 0.15
}
