# Lab nand2: series nfets, parallel pfets.
# top_load_pf: top of the Liberty load index, chosen for the drive so the
# slowest edge passes max_transition inside the table (max_capacitance is measured)
set lab {
    title      "NAND2 hu_nand2_1: two series nfets, two parallel pfets"
    cell       hu_nand2_1
    cells      {hu_nand2_1}
    sites      4
    kit        sky130_fd_sc_hd__nand2_1
    kit_pins   {A A B B Y Y}
    neighbours {hu_inv_1}
    arc        {A Y}
    top_load_pf 0.15
}
