Broken answers for lab xor3_hs, written from the reference by `tclsh tests/cases/xor3_hs/make_cases.tcl`.
Each must be graded FAIL, and each check named in the last column (a prefix of a line of
`hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| hvt_pfet.mag | every pfet drawn as pfet_01v8_hvt (scpmoshvt), every other lab's habit: Magic DRC-clean and functional, but not the speed cell (LVS names the device), the hvtp Magic grows around the fingers leaves a slot narrower than hvtp.2 beside an edge strip, and the XOR is slower than the budget | LVS, KLayout DRC, energy and delay |
| p_via_cut.mag | the mcon of the only via from P's metal1 track to the stage-2 data strap (x 5.64, y 1.775) is gone (its li1 and metal1 left in place): the inner node P is cut in two, stage 2 and the P inverter float | LVS, function tt, function ss |
| li_spacing_cut.mag | the X strap widened to 0.07 um from the stage-2 select contact strip (li.3 asks 0.17) | Magic DRC, KLayout DRC |
