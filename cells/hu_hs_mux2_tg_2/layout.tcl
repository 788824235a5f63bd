# hu_hs_mux2_tg_2: the speed CLA_MUX, X = S ? A1 : A0, transmission gates of two
# 0.42 fingers, pfet_01v8 (hu::speed_tg_mux, nf 2); 10 sites as hu_mux2_tg_2, same pins.
hu::begin hu_hs_mux2_tg_2
hu::speed_hvtp
hu::speed_tg_mux 2
hu::finish
