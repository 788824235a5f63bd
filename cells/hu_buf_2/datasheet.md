# hu_buf_2

Two-stage buffer: an inverter driving an inverter inside one cell. Function: `X = A`.
It is the carry-out buffer of the 4-bit CCS slice (document section 3.4.3): it drives the
select pins S of the four CCS-role muxes hu_mux2_tg_1 of the next slice.

| pin | direction | li1 pin-grid point (um) |
|---|---|---|
| A | input | (0.51, 1.19) |
| X | output | (1.87, 1.19) |
| VPWR, VGND | power (met1 rails) | |
| VPB, VNB | bodies (nwell, pwell; tied by hu_tap_1) | |

Size: 7 sites, 3.22 x 2.38 um = 7.66 um2.

Transistors (every finger the template's widest single finger, L 0.15):

| stage | net | pfet_01v8_hvt | nfet_01v8 |
|---|---|---|---|
| 1 (A -> n1) | inner node n1 | 1 x 0.78 | 1 x 0.52 |
| 2 (n1 -> X) | output X | 3 x 0.78 = 2.34 | 3 x 0.52 = 1.56 |

Layout: stage 1 is drawn as hu_inv_1 (S G D, gate contact in the gap under A, drain
column = n1). A diffusion break (0.27) separates it from the stage-2 strip, S G D G S G D
with the sources strapped to the rails. n1 runs on li1 through the gap to the stage-2
gate contact; one poly bar ties the three stage-2 gates; the two X drain columns are
joined on li1 above the poly bar, between the sources' rail straps.

## Sizing: square-root fan-out rule (document eq. 24-25), recomputed for our load

The document: C_in = 2.0 fF, C_load = 11.5 fF (4 CCS_MUX selects),
alpha = sqrt(11.5 / 2.0) = 2.4 (eq. 24), C_2 = 2.0 fF x 2.4 = 4.8 fF (eq. 25).

Ours, from extraction of our own cells (`tclsh bin/hulvet ref tg_mux`, the committed tt
Liberty files):

| quantity | value | source |
|---|---|---|
| S pin cap of hu_mux2_tg_1 | 3.739 fF | cells/hu_mux2_tg_1/hu_mux2_tg_1__tt_025C_1v80.lib, pin S capacitance 0.00373855 pF |
| C_load = 4 x S | 14.95 fF (bench: 15 fF) | four CCS muxes per slice |
| C_in = A pin cap of hu_inv_1 (stage 1 = one finger) | 2.107 fF | cells/hu_inv_1/hu_inv_1__tt_025C_1v80.lib, pin A capacitance 0.00210696 pF |
| F = C_load / C_in | 14.95 / 2.107 = 7.10 | |
| stage ratio alpha = sqrt(F) | sqrt(7.10) = 2.66 | eq. 24 |
| C_2 = C_in x alpha | 2.107 x 2.66 = 5.61 fF | eq. 25 |
| stage-2 fingers = C_2 / C_in(one finger) | 5.61 / 2.107 = 2.66 -> 3 | one finger = nfet 0.52 + pfet 0.78, the same device pair as hu_inv_1 |

So stage 2 is 3 fingers: Wn 3 x 0.52 = 1.56, Wp 3 x 0.78 = 2.34 (rounded to whole fingers,
the nearest integer to 2.66).

| device | document (0.18 um) W | hu_buf_2 W | why |
|---|---|---|---|
| stage-1 pfet | 0.92 (Table 3, buffer first inverter 920/420) | 0.78 | one finger, the template's widest single pfet (0.785); makes C_in = hu_inv_1's |
| stage-1 nfet | 0.42 | 0.52 | the widest single nfet finger; close to the document's first stage |
| stage-2 pfet | 2.84 (Table 3 / text "2840/1420", found by simulation; eq. 25 gave 2.2/1.1) | 3 x 0.78 = 2.34 | eq. 24-25 on our extracted loads: alpha 2.66, 3 fingers |
| stage-2 nfet | 1.42 | 3 x 0.52 = 1.56 | same 3 fingers |

Check by extracted sweep (`tclsh cells/hu_buf_2/sweep.tcl`, table in sweep.md: the
layout built with 1..4 stage-2 fingers, each extracted with R and C and measured on the
lab's arc A -> X at 15 fF). 2 fingers came out fastest, 149.9 ps, and 3 fingers measured
151.8 ps (1.3% slower). The rule's 3 fingers is therefore near the delay optimum but not
at it, which is the opposite of the document's finding (its simulated optimum was larger
than eq. 25). In the sweep the A-fall edge (n1 rising through stage 1's single hvt pfet)
slows with every stage-2 finger added, while the A-rise edge keeps improving; the rule,
which neglects parasitics and the P/N imbalance, does not see that. 3 fingers is kept as
the rule's answer; 2 fingers would be 1.3% faster, one site smaller and 12% lower in
energy at this load. See sweep.md.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> X, load 15 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_buf_2 | 7.66 | 2.02 | 199.6 | 45.36 | 5.51 |
| sky130_fd_sc_hd__buf_2 | 5.0 | 1.76 | 195.5 | 41.36 | 4.21 |

Timing and power over 7 slews x 7 loads: hu_buf_2__tt_025C_1v80.lib and hu_buf_2__ss_100C_1v60.lib (make views).
