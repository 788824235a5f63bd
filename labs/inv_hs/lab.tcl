# Lab inv_hs: the speed inverter (pfet_01v8 under the template's hvtp bar).
set lab {
    title      "Speed inverter hu_hs_inv_1: hu_inv_1 with a pfet_01v8 below the hvtp bar"
    cell       hu_hs_inv_1
    cells      {hu_hs_inv_1}
    neighbours {hu_inv_1 hu_hs_buf_2}
    arc        {A Y}
}
