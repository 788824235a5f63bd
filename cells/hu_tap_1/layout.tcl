# hu_tap_1: p+ tap to VGND, n+ tap (in nwell) to VPWR. Two sites, so that the
# n tap keeps its 0.18 nwell overlap inside the cell and taps may abut.
# Taps stay 0.135 inside the row edge: 0.27 (diff/tap.3) to a flipped row's tap.
hu::begin hu_tap_1
hu::rect psubdiff 0.18 0.135 0.74 0.545
hu::cut psc 0.46 0.34
hu::to_rail 0.46 0.34
hu::rect nsubdiff 0.18 1.835 0.74 2.245
hu::cut nsc 0.46 2.04
hu::to_rail 0.46 2.04
hu::finish
