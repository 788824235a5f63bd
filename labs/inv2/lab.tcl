# Lab inv2: a fingered inverter, 2 fingers per device with shared diffusion.
# top_load_pf: top of the Liberty load index, chosen for the drive so the
# slowest edge passes max_transition inside the table (max_capacitance is measured)
set lab {
    title      "Inverter hu_inv_2: 2 fingers per device on the 2.38 um template"
    cell       hu_inv_2
    cells      {hu_inv_2}
    sites      4
    kit        sky130_fd_sc_hd__inv_2
    kit_pins   {A A Y Y}
    neighbours {hu_inv_1}
    arc        {A Y}
    top_load_pf 0.25
}
