Broken answers for lab inv_hs, written from the reference by `tclsh tests/cases/inv_hs/make_cases.tcl`.
Each must be graded FAIL, and each check named in the last column (a prefix of a line of
`hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| hvt_pfet.mag | the pfet drawn as pfet_01v8_hvt (scpmoshvt), every other lab's habit: Magic DRC-clean and it switches, but it is not the speed cell (LVS names the device), the hvtp Magic grows around it leaves slots narrower than hvtp.2 beside the edge strips, and it is slower than the budget | LVS, KLayout DRC, energy and delay |
| no_output_ndc.mag | the only contact from Y to the nfet drain is gone (diffusion and li1 left in place) | LVS, function tt, function ss |
| li_spacing_cut.mag | the A pin widened to 0.07 um from the Y strip (li.3 asks 0.17) | Magic DRC, KLayout DRC |
| hvtp_strip_wide.mag | the left edge strip of hvtp (MASKHINTS_HVTP) widened from 0.38 to 0.60 um, 0.015 um from the pfet gate (hvtp.4 asks 0.18): Magic and LVS never see the hint, the kit deck has no hvtp.4, our rules beside it do (lib/klayout/hvtp.drc) | KLayout DRC |
