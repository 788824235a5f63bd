# hu_hs_xor3_tg_1: hu_xor3_tg_1's plan (hu::xor3_tg) with pfet_01v8 fingers of
# 0.65 (the widest below the hvtp bar) in place of the 0.78 pfet_01v8_hvt.
hu::begin hu_hs_xor3_tg_1
hu::speed_hvtp
hu::xor3_tg 1
hu::finish
