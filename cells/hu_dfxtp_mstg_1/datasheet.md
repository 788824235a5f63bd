# hu_dfxtp_mstg_1: static master-slave transmission-gate D flip-flop

**Function:** Q <= D at the rising edge of CLK. Two TG latches on complementary
clocks (CLK and CKN = !CLK from one inverter): the master is transparent while
CLK = 0 (D -> M), the slave while CLK = 1 (MB -> S); each holds through an
inverter and a feedback TG on the other phase. No node is dynamic: it holds
indefinitely (the baseline the TSPC flops are measured against).

**Structure:** 18 transistors, all 0.42 / 0.15 um. Each stage is one TG pair
on one strip with split gate columns (`hu::tg_pair`: the input TG and the
feedback TG share the stage's storage node), a mirrored feedback inverter whose
output meets the pair's third contact on li in the nfet row, and the forward
inverter (its output is the next stage's input: MB, then Q).
Q is the slave's forward inverter output, inside the slave's loop: a heavy load
on Q needs a longer CLK high phase to flip it (0.3 ns flips 12 fF at tt and ss,
not 20 fF at tt), so the Liberty's load index stops at 12 fF (`top_load_pf`).

**Pins** (li1, 0.34 um grid; kit names as `sky130_fd_sc_hd__dfxtp_1`): CLK, D
inputs, Q output; VPWR, VGND, VPB, VNB.

**Size:** 22 sites, 10.12 x 2.38 um = 24.09 um2: 1.20x the kit's dfxtp_1
(20.02 um2), above the issue's 0.875x target (UNMET: every TG pair needs its
pads outside the 0.43 um contacted pitch, see the layout's comments).

<!-- figures -->

## Measured (make report, make sequentials)

The same benches as reports/sequentials.md (tt, 500 MHz, 6.7 fF on Q; hold frequency at ss_100C_1v60).

| cell | area um2 | CLK->Q ps | setup ps | hold ps | recovery ps | removal ps | E/cycle 0% all fJ | E/cycle 50% all fJ | E/cycle 0% cell fJ | E/cycle 50% cell fJ | lowest hold frequency at ss MHz |
|---|---|---|---|---|---|---|---|---|---|---|---|
| hu_dfxtp_mstg_1 | 24.09 | 265 | 125 | 25 | - | - | 74.1 | 100.1 | 16.3 | 35.1 | <= 0.01 |
| sky130_fd_sc_hd__dfxtp_1 | 20.02 | 330 | 81 | 0 | - | - | 80.3 | 108.9 | 34.8 | 58.9 | <= 0.01 |
