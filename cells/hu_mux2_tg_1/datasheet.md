# hu_mux2_tg_1: 2:1 transmission-gate mux, CCS_MUX role

**Function:** X = S ? A1 : A0. Two transmission gates (TG0 passes A0 while S = 0,
TG1 passes A1 while S = 1) and the select inverter SB = !S inside the cell.

**Output:** X is the raw transmission-gate node: it is **non-restoring** (no output
buffer, the drive comes from whichever data input is selected). The lab's bench
(`labs/tg_mux/bench.tcl`) therefore asks `swing 0.05`: at the end of every vector X
must be within 5% of the rails, at tt and at ss.

**Pins** (li1, on the 0.34 um grid; names as the kit's `sky130_fd_sc_hd__mux2_1`):
A0, A1, S inputs; X output; VPWR, VGND, VPB, VNB.

**Size:** 8 sites, 3.68 x 2.38 um = 8.76 um2.

**Transistors** (L = 0.15 um; pfets are pfet_01v8_hvt):

| device | gate | W (um) |
|---|---|---|
| select inverter nfet / pfet | S | 0.42 / 0.42 |
| TG0 nfet / pfet (A0 - X) | SB / S | 0.42 / 0.42 |
| TG1 nfet / pfet (A1 - X) | S / SB | 0.42 / 0.42 |

## Sizing: the document (0.18 um, Table 3) next to SKY130

| element | document PMOS / NMOS (nm) | ours PMOS / NMOS (um) | why |
|---|---|---|---|
| CCS_MUX TGs | 420 / 220 | 0.42 / 0.42 | the document makes the CCS_MUX TGs as small as possible (they load the carry that runs through every later block, section 3.3.2); in SKY130 both devices stop at the 0.42 um minimum width (diff/tap.2), so both are minimum |
| CCS_MUX inverter | 880 / 330 | 0.42 / 0.42 | section 3.3: the select inverter is kept minimum so that SB follows S as soon as possible and S is loaded least; 0.42 is our minimum for both |

One finger each (the template's widest single fingers, nfet 0.52 / pfet 0.785, are
not needed). The CLA_MUX twin `hu_mux2_tg_2` has TGs twice as wide, keeping the
document's "first mux larger than the second".

## Layout notes

Split gate columns: column a is SB on the nfet row and S on the pfet row, column b
the reverse. A0, X and A1 are straight li1 verticals. Column a's nfet half reaches
SB through a poly arm under A0; the pfet half of column a and the nfet half of column
b get S from a met1 track, the pfet half of column b gets SB from a second met1
track. Two gate contacts cannot share one column here (0.205 um apart between the
licon.14 and licon.9 + psdm.5a limits, poly.2 asks 0.21), so column b's S half is
contacted beyond the strip, which sets the width at 8 sites.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc S -> X, load 4 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_mux2_tg_1 | 8.76 | 2.9 | 185.5 | 19.45 | 6.11 |
| sky130_fd_sc_hd__mux2_1 | 11.26 | 3.51 | 344.5 | 28.1 | 6.64 |

Timing and power over 7 slews x 7 loads: hu_mux2_tg_1__tt_025C_1v80.lib and hu_mux2_tg_1__ss_100C_1v60.lib (make views).
