# Lab xor3: the sum gate of the CCS adder, a three-input transmission-gate XOR.
# Arc A -> X: A is the first stage's select; a change of A goes through the A
# inverter to the crossed TG gates and then through both TG stages, the
# longest path in the cell (B passes one TG less, C only the last pair).
# It is also the arc the kit's xor3_1 tables quote.
# top_load_pf (top of the Liberty load index): X is a non-restoring TG node behind minimum hvt pfets (three in
# series on a rise through P), about 40 kohm: its 20-80% edge passes 1.5 ns
# near 0.02 pF (2.5 x the bench's FO4 load); a heavier sum load needs a
# buffer (hu_buf_2) after X.
set lab {
    title      "Three-input TG XOR hu_xor3_tg_1: two TG pairs, four inverters, all 0.42 um"
    cell       hu_xor3_tg_1
    cells      {hu_xor3_tg_1}
    neighbours {hu_inv_1}
    arc        {A X}
}
