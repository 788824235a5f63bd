# hu_decap_8: 8 sites of MOS capacitance between VPWR and VGND for the block flow's
# gaps (hu::decap: an nfet gated by VPWR, a pfet gated by VGND).
hu::begin hu_decap_8
hu::decap 8
hu::finish
