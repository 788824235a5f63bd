# Lab buf_hs: the speed carry-out buffer (hu_buf_2's plan, pfet_01v8 under the hvtp bar).
set lab {
    title      "Speed buffer hu_hs_buf_2: hu_buf_2 with pfet_01v8 fingers below the hvtp bar"
    cell       hu_hs_buf_2
    cells      {hu_hs_buf_2}
    neighbours {hu_inv_1 hu_hs_inv_1}
    arc        {A X}
}
