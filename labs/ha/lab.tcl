# Lab ha: the half adder a synthesizer maps incrementers and counters onto (the
# kit's pin names, so that Yosys can map $fa/$ha-style cells onto it later).
# Arc A -> COUT: in an incrementer or counter the carry ripples from COUT into
# the next half adder's A, so the carry arc sets the chain's delay.
set lab {
    title      "Half adder hu_ha_1: NAND2 and OAI21 (the XNOR2 core) with an output inverter beside each"
    cell       hu_ha_1
    cells      {hu_ha_1}
    neighbours {hu_inv_1}
    arc        {A COUT}
}
