# hu_clkbuf_4

The clock tree's buffer: an inverter driving a four-finger inverter inside one cell,
drawn for equal rise and fall delays. Function: **X = A**.

## Pins

| pin | direction | li1 pin-grid point (x, y um) |
|---|---|---|
| A | input | 0.51, 1.19 |
| X | output | 1.87, 0.51 |
| VPWR, VGND | supply rails (met1) | |
| VPB, VNB | nwell, pwell bodies | |

## Size

6 sites x 1 row: 2.76 x 2.38 um = 6.57 um2, 0.875x the kit twin sky130_fd_sc_hd__clkbuf_4
(6 sites of 2.72 um rows, 7.51 um2).

## Transistors

| stage | net | pfet_01v8_hvt | nfet_01v8 |
|---|---|---|---|
| 1 (A -> n1) | inner node n1 | 1 x 0.78 | 1 x 0.42 |
| 2 (n1 -> X) | output X | 4 x 0.78 = 3.12 | 4 x 0.42 = 1.68 |

The layout is hu_buf_4's (hu::buffer_1_4 in lib/magic/draw.tcl; see hu_buf_4's datasheet
for the strip, the poly bar and the met1 jumper) with every nfet narrowed to the
minimum 0.42 um (diff/tap.2). A clock buffer must move both edges alike, or every level
of the tree widens or narrows the clock's high time. The hvt pfet is the weaker device;
its single finger cannot grow past 0.78 um in the 2.38 um row (poly.2 across the flipped
seam), so the balance is made by narrowing the nfets instead: the P/N width ratio goes
from 1.5 (hu_buf_4) to 1.86. The kit's clkbuf_4 reaches 2.4 (1.0 / 0.42) in its 2.72 um
row.

## Rise and fall (tt_025C_1v80 Liberty, input slew 0.05 ns, load 31 fF, interpolated)

| cell | X rise delay ps | X fall delay ps | fall / rise | X rise transition ps | X fall transition ps |
|---|---|---|---|---|---|
| hu_clkbuf_4 | 192.3 | 203.4 | 1.06 | 144.3 | 83.7 |
| hu_buf_4 | 187.1 | 201.8 | 1.08 | 144.7 | 76.6 |
| sky130_fd_sc_hd__clkbuf_4 | 180.0 | 180.1 | 1.00 | 105.9 | 75.1 |

(`python3 cells/hu_clkbuf_4/rise_fall.py` over the committed Liberty and the kit's tt Liberty.)
The delays are balanced within 6%: a rising output waits on the fast stage-1 nfet and
the slow stage-2 pfets, a falling one on the slow stage-1 pfet and the fast stage-2
nfets, so the two paths hold one slow device each. The output transitions are not
balanced (rise 1.72x fall): that needs a P/N ratio the single 0.78 um pfet finger cannot
give. The kit's clkbuf_4 balances its delays to 0.1%.

<!-- figures -->

## Measured (make report)

tt_025C_1v80, extracted with R and C, arc A -> X, load 31 fF, input slew 0.05 ns. Every input is driven by an inverter (hu_inv_1, extracted): tpd from the driver's input, energy per transition from every supply (the drivers' included: a TG cell takes its output charge through its inputs), input cap from the pin's gate charge alone. The kit cell is extracted and simulated by the same flow.

| cell | area um2 | input cap fF | tpd ps | energy/transition fJ | leakage pW |
|---|---|---|---|---|---|
| hu_clkbuf_4 | 6.57 | 1.79 | 239.7 | 73.4 | 6.72 |
| sky130_fd_sc_hd__clkbuf_4 | 7.51 | 2.11 | 233.7 | 76.94 | 6.92 |

Timing and power over 7 slews x 7 loads: hu_clkbuf_4__tt_025C_1v80.lib and hu_clkbuf_4__ss_100C_1v60.lib (make views).
