# hu_dfrtp_tspc_1: TSPC D flip-flop, rising edge, asynchronous active-low reset

**Function:** Q <= D at the rising edge of CLK; Q = 0 while RESET_B = 0, whatever
the clock does, and Q stays 0 after RESET_B rises until the next rising edge of CLK
(also when RESET_B rises in the middle of a high clock phase). True single-phase
clocking (the document's section 2.2.2 and figure 7), no inverted clock and no
inverter on RESET_B inside the cell: every reset device is gated by RESET_B itself.

**Topology** (14 devices, hand-written schematic `hu_dfrtp_tspc_1.spice`): the
11 devices of hu_dfxtp_tspc_1 plus three.

| stage | devices | while CLK = 0 | while CLK = 1 | while RESET_B = 0 |
|---|---|---|---|---|
| 1, p-latch | P2 (CLK) and P1 (D) in series to X; NR1 (RESET_B) and N1 (D) in series to ground; PR1 (RESET_B) | X = !D | X holds (it can only fall) | PR1 holds X = 1, NR1 opens its pull-down |
| 2, precharged | P3 (CLK) precharges Y, N2 (X) over the foot N3 (CLK) | Y = 1 | Y = !X, evaluated at the edge | X = 1: Y is discharged whenever CLK is high |
| 3, n-latch | P4 (Y); N4 (CLK) over N5 (Y); PR2 (RESET_B) | QB holds (dynamic) | QB = !Y | PR2 pulls QB high (with CLK low the n-latch is cut off from Y) |
| output | PQ, NQ (QB) | Q = !QB | Q = !QB | Q = 0 |

Why three devices and not one: pulling QB high alone (PR2) clears Q, but if RESET_B
rises while CLK is high and Y was evaluated high (a 1 stored), N4 and N5 pull QB
low again and Q returns to 1 without a clock edge. Forcing X = 1 (PR1, NR1) makes
stage 2 discharge Y while CLK is high, so P4 holds QB high statically and the clear
outlasts RESET_B until the next edge. The function bench (lib/check/seqsim.tcl)
tests exactly this: a clear while CLK is high, and a clear that starts while CLK is
low, is held across a rising edge with D = 1 and is released while CLK is high.

In stage 3 the clocked foot N4 sits on the QB side and N5 (Y) on the ground side
(hu_dfxtp_tspc_1 has them the other way round): that order lets N4 share its
diffusion column with PR2's gate column (see below). The cost is charge sharing:
n3 is discharged while CLK is low and Y is high, and shares QB's charge at each
rising edge that evaluates Y low (D = 0 held): the cell's own supply draws more at
0% activity with D held 0 than hu_dfxtp_tspc_1 (see Measured).

**Pins** (li1, on the 0.34 um grid; names as the kit's `sky130_fd_sc_hd__dfrtp_1`):
CLK, D, RESET_B inputs; Q output; VPWR, VGND, VPB, VNB.

**Size:** 10 sites, 4.60 x 2.38 um = 10.95 um2, the width of hu_dfxtp_tspc_1 with
three more devices (the kit's dfrtp_1: 25.02 um2, 0.44x).

**Transistors:** every nfet and pfet (pfet_01v8_hvt) one finger of 0.42 um, L 0.15 um.

## Dynamic nodes and what bounds them

As hu_dfxtp_tspc_1: QB floats while CLK is low (unless RESET_B is low: PR2 then
holds it), Y floats high while CLK is high and X = 0. The lab's margin test
(lib/check/seqsim.tcl) stores 0 and 1 at ss_100C_1v60 and runs one clock period at
50% duty with D held and RESET_B high: the cell held both values for the longest
period tried, 100 us (a frequency of 10 kHz; reports/sequentials.md). The lab states its bound as 1 MHz (1 us).

## Layout notes

One pfet strip across the cell and two nfet islands (| = gate column):

    p: Q |QB| VPWR |Y| QB |RB| VPWR  .  VPWR |RB| X |D| n1 |CLK| VPWR |CLK| Y
    n: Q |QB| VGND |Y| n3 |CLK| QB        X  |RB| nr |D| VGND |CLK| n2 |X| Y

Two columns are split: the third (bottom CLK for N4, top RESET_B for PR2, joined to
the RESET_B column by a poly bar 0.075 under the pfets) and the last (bottom X for
N2, top CLK for P3, barred to the CLK column as in hu_dfxtp_tspc_1). Every gate
contact sits on its column at y 0.93, the pads 0.48 apart. QB and X change height
on li1 at y 1.27-1.44, between the contact pads and the rail straps; the Q strap runs
at the cell edge (0.085 in, half of li.3), 0.17 clear of the QB pad, which is what
makes the ten sites fit. QB and X cross on met1 at y 0.53, CLK at 1.30, Y at 1.78.
The CLK pin's via sits at the top of its pad so that the pin label keeps the plan
point.

Views: `make views` (lib/check/seqlib.tcl): tt and ss Liberty with an `ff` group
(`clear : "!RESET_B"`), CLK -> Q tables (7 clock slews x 7 loads), the clear arc
RESET_B -> Q (at each point the slower of CLK low and CLK high), CLK internal power,
setup/hold and recovery/removal tables (3 clock x 2 data slews) by bisection on the
extracted netlist, min_pulse_width, leakage per held state; the Verilog model's
specify block (CLK -> Q, RESET_B -> Q, $setuphold, $recrem) is generated from the
tt Liberty.

## Liberty figures (make views; the specify point: 0.053 ns input slew, 5 fF)

| | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| CLK -> Q rise / fall ps | 190 / 223 | 298 / 375 |
| RESET_B -> Q (clear) ps | 221 | 356 |
| setup / hold ps (the larger of rise and fall, middle clock slew) | 488 / 50 | 663 / 19 |
| recovery / removal ps | 0 (the table's middle row: -31, -19; negative limits are written as 0) / 44 | 31 / 13 |
| min_pulse_width CLK high / low ps | 105 / 127 | 182 / 226 |
| input capacitance CLK / D / RESET_B fF | 2.95 / 1.46 / 2.16 | 2.88 / 1.39 / 2.09 |
| max_capacitance on Q fF | 54.7 | 35.1 |

Setup is the long figure: D rising must discharge X through two series nfets (N1
and the reset device NR1) before the edge; hu_dfxtp_tspc_1 has one (394 ps). The
clear arc with CLK high (through X, Y and QB, PR2 fighting N4/N5 until Y falls) is
slower than with CLK low (PR2 alone): the table holds the slower of the two at
each point.

<!-- figures -->

<!-- generated by make datasheets (lib/hulvet/datasheet.tcl) from the record, the Verilog model, the layout and the lab: edit those, not the text below -->

## Layout

![hu_dfrtp_tspc_1 layout](hu_dfrtp_tspc_1.png)

hu_dfrtp_tspc_1.png: KLayout, the kit's layer colours (sky130A.lyp), nwell, diff, tap, poly, licon, li1, mcon, met1; 120 pixels per um; each cross is a pin of the record (cells/hu_dfrtp_tspc_1/cell.tcl) at its li1 grid point.

## Pins

The li1 pin grid of the record (cells/hu_dfrtp_tspc_1/cell.tcl): each pin's shape covers its point; outline 10 sites, 4.60 x 2.38 um.

```
y um \ x um 0.17    0.51    0.85    1.19    1.53    1.87    2.21    2.55    2.89    3.23    3.57    3.91    4.25    4.59
2.38        ================================================================================================================ VPWR (met1 rail)
1.87        .       .       .       .       .       .       .       .       .       .       .       .       .       .
1.53        .       .       .       .       .       .       .       .       .       .       .       .       .       .
1.19        Q       .       .       .       .       .       .       .       .       .       .       .       .       .
0.85        .       .       .       .       .       .       .       RESET_B D       .       CLK     .       .       .
0.51        .       .       .       .       .       .       .       .       .       .       .       .       .       .
0.00        ================================================================================================================ VGND (met1 rail)
```

| pin | direction | li1 grid point (x, y um) |
|---|---|---|
| CLK | input | 3.57, 0.85 |
| D | input | 2.89, 0.85 |
| Q | output | 0.17, 1.19 |
| RESET_B | input | 2.55, 0.85 |
| VPWR, VGND | supply | met1 rails |
| VPB, VNB | body | nwell, pwell |

## State table

From the record's function (Q <= D at the rising edge of CLK, Q = 0 while RESET_B = 0 (TSPC flip-flop, asynchronous active-low reset)); each row run through the Verilog model (hu_dfrtp_tspc_1.v) in Icarus, once with 0 and once with 1 stored: "Q (holds)" where Q keeps what was stored.

| RESET_B | CLK | D | Q next |
|---|---|---|---|
| 0 | 0 | x | 0 |
| 0 | rise | 1 | 0 |
| 1 | rise | 0 | 0 |
| 1 | rise | 1 | 1 |
| 1 | fall | 1 | Q (holds) |
| 1 | 0 | 1 | Q (holds) |
| 1 | 1 | 0 | Q (holds) |

<!-- measured -->

## Measured at tt and ss (make datasheets)

Lab tspc_dffr's bench (lib/check/seqsim.tcl): 2 ns clock through hu_buf_2, D through hu_inv_1, 6.7 fF on Q, each cell extracted with R and C by the same Magic flow. CLK->Q at the cell's pins (mean of Q's first rise and fall); energy per clock cycle over 32 cycles after 4 warm-up cycles, 0% data activity (mean of D held 0 and held 1) and 50% (seed 11), "all" from every supply (the cell's, the drivers' and the sources driving them), "cell" its own supply alone; the longest clock period (10 ns .. 100 us, decades) after which Q still holds 0 and 1, at ss.

| corner | cell | area um2 | CLK->Q ps | E/cycle 0% all fJ | E/cycle 50% all fJ | E/cycle 0% cell fJ | E/cycle 50% cell fJ | holds for a period of (ss) |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | hu_dfrtp_tspc_1 | 10.95 | 227 | 58.9 | 72.0 | 9.1 | 17.9 |  |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | 25.02 | 382 | 81.5 | 110.5 | 36.0 | 60.2 |  |
| ss_100C_1v60 | hu_dfrtp_tspc_1 | 10.95 | 381 | 46.4 | 57.0 | 7.0 | 14.2 | >= 100000 ns (the longest tried) |
| ss_100C_1v60 | sky130_fd_sc_hd__dfrtp_1 | 25.02 | 636 | 64.6 | 87.6 | 28.5 | 47.7 | >= 100000 ns (the longest tried) |

| corner | ratio to the kit twin | area | CLK->Q | E 0% | E 50% |
|---|---|---|---|---|---|
| tt_025C_1v80 | hu_dfrtp_tspc_1 / sky130_fd_sc_hd__dfrtp_1 | 0.44 | 0.59 | 0.72 | 0.65 |
| ss_100C_1v60 | hu_dfrtp_tspc_1 / sky130_fd_sc_hd__dfrtp_1 | 0.44 | 0.60 | 0.72 | 0.65 |

Setup and hold (tt, by bisection): reports/sequentials.md and the committed Liberty.

Timing and power over 7 slews x 7 loads at each corner: hu_dfrtp_tspc_1__ss_100C_1v60.lib, hu_dfrtp_tspc_1__tt_025C_1v80.lib (make views).
