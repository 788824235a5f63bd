# Figures not yet met

One row per stated target that is not met today. `.ci/run` prints this file on every run; no
release is cut while it holds a row. A row leaves only when a run the repo can repeat meets it.

| figure | target | measured | where |
|---|---|---|---|
| make test, clean clone, 2 cores (`taskset -c 0,1`) | <= 60 min (issue 15: <= 30 min at the first release's content) | 64.7 min | issue 15, measured at f9ea7e4 |
| hulvet check fa_tg, 2 cores | < 60 s | 314 s | issue 15 |
| hulvet check ccs4, 2 cores | < 120 s | 327 s | issue 15 |
| characterization of a two-input gate, one corner, one core | < 20 s | 105 s (hu_nand2_1 tt, loaded) | reports/cells.md |
| hu_inv_2 area / sky130_fd_sc_hd__inv_2 | <= 0.875 | 1.17 (4 sites vs 3) | issue 14, reports/cells.md |
| hu_inv_4 area / inv_4 | <= 0.875 | 1.05 | issue 14 |
| hu_buf_2 area / buf_2 | <= 0.875 | 1.53 | issue 14 |
| hu_nand2_1 area / nand2_1 | <= 0.875 | 1.17 | issue 14 |
| hu_nor2_1 area / nor2_1 | <= 0.875 | 1.75 | issue 14 |
| hu_and2_1 area / and2_1 | <= 0.875 | 1.23 | issue 14 |
| hu_or2_1 area / or2_1 | <= 0.875 | 1.58 | issue 14 |
| hu_mux2_tg_2 area / mux2_1 | <= 0.875 | 0.97 | issue 14 |
| hu_xor3_tg_1 area / xor3_1 | <= 0.875 | 1.06 | issue 14 |
| hu_fa_tg_1 area / fa_1 | <= 0.875 | 1.37 | issue 14 |
| hu_tie_1 area / conb_1 | <= 0.875 | 1.17 | issue 14 |
| hu_inv_1 tpd / inv_1 (lab bench, 8 fF) | <= 1.0 | 1.24 (93.4 / 75.5 ps) | reports/cells.md |
| hu_inv_2 tpd / inv_2 | <= 1.0 | 1.23 (91.0 / 73.7 ps) | reports/cells.md |
| hu_inv_4 tpd / inv_4 | <= 1.0 | 1.21 (92.5 / 76.7 ps) | reports/cells.md |
| hu_nand2_1 tpd / nand2_1 | <= 1.0 | 1.24 (110.9 / 89.8 ps) | reports/cells.md |
| hu_buf_2 tpd / buf_2 | <= 1.0 | 1.01 (151.8 / 150.6 ps) | reports/cells.md |
| block ccs8 core area / the same adder on sky130hd | <= 0.875 | 1.98 (1313.8 / 664.4 um2) | reports/block.md |
| RTL on hulvet vs sky130hd: logic area, worst path at tt | area <= 0.875x, no slower | 8x8 multiplier 1.77x area, 6% slower; 32-bit ALU 1.19x, 32% slower | issue 14 (no flow in the repo yet: issue 12) |
| sequential cells (TSPC, pulsed latch, MS-TG) | TSPC flop <= 12 um2, energy <= 0.5x dfxtp_1 at 0% activity | not built | issue 11 |
| registered 8-bit adder block | routed, core ~2000 um2 or less, min period <= 2.5 ns | not built | issue 12 |
