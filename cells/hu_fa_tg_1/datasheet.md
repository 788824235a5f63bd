# hu_fa_tg_1

Full adder, 20 transistors with transmission gates (full_adder_layout_018.txt, section V.B,
"Transmission Gate Full Adder (TGA)"). Function: `SUM = A ^ B ^ CIN`,
`COUT = A&B | A&CIN | B&CIN`.

Circuit (the section's text gives no netlist or sizes; this is the usual 20-transistor TGA:
four inverters and three TG 2:1 multiplexers, 4 x 2 + 3 x 4 = 20):

    An = !A   Bn = !B   Xn = !X   Cn = !CIN          (inverters)
    X    = A ? Bn : B      = A ^ B                   (TG mux, selects A/An)
    SUM  = X ? Cn : CIN    = X ^ CIN                 (TG mux, selects X/Xn)
    COUT = X ? CIN : A                               (TG mux, selects X/Xn)

SUM and COUT are TG nodes, non-restoring: they pass CIN, Cn or A through one transmission
gate and are not buffered. The lab's bench therefore asks them to reach within 5% of the
rails by the end of each vector (`swing 0.05`, labs/fa_tg/bench.tcl). A driver of SUM or
COUT sees the source behind the TG (the CIN or A driver, or invC).

| pin | direction | li1 pin-grid point (um) |
|---|---|---|
| B | input | (0.51, 0.85) |
| A | input | (4.25, 1.19) |
| COUT | output (TG node) | (5.61, 1.19) |
| SUM | output (TG node) | (9.01, 1.19) |
| CIN | input | (11.05, 1.19) |
| VPWR, VGND | power (met1 rails) | |
| VPB, VNB | bodies (nwell, pwell; tied by hu_tap_1) | |

Kit twin: sky130_fd_sc_hd__fa_1 (pins A, B, CIN, SUM, COUT map one to one).

Size: 25 sites, 11.50 x 2.38 um = 27.37 um2.

Layout, left to right: invB | XOR mux | invA | COUT mux | invX | SUM mux | invC. Each mux
has straight poly (one select per column), so on its n row the data inputs sit
[P] S [OUT] Sn [Q] and on its p row [Q] S [OUT] Sn [P]: P and Q cross each other and
both cross OUT. OUT is a li1 strip (the SUM and COUT pins), Q crosses it on a met1 track
at y 1.45, P on a met1 track at y 0.60 and climbs a li1 strip beside the mux; the first
select's contact sits in the gap, the second one's poly runs along the gap to a contact
beside the mux. Long nets on met1: A (y 1.035), X (y 1.86), Xn (y 1.035), CIN (y 0.60);
all met1 stays >= 0.14 um from the rails' met1.

Transistors: 10 x nfet_01v8 W 0.42 L 0.15, 10 x pfet_01v8_hvt W 0.78 L 0.15, one finger
each.

## Sizing

| device | document (0.18 um) W | hu_fa_tg_1 W | why |
|---|---|---|---|
| nfet (all 10) | not stated in V.B; the companion CCS document (ccs_tg_adder_4bit.txt Table 3) sizes its TG XOR "all transistors" at 220 nm N | 0.42 | SKY130 minimum width (diff/tap.2); the document's intent is minimum TG devices |
| pfet (all 10) | 420 nm P in the same row (P = 2 x N so the pull-up matches the 0.22 um nfet) | 0.78 | keeps the document's P/N of about 2 (0.78 / 0.42 = 1.86) with hvt pfets; 0.785 is the template's widest single pfet finger, so one finger, no area cost (the row height is fixed) |

Inverters use the same two sizes as the TGs, as the document's XOR row does ("all
transistors").

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> COUT, load 9 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_fa_tg_1 | 27.37 | 6.18 | 322.2 | 71.53 | 13.36 |
| sky130_fd_sc_hd__fa_1 | 20.02 | 6.98 | 441.7 | 66.79 | 8.75 |

Timing and power over 7 slews x 7 loads: hu_fa_tg_1__tt_025C_1v80.lib and hu_fa_tg_1__ss_100C_1v60.lib (make views).
