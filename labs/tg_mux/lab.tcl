# Lab tg_mux: the CCS_MUX of the carry-select adder (document section 3.3).
# Arc S -> X: in the CCS adder the carry drives the mux SELECT (the data inputs are
# precomputed carries), so S -> X is the path that sets the adder's delay; it also
# goes through the select inverter, so the energy drawn from VPWR is that of the
# cell. On A0 -> X the charge comes from the A0 driver, not VPWR (a pass gate).
set lab {
    title      "TG mux hu_mux2_tg_1 (CCS_MUX): 2:1 transmission-gate mux with its select inverter, minimum TGs"
    cell       hu_mux2_tg_1
    cells      {hu_mux2_tg_1}
    neighbours {hu_inv_1}
    arc        {S X}
}
