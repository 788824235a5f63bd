# hu_dlxtp_pulse_1: the pulsed latch

**Function:** Q = D while GATE = 1; Q holds while GATE = 0. Driven by the short
pulse of `hu_pgen_1` it acts as a rising-edge flop (the pair, lab pulse_latch).

**Structure:** 10 transistors, all 0.42 / 0.15 um: GATE inverter (GN); a TG pair
on one strip with split gate columns, the input TG (D -> X, nfet GATE, pfet GN)
and the feedback TG (Q -> X, nfet GN, pfet GATE); X -> XB -> Q. Writing never
fights the loop (the feedback TG is off while GATE is high).

**Pins** (li1, 0.34 um grid; kit names as `sky130_fd_sc_hd__dlxtp_1`): D, GATE
inputs, Q output; VPWR, VGND, VPB, VNB.

**Size:** 12 sites, 5.52 x 2.38 um = 13.14 um2 (the kit's dlxtp_1: 15.01 um2).

**Narrowest GATE pulse that writes both values** (R+C extraction, D from a
hu_inv_1 set up 0.3 ns before, GATE edges 60 ps 10-90%; `tclsh
labs/pulse_latch/margin.tcl`): 170 ps at ss_100C_1v60. The Liberty's
`min_pulse_width_high` (bisection, 0.053 ns GATE slew): 0.094 ns at tt.

<!-- figures -->
