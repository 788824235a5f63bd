# Lab ccs16: the document's 16-bit CCS adder (ccs_tg_adder_4bit section 4.7,
# figure 9): four 4-bit slices cascaded, each slice's COUT the next one's CIN.
# The student gets the pin ports of the adder and the built slice hu_ccs4, and
# places four slices so that the rails, wells and carries join by abutment
# (cells/hu_ccs16/layout.tcl is the reference and says why they fit).
# Graded as lab ccs4: pins, Magic DRC and the kit deck (the adder alone and two
# stacked: 32 bits), extraction with R and C, LVS slice by slice and cell by
# cell with sizes, function at tt and ss on the R+C extraction (a lean vector
# set: labs/ccs16/bench.tcl), and the worst case A=FFFF B=0001 CIN=0 within 10%
# of the reference's delay and energy.
set lab {
    title      "16-bit CCS adder hu_ccs16: place four hu_ccs4 slices, carries chained by abutment"
    cell       hu_ccs16
    cells      {hu_ccs16}
    block      1
    task       place
    kit        kit_ccs16
    budget_tpd    1.10
    budget_energy 1.10
}
