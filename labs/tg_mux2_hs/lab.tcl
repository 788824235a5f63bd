# Lab tg_mux2_hs: the speed CLA_MUX (hu_mux2_tg_2's function and pins, pfet_01v8
# under the hvtp bar). Arc S -> X, as lab tg_mux2.
set lab {
    title      "Speed TG mux hu_hs_mux2_tg_2 (CLA_MUX): hu_mux2_tg_2 with pfet_01v8 below the hvtp bar"
    cell       hu_hs_mux2_tg_2
    cells      {hu_hs_mux2_tg_2}
    neighbours {hu_inv_1 hu_hs_mux2_tg_1}
    arc        {S X}
}
