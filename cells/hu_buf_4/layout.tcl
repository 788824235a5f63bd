# hu_buf_4: X = A in six sites, both stages on one diffusion strip per device row
# (hu::buffer_1_4): stage 1 one finger, stage 2 four, every finger the template's
# widest (0.52 / 0.78).
hu::begin hu_buf_4
hu::buffer_1_4 0.52 0.78
hu::finish
