Broken answers for lab buf_hs, written from the reference by `tclsh tests/cases/buf_hs/make_cases.tcl`.
Each must be graded FAIL, and each check named in the last column (a prefix of a line of
`hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| hvt_pfet.mag | every pfet drawn as pfet_01v8_hvt (scpmoshvt), every other lab's habit: Magic DRC-clean and functional, but not the speed cell (LVS names the device), the hvtp Magic grows around the fingers leaves slots narrower than hvtp.2 beside the edge strips, and the buffer is slower than the budget | LVS, KLayout DRC, energy and delay |
| inner_cut.mag | the inner node n1 cut between the stages: a 0.18 um gap in its li1 run from the stage-1 drain column to the stage-2 gate contact (DRC-clean), so the stage-2 gates float | LVS, function tt, function ss |
| li_spacing_cut.mag | a notch on the X strip 0.07 um from the n1 gate-contact pad (li.3 asks 0.17) | Magic DRC, KLayout DRC |
