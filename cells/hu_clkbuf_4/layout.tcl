# hu_clkbuf_4: the clock tree's buffer, X = A, drawn as hu_buf_4 (hu::buffer_1_4)
# with every nfet at the minimum 0.42 and every pfet at the widest 0.78, so that the
# weaker hvt pfets and the nfets pull about equally: rise and fall delays balanced.
hu::begin hu_clkbuf_4
hu::buffer_1_4 0.42 0.78
hu::finish
