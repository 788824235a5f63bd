# Lab tg_mux_hs: the speed CCS_MUX (hu_mux2_tg_1's function and pins, pfet_01v8
# under the hvtp bar). Arc S -> X, as lab tg_mux: the carry drives the select.
set lab {
    title      "Speed TG mux hu_hs_mux2_tg_1 (CCS_MUX): hu_mux2_tg_1 with pfet_01v8 below the hvtp bar"
    cell       hu_hs_mux2_tg_1
    cells      {hu_hs_mux2_tg_1}
    neighbours {hu_inv_1 hu_hs_inv_1}
    arc        {S X}
}
