# hu_mux2_tg_2: 2:1 transmission-gate mux, CLA_MUX role

**Function:** X = S ? A1 : A0. Two transmission gates (TG0 passes A0 while S = 0,
TG1 passes A1 while S = 1), each of two fingers, and the select inverter SB = !S
inside the cell.

**Output:** X is the raw transmission-gate node: it is **non-restoring** (no output
buffer). The lab's bench (`labs/tg_mux2/bench.tcl`) therefore asks `swing 0.05`: at
the end of every vector X must be within 5% of the rails, at tt and at ss.

**Pins** (li1, on the 0.34 um grid; names as the kit's `sky130_fd_sc_hd__mux2_1`):
A0, A1, S inputs; X output; VPWR, VGND, VPB, VNB.

**Size:** 10 sites, 4.60 x 2.38 um = 10.95 um2.

**Transistors** (L = 0.15 um; pfets are pfet_01v8_hvt):

| device | gate | W (um) |
|---|---|---|
| select inverter nfet / pfet | S | 0.42 / 0.42 |
| TG0 nfet / pfet (A0 - X) | SB / S | 2 x 0.42 / 2 x 0.42 |
| TG1 nfet / pfet (A1 - X) | S / SB | 2 x 0.42 / 2 x 0.42 |

## Sizing: the document (0.18 um, Table 3) next to SKY130

| element | document PMOS / NMOS (nm) | ours PMOS / NMOS (um) | why |
|---|---|---|---|
| CLA_MUX TGs | 920 / 420 | 0.84 / 0.84 (2 fingers of 0.42) | the document makes the first mux of the chain larger than the CCS_MUX (920/420 against 420/220, about 2x) to cut R1 of the RC chain (section 3.3.2); ours is 2x our CCS_MUX (hu_mux2_tg_1, 0.42/0.42). Two 0.42 fingers rather than one wider finger: the split gate columns need two gate-contact rows in the gap between the device rows, which a single 0.52 nfet / 0.785 pfet finger (the template's widest) would close |
| CLA_MUX inverter | 880 / 330 | 0.42 / 0.42 | section 3.3: the select inverter is kept minimum so that SB follows S as soon as possible and S is loaded least; 0.42 is our minimum for both |

## Layout notes

TG strip X -[a']- A0 -[a]- X -[b]- A1 -[b']- X with split gate columns (a', a: SB on
the nfet row, S on the pfet row; b, b': the reverse). Paired halves are joined by poly
arms under the A0 and A1 verticals; the three X verticals join on a met1 track. The
a-pair's S halves run on poly straight to the inverter's gate column, and the b-pair's
SB halves on poly to a contact beyond the strip (met1 SB track), so no met1 crosses A0
or A1 between the S and SB tracks and each keeps a free via landing; the a-pair's SB
halves and the b-pair's S halves reach their contacts on met1 tracks as in hu_mux2_tg_1. The TG diffusion contacts
sit at y 0.42 / 1.96 rather than the template's 0.38 / 2.0 so that 0.17 um li strips
enclose them by 0.08 along y (li.5) where neighbouring strips are only 0.43 um apart.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc S -> X, load 6 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_mux2_tg_2 | 10.95 | 3.53 | 238.0 | 31.7 | 10.17 |
| sky130_fd_sc_hd__mux2_1 | 11.26 | 3.51 | 360.8 | 31.42 | 6.64 |

Timing and power over 7 slews x 7 loads: hu_mux2_tg_2__tt_025C_1v80.lib and hu_mux2_tg_2__ss_100C_1v60.lib (make views).
