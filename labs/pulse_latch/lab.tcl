# Lab pulse_latch: the pulsed latch, a rising-edge flop made of a pulse
# generator and a latch (document section 2.2.2: single-phase clocking). You draw
# the pulse generator hu_pgen_1; it is graded together with the reference latch
# hu_dlxtp_pulse_1 on its GATE: the pair must work as a rising-edge D flop
# (function at tt and ss against a D flop's model), its energy per clock cycle is
# budgeted like every flop's, and its pulse at ss must exceed the narrowest pulse
# that still writes the latch by the bench's margin (labs/pulse_latch/margin.tcl).
set lab {
    title      "Pulse generator hu_pgen_1 for the pulsed latch hu_dlxtp_pulse_1: the pair graded as a flop"
    cell       hu_pgen_1
    cells      {hu_pgen_1 hu_dlxtp_pulse_1}
    partner    hu_dlxtp_pulse_1
    neighbours {hu_inv_1}
    arc        {CLK P}
}
