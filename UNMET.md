# Figures not yet met

One row per stated target that is not met today. `.ci/run` prints this file on every run; no
release is cut while it holds a row. A row leaves only when a run the repo can repeat meets it.
Cell figures: reports/cells.md (`make report`: tt, every input driven by hu_inv_1, every supply
counted, each cell and its kit twin extracted by the same flow, at the lab's load). Area is
compared in sites: the same number of 0.46 um sites as the kit twin is 0.875x its area.

| figure | target | measured | where |
|---|---|---|---|
| make test, clean clone, 2 cores (`CI=true taskset -c 0,1 bash .ci/run`) | the request: <= 60 min, with room for the spread between machines of the kind (issue 27) | 87.5 min at 89c59fa (5251 s, 630 checks, 10340 CPU s); 52.1 min at efd2fd2 (6201 CPU s) on a quicker hour; the same checks need 6200 to 13100 CPU s of this machine as its speed moves (13124 at 8e405de on 8 cores, 32.8 min); issue 27's machine, about twice the CPU of this one: phase 1 alone 40.2 min. Same tree on 6 cores: 25.2 min | README (A fresh machine), issue 27 |
| make test at the first release's content, 2 cores | issue 15: <= 30 min | not measured since 6a58571 (51.0 min with 468 checks); the whole tree is over the request's 60 min (row above) | README, issue 15 |
| hulvet check ccs4, 2 cores | < 120 s | about 130 s at best: 260-320 CPU s (function tt, ss and the worst case side by side, each one ngspice session of 512 / 356 steps on the R+C slice) | issue 15, labs/ccs4 |
| characterization session against one ngspice process per point, the same trimmed models | >= 10x less CPU | 2.7x (216x against processes that load the kit's whole sky130.lib.spice, as lctime and CharLib do) | issue 15, reports/cells.md |
| radd8 max slew at ss_n40C_1v60 (a corner it signs off) | 0 violations | 4 restoring-buffer inputs at 1.64-1.70 ns (limit 1.5): the flow repairs slew with the tt and ss_100C libraries only | issue 16, reports/corners.md |
| hu_pgen_1 clock max_transition at the three extra corners | 0.6507 ns (as at tt and ss) | 0.3245 ns: a 0.65 ns CLK edge into 6 fF gives a runt pulse | issue 16, make corners |
| cells a synthesized block can use | every row cell | 9 cells dont_use in the RTL flow (block/pin_access.tcl): redrawn for pin access, they route in make test's allcells block, but block/designs/counter.v synthesized with them kept 27 violations after 64 routing passes (most over nor3, o21ai, nand3, whose contact row is now crossed on met2) | issue 14, 19, block/pin_access.tcl |
| hu_and2_1 area / and2_1 | <= 0.875 (5 sites) | 1.22 (7 sites: the document's NAND2 + 2-finger inverter, lab and2, slice ccs4) | issue 14, reports/cells.md |
| hu_or2_1 area / or2_1 | <= 0.875 (5 sites) | 1.57 (9 sites: the document's NOR2 + inverter) | issue 14 |
| hu_buf_2 area / buf_2 | <= 0.875 (4 sites) | 1.53 (7 sites: the document's square-root fan-out sizing) | issue 14 |
| hu_buf_1 area / buf_1 | <= 0.875 (3 sites) | 1.17 (4 sites) | issue 14 |
| hu_nor2_1 area / nor2_1 | <= 0.875 (3 sites) | 1.75 (6 sites: the document's doubled pull-up) | issue 14 |
| hu_o22ai_1 area / o22ai_1 | <= 0.875 (5 sites) | 1.05 (6 sites) | issue 14 |
| hu_ha_1 area / ha_1 | <= 0.875 (10 sites) | 0.96 (11 sites) | issue 14 |
| hu_mux2_tg_2 area / mux2_1 | <= 0.875 (9 sites) | 0.97 (10 sites) | issue 14 |
| hu_xor3_tg_1 area / xor3_1 | <= 0.875 (19 sites) | 1.06 (23 sites) | issue 14 |
| hu_fa_tg_1 area / fa_1 | <= 0.875 (16 sites) | 1.37 (25 sites: the document's 20T TG adder) | issue 14 |
| hu_dfxtp_mstg_1 area / dfxtp_1 | <= 0.875 | 1.20 (22 sites, 24.08 um2) | issue 11 |
| tpd / kit twin, tt, at the lab's load | <= 1.0 | xor2_1 1.18, inv_1 1.11, nand2_1 1.09, nand3_1 1.09, xor3_tg_1 1.08, a21oi_1 1.08, buf_4 1.07, o21ai_1 1.07, inv_2 1.06, o22ai_1 1.05, nand2_2 1.05, buf_8 1.03, clkbuf_4 1.03, buf_2 1.02, buf_1 1.01, xnor2_1 1.001 | issue 14, reports/cells.md |
| hu_dfxtp_tspc_1 energy per cycle at 0% activity, every supply / dfxtp_1 | <= 0.5 | 0.71 (57.1 / 80.3 fJ; the cell's own supply alone 0.18) | issue 11, reports/sequentials.md |
| hu_dfrtp_tspc_1 energy per cycle at 0% activity, every supply / dfrtp_1 | <= 0.5 | 0.72 (58.8 / 81.5 fJ; the cell's own supply alone 0.25) | issue 11, reports/sequentials.md |
| block core area / the same RTL on sky130hd | <= 0.875 | ccs8 2.11, mult8 1.37, ctrl 1.31, radd8 1.28, counter 1.03, fsm 1.01 (adder16 0.82 met) | issue 12/14, reports/block.md |
| block worst path at tt / sky130hd | <= 1.0 | ctrl 1.56, adder16 1.44 (its 15 restoring buffers are now the narrowest, hu_buf_1), counter 1.05 (before issue 21 timed every input state of an arc: 1.50, 1.35, 1.004) | issue 12/14, reports/block.md |
| registered 8-bit adder (radd8) core area | about 2000 um2 (the kit's) | 2255 um2 (1.28x hd's 1764) | issue 12, reports/block.md |
