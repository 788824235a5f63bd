# Lab inv4: a fingered inverter, 4 fingers per device with shared diffusion.
# top_load_pf: top of the Liberty load index, chosen for the drive so the
# slowest edge passes max_transition inside the table (max_capacitance is measured)
set lab {
    title      "Inverter hu_inv_4: 4 fingers per device on the 2.38 um template"
    cell       hu_inv_4
    cells      {hu_inv_4}
    sites      6
    kit        sky130_fd_sc_hd__inv_4
    kit_pins   {A A Y Y}
    neighbours {hu_inv_1}
    arc        {A Y}
    top_load_pf 0.4
}
