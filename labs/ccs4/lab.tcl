# Lab ccs4: the 4-bit transmission-gate conditional carry-select slice
# (ccs_tg_adder_4bit section 2.3, figures 8 and 11; layout plan 4.4-4.6), placed
# from our own cells. The student gets the placement (23 cells and taps in four
# rows, odd rows flipped) and the pin ports, and wires it: met2 inside a row,
# met3 between rows, met4 for long horizontals (cells/hu_ccs4/layout.tcl is the
# reference and says why each net runs where it does).
# Budgets: the worst case (A=F B=1 CIN=0 and back, labs/ccs4/bench.tcl) at tt,
# delay and energy per period as ratios to the reference's extracted figures.
set lab {
    title      "4-bit TG conditional carry-select slice hu_ccs4: wire 23 placed cells on met2-met4"
    cell       hu_ccs4
    cells      {hu_ccs4}
    block      1
    kit        kit_ccs4
    budget_tpd    1.10
    budget_energy 1.10
}
