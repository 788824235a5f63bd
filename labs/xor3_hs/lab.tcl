# Lab xor3_hs: the speed sum gate (hu_xor3_tg_1's plan, pfet_01v8 under the hvtp
# bar). Arc A -> X, as lab xor3: the longest path in the cell.
set lab {
    title      "Speed three-input TG XOR hu_hs_xor3_tg_1: hu_xor3_tg_1 with pfet_01v8 below the hvtp bar"
    cell       hu_hs_xor3_tg_1
    cells      {hu_hs_xor3_tg_1}
    neighbours {hu_inv_1 hu_hs_mux2_tg_1}
    arc        {A X}
}
