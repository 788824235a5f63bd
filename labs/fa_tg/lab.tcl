# Lab fa_tg: the 20-transistor transmission-gate full adder (full_adder_layout_018 V.B).
set lab {
    title      "TG full adder hu_fa_tg_1: 4 inverters and 3 TG muxes, 20 transistors, met1 crossings"
    cell       hu_fa_tg_1
    cells      {hu_fa_tg_1}
    neighbours {hu_inv_1}
    arc        {A COUT}
}
