# hu_nor2_1: Y = !(A | B). Parallel nfets Wn 0.52 (one finger each, as hu_inv_1),
# series pfets Wp 2 x 0.78 (the pull-up doubled, as the document's NOR: two
# series stacks A-B side by side sharing the Y contact, gates A B B A).
# The NOR2 is ::hu::nor2_core (lib/magic/draw.tcl), shared with hu_or2_1.

hu::begin hu_nor2_1
hu::nor2_core
hu::pin A input 0.35 0.715 0.52 1.665
hu::pin B input 1.25 0.87 1.60 1.2
hu::pin Y output 0.74 0.255 1.07 1.54
hu::finish
