# hu_pgen_1: pulse generator for the pulsed latch

**Function:** a pulse on P at every rising edge of CLK. Three slow inverters
(L = 0.25 um) make DLB = !CLK, late; PB = NAND(DLB, CLK); P = !PB. P rises one
NAND + inverter delay after CLK and falls when DLB catches up: the pulse width is
the chain's delay. CLK's fall does nothing visible (P is already low).

**Pins** (li1, 0.34 um grid): CLK input, P output (drives the GATE of
`hu_dlxtp_pulse_1`, 3.4 fF each); VPWR, VGND, VPB, VNB. No kit twin.

**Size:** 14 sites, 6.44 x 2.38 um = 15.33 um2. 12 transistors.

| device | gate | W / L (um) |
|---|---|---|
| delay inverters x3, nfet / pfet | CLK, D1, D2 | 0.42 / 0.25 each |
| NAND2 nfets (series) / pfets (parallel) | DLB, CLK | 0.42 / 0.15 |
| output inverter nfet / pfet | PB | 0.42 / 0.78, L 0.15 |

**Pulse width** (R+C extraction; `tclsh labs/pulse_latch/margin.tcl`: CLK from
two hu_inv_1, P loaded by one latch):

| corner | P width (50%-50%) | peak | CLK -> P rise |
|---|---|---|---|
| tt_025C_1v80 | 218 ps | 1.82 V | 135 ps |
| ss_100C_1v60 | 373 ps | 1.64 V | 218 ps |

The latch needs a 170 ps GATE pulse at ss (same bench, 60 ps edges): the pulse
at ss is 2.19 x that; the lab's margin asks at least 1.5 x. The Liberty states the
width at every CLK slew x load in a `pulse_width_ns` comment table (tt 0.195 -
0.232 ns over 0.5 - 6 fF); a CLK edge slower than 0.65 ns eats the pulse (an
80 ps runt at 1.5 ns, 6 fF), so CLK's `max_transition` is 0.65 ns.

**Timing as a flop:** OpenSTA sees the pgen as a clock buffer. The pair is timed
with the SDC recipe of `labs/pulse_latch/sta.tcl`: P is a generated clock
(`-edges {1 1 3} -edge_shift {0 W 0}`) of the measured width W, data launched by
CLK is captured by the next pulse (2-cycle setup), so the pair's hold is the
pulse width, and a pulse shorter than the latch's `min_pulse_width_high` is a
reported VIOLATED (tt: 0.094 ns).

<!-- figures -->
