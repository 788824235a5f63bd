# hu_dfxtp_tspc_1: TSPC D flip-flop, rising edge

**Function:** Q <= D at the rising edge of CLK. True single-phase clocking (the
document's section 2.2.2 and figure 7): one clock net, no inverted clock, no
clock inverter inside the cell.

**Topology** (11 devices, hand-written schematic `hu_dfxtp_tspc_1.spice`):

| stage | devices | while CLK = 0 | while CLK = 1 |
|---|---|---|---|
| 1, p-latch | P2 (CLK) and P1 (D) in series to X, N1 (D) | X = !D | X holds (it can only fall) |
| 2, precharged | P3 (CLK) precharges Y, N2 (X) over the foot N3 (CLK) | Y = 1 | Y = !X, evaluated at the edge |
| 3, n-latch | P4 (Y), N5 (Y) over the clocked foot N4 (CLK) | QB holds (dynamic) | QB = !Y |
| output | PQ, NQ (QB) | Q = !QB | Q = !QB |

The output inverter keeps the dynamic node QB off the output wire and gives Q a
static drive.

**Pins** (li1, on the 0.34 um grid; names as the kit's `sky130_fd_sc_hd__dfxtp_1`):
D, CLK inputs; Q output; VPWR, VGND, VPB, VNB.

**Size:** 10 sites, 4.60 x 2.38 um = 10.95 um2 (the kit's dfxtp_1: 20.02 um2).

**Transistors:** every nfet and pfet (pfet_01v8_hvt) one finger of 0.42 um, L 0.15 um.
Minimum everywhere keeps the clock's gate charge (four clocked gates: P2, P3, N3,
N4) and the precharged node Y small; the output inverter at 0.42 still drives the
lab's 6.7 fF in under 220 ps at tt.

## Dynamic nodes and what bounds them

- QB floats while CLK is low, Y floats high while CLK is high and X = 0. Both
  are refreshed every clock cycle; the lab's margin test (lib/check/seqsim.tcl)
  stores 0 and 1 at ss_100C_1v60 and runs one clock period at 50% duty with D
  held: the cell held both values for the longest period tried, 100 us (a
  frequency of 10 kHz). The lab states its bound as 1 MHz (1 us); OpenSTA has no
  minimum-frequency check, so the bound is a SPICE test, not a Liberty attribute.
- Clock edge: with D held, the cell stores and holds correctly with clock
  transitions up to 2.5 ns (20-80%, measured at tt, ss_100C_1v60 and ff_n40C_1v95
  on the extracted netlist). Slow edges widen the race between stage 1 closing
  and stage 2 evaluating: the hold constraint grows with the clock slew (tt:
  44 ps at a 0.01 ns clock edge, 138 ps at 0.65 ns). The setup/hold tables are
  measured up to a 0.65 ns clock edge, so the Liberty's CLK max_transition is
  0.6507 ns: OpenSTA reports a slower clock as a violation rather than trusting
  an extrapolated hold (the CLK -> Q tables themselves go to 1.5 ns).

## Layout notes

Two diffusion islands. Island 1: X | D | n1 | CLK | VPWR | CLK | Y on the pfet row,
X | D | VGND | CLK | n2 | X | Y on the nfet row; the third column is split (bottom:
N2's gate X, top: P3's gate CLK, joined to the CLK column by a poly bar just under
the pfets). Island 2: QB | Y | VPWR . VPWR | QB | Q over QB | Y | n3 | CLK | VGND | QB | Q.
Every gate contact sits on its column at y 0.93; columns 0.48 apart keep the
contacts' poly pads 0.21 apart. X, Y, QB and CLK cross on met1 (tracks 0.53, 1.30, 1.78).

Views: `make views` (lib/check/seqlib.tcl): tt and ss Liberty with an `ff` group,
CLK -> Q tables (7 clock slews x 7 loads), CLK internal power, setup/hold tables
(3 clock x 2 data slews) by bisection on the extracted netlist, min_pulse_width,
leakage per held state; the Verilog model's specify block is generated from the tt
Liberty.

<!-- figures -->

## Measured (make report, make sequentials)

The same benches as reports/sequentials.md (tt, 500 MHz, 6.7 fF on Q; hold frequency at ss_100C_1v60).

| cell | area um2 | CLK->Q ps | setup ps | hold ps | recovery ps | removal ps | E/cycle 0% all fJ | E/cycle 50% all fJ | E/cycle 0% cell fJ | E/cycle 50% cell fJ | lowest hold frequency at ss MHz |
|---|---|---|---|---|---|---|---|---|---|---|---|
| hu_dfxtp_tspc_1 | 10.95 | 216 | 162 | 75 | - | - | 57.1 | 70.6 | 6.4 | 15.6 | <= 0.01 |
| sky130_fd_sc_hd__dfxtp_1 | 20.02 | 330 | 81 | 0 | - | - | 80.3 | 108.9 | 34.8 | 58.9 | <= 0.01 |
