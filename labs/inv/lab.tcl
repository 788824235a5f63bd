# Lab inv: the template's first real cell.
# top_load_pf: top of the Liberty load index, chosen for the drive so the
# slowest edge passes max_transition inside the table (max_capacitance is measured)
set lab {
    title      "Inverter hu_inv_1: one nfet and one pfet on the 2.38 um template"
    cell       hu_inv_1
    cells      {hu_inv_1}
    sites      3
    kit        sky130_fd_sc_hd__inv_1
    kit_pins   {A A Y Y}
    neighbours {}
    arc        {A Y}
    top_load_pf 0.15
}
