# Lab fa_tg: the 20-transistor transmission-gate full adder (full_adder_layout_018 V.B).
# top_load_pf: top of the Liberty load index, chosen for the drive so the
# slowest edge passes max_transition inside the table (max_capacitance is measured)
set lab {
    title      "TG full adder hu_fa_tg_1: 4 inverters and 3 TG muxes, 20 transistors, met1 crossings"
    cell       hu_fa_tg_1
    cells      {hu_fa_tg_1}
    sites      24
    kit        sky130_fd_sc_hd__fa_1
    kit_pins   {A A B B CIN CIN SUM SUM COUT COUT}
    neighbours {hu_inv_1}
    arc        {A COUT}
    top_load_pf 0.13
}
