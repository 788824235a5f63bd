Broken answers for lab inv. Each must be graded FAIL, and each check named in the last
column (a prefix of a line of `hulvet check`) must say FAIL: tests/run.tcl reads this table.

| file | damage | must fail |
|---|---|---|
| no_output_ndc.mag | the only contact from Y to the nfet drain is gone (diffusion and li1 left in place) | LVS, function tt, function ss |
| li_spacing_cut.mag | the Y strip widened to 0.07 um from the A strip (li.3 asks 0.17) | Magic DRC, KLayout DRC |
| extra_fingers.mag | three more rows of fingers on both devices (6 sites, Wn 4 x 0.52, Wp 4 x 0.78): DRC-clean and functionally correct, but its self-load costs more energy than the 10% budget allows (LVS also flags the sizes) | energy and delay |
