# hu_hs_mux2_tg_1: the speed CCS_MUX, X = S ? A1 : A0, one 0.42 finger per
# device, pfet_01v8 (hu::speed_tg_mux, nf 1); 8 sites as hu_mux2_tg_1, same pins.
hu::begin hu_hs_mux2_tg_1
hu::speed_hvtp
hu::speed_tg_mux 1
hu::finish
