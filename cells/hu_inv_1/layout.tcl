# hu_inv_1: Wn 0.52, Wp 0.78, one finger each (the template's widest).
hu::begin hu_inv_1
# input on the left, gate contact in the gap between the devices, sources to the rails
hu::input_inverter 0.52 0.78 $T::gcon_y
hu::pin A input 0.35 0.715 0.52 1.665
# drains joined by the output strip, wide enough to cover its cuts (li.5)
hu::cut ndc 0.905 $T::ncon_y
hu::cut pdc 0.905 $T::pcon_y
hu::cut pdc 0.905 1.58
hu::pin Y output 0.74 0.255 1.07 2.125
hu::finish
