# hu_decap_4: 4 sites of MOS capacitance between VPWR and VGND for the block flow's
# gaps (hu::decap: an nfet gated by VPWR, a pfet gated by VGND).
hu::begin hu_decap_4
hu::decap 4
hu::finish
