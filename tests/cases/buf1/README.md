Broken answers for lab buf1. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| no_stage2_gate_contact.mag | the poly contact of the stage-2 gate left out (poly and li1 pads still drawn): n1 reaches no gate, stage 2 floats | LVS, function tt, function ss |
| li_spacing_cut.mag | A's pad widened to 0.07 um from the n1 riser to the stage-2 contact (li.3 asks 0.17) | Magic DRC, KLayout DRC |
