Broken answers for lab inv (each must be graded FAIL, for the reason given).

| file | damage | must fail |
|---|---|---|
| no_output_ndc.mag | the only contact from Y to the nfet drain is gone (diffusion and li1 left in place) | LVS and function |
| li_spacing_cut.mag | the Y strip widened to 0.07 um from the A strip (li.3 asks 0.17) | Magic and KLayout DRC |
