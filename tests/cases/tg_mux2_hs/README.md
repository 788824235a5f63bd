Broken answers for lab tg_mux2_hs, written from the reference by `tclsh tests/cases/tg_mux_hs/make_cases.tcl`
(the two speed TG muxes share one generator, hu::speed_tg_mux, and one script). Each must be graded
FAIL, and each check named in the last column (a prefix of a line of `hulvet check`) must say FAIL:
tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| data_swapped.mag | the A0 and A1 pin labels exchanged, layout otherwise untouched (DRC-clean): the pin plan, LVS and the function check see it | pins on the plan, LVS, function tt, function ss |
| hvt_pfet.mag | every pfet drawn as pfet_01v8_hvt (scpmoshvt), every other lab's habit: Magic DRC-clean and functional, but not the speed cell (LVS names the device), and the hvtp Magic grows around the fingers leaves a slot narrower than hvtp.2 beside an edge strip | LVS, KLayout DRC |
| li_spacing_cut.mag | a notch on the A0 strip 0.07 um from the X strip (li.3 asks 0.17) | Magic DRC, KLayout DRC |
