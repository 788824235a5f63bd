# hu_ha_1

Half adder: **COUT = A & B, SUM = A ^ B**, with the kit's pin names (A, B,
COUT, SUM) so that a synthesizer's half-adder mapping can target it. Built as
the kit's ha_1 is: n2 = NAND(A, B), Y = OAI21(A, B, n2) = !(A ^ B), and an
output inverter on each: SUM = !Y, COUT = !n2.

## Pins

| pin | direction | li1 grid point (x, y um) |
|---|---|---|
| A | input | 3.23, 1.19 |
| B | input | 1.19, 1.19 |
| SUM | output | 0.17, 0.51 |
| COUT | output | 4.59, 0.51 |
| VPWR, VGND | supply rails (met1) | |
| VPB, VNB | nwell, pwell bodies | |

## Size

11 sites x 1 row: 5.06 x 2.38 um = 12.04 um2, 0.963 x the kit's ha_1
(10 sites of 2.72 um: 12.51 um2). One site more than the kit: a target not
met (UNMET.md), for the reason below.

## Transistors

| device | type | W um | L um | gate | stage |
|---|---|---|---|---|---|
| XNA1, XNB1 | nfet_01v8 | 0.52 each | 0.15 | A at VGND, B at n2 (series) | NAND2 |
| XPA1, XPB1 | pfet_01v8_hvt | 0.78 each | 0.15 | A, B (parallel) | NAND2 |
| XNN | nfet_01v8 | 0.52 | 0.15 | n2, at VGND | OAI21 |
| XNA2, XNB2 | nfet_01v8 | 0.52 each | 0.15 | A, B (parallel, at Y) | OAI21 |
| XPN | pfet_01v8_hvt | 0.78 | 0.15 | n2 | OAI21 |
| XPA2, XPB2 | pfet_01v8_hvt | 0.78 each | 0.15 | A at Y, B at VPWR (series) | OAI21 |
| XNS, XPS | nfet_01v8 / pfet_01v8_hvt | 0.52 / 0.78 | 0.15 | Y | SUM inverter |
| XNC, XPC | nfet_01v8 / pfet_01v8_hvt | 0.52 / 0.78 | 0.15 | n2 | COUT inverter |

One finger each at the template's widest single fingers. The kit sizes its
NAND and OAI at the 0.42 um minimum and its output inverters 0.65 / 1.0;
ours are wider inside (0.52 / 0.78) because the core is hu_xnor2_1's, and
narrower at the outputs.

## Layout, and why 11 sites

The middle is hu_xnor2_1's core (::hu::xnor2_core, lib/magic/draw.tcl): gates
B A N A B at a 0.54 pitch on two unbroken strips. Each output inverter sits
beside the core node it inverts, SUM's on the left next to Y and COUT's on
the right next to n2, so both inverter gates are reached on li1 (channels at
y 1.58) and no met1 track crosses the core's A and B tracks:

    nfet: SUM | Y | VGND || q B Y A q N VGND A p1 B n2 || VGND | n2 | COUT
    pfet: SUM | Y | VPWR ....... core (VPWR at both ends) ..... | n2 | COUT

The pfet row is one strip (the inverters share the core's end VPWR
contacts); the nfet row must break on both sides of the core, because its
ends are q and n2, never VGND. Each break is 0.27 um of bare space plus a
second contact, about 0.5 um of poly pitch. Arrangements with a single
nfet break exist (common Euler paths of both networks, searched while drawing
the cell), but those examined put a gate net far from its driver: with both inverters
on one side of the core, Y or n2 must cross the core's A and B met1 tracks,
and with the other column orders A, B, Y and n2 interleave on met1. None was
found routable in li1 and met1 inside 10 sites; 11 sites still leave the cell
4% smaller in area than the kit's.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> COUT, load 8 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_ha_1 | 12.04 | 3.17 | 259.8 | 57.01 | 6.85 |
| sky130_fd_sc_hd__ha_1 | 12.51 | 3.12 | 263.9 | 52.15 | 8.75 |

Timing and power over 7 slews x 7 loads: hu_ha_1__tt_025C_1v80.lib and hu_ha_1__ss_100C_1v60.lib (make views).
