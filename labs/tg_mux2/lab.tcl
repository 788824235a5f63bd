# Lab tg_mux2: the CLA_MUX of the carry-select adder (document section 3.3), the
# first and larger mux of the carry chain.
# Arc S -> X: a CLA_MUX output drives the SELECT of the next slice's CLA_MUX
# (document section 4.4), so the carry runs S -> X; it also goes through the
# select inverter, so the energy drawn from VPWR is that of the cell. On A0 -> X
# the charge comes from the A0 driver, not VPWR (a pass gate).
set lab {
    title      "TG mux hu_mux2_tg_2 (CLA_MUX): 2:1 transmission-gate mux with its select inverter, two-finger TGs"
    cell       hu_mux2_tg_2
    cells      {hu_mux2_tg_2}
    neighbours {hu_inv_1}
    arc        {S X}
}
