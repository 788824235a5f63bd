# block: any RTL onto hulvet (OpenROAD)

Our own OpenROAD platform for the hulvet template and a flow that takes ordinary Verilog to a
routed, checked block of our cells: Yosys synthesis onto our Liberty, place and route, a
merged GDS, DRC/LVS of that GDS, OpenSTA at tt and ss, a formal equivalence check of the
routed netlist against the RTL, and the same RTL through OpenROAD-flow-scripts on
sky130_fd_sc_hd for comparison. Nothing from the kit's cells or from `$FLOW_HOME/platforms`
is used for our blocks: the tech LEF is `make tech`'s `build/tech/hulvet.tlef`, the cells are
ours. Everything built goes to `build/block/` (git-ignored); only reports/block.md is
committed output.

## Run (from the repo root)

    make -f block/Makefile all DESIGN=name RTL=path/to.v [CLOCK=clk] [PERIOD=ns]   # any RTL
    make -f block/Makefile all DESIGN=mult8       # block/designs/mult8.v (+ mult8.mk if any)
    make -f block/Makefile all DESIGN=ccs8        # hand netlist block/ccs8.v (make test)
    make -f block/Makefile all DESIGN=radd8       # the registered adder lab (make test)
    make -f block/Makefile hd DESIGN=name ...     # the same RTL through ORFS sky130hd + STA
    make -f block/Makefile report                 # every design, ours and hd, then reports/block.md
    make -f block/Makefile report-table           # reports/block.md from what build/block holds
    HV_THREADS=4 make -f block/Makefile ...       # routing threads, ours and ORFS (default 1)

`all` = synth (when there is RTL) -> pnr -> gds -> drc, kdrc, lvs -> sta -> equiv, plus sim
when block/DESIGN_tb.v exists and power when the design has a clock. Every make target is
phony and re-runs what it depends on: `make sta` routes again. Designs: RTL is `RTL=`, else
block/designs/DESIGN.v, else the hand netlist block/DESIGN.v; block/designs/DESIGN.mk or
block/DESIGN.mk may set CLOCK, PERIOD, and for a hand netlist HAND_EXTRA (netlists it
instantiates) and GOLD_RTL (the behaviour it is proven against).

### Steps

- `tools`, `tech`, `cells`, `lef`, `merge`: as before: the placeable cells are those with a
  committed LEF (so a cell that lands with LEF and Liberty is used with no edit here), their
  GDS, Magic `lef write` without `-hide` + mcon cuts as OBS (block/lef_detail.tcl,
  block/lef_cuts.py), merged into build/block/cells.lef, hulvet_tt.lib, hulvet_ss.lib
  (block/merge.tcl: Liberty headers must agree, comments aside; table templates are merged
  by name; `NOWIREEXTENSIONATPIN` is dropped from the LEF, OpenROAD's ODB-0220).
- `synth` (block/synth.tcl): Yosys `synth -flatten`, `extract_fa` + a generated techmap of
  `$fa` onto hu_fa_tg_1 (and of a constant-input `$fa` onto a hu_ha_* when the library has
  one; without it such a `$fa` goes back to generic logic), `dfflibmap` when the Liberty has
  flip-flops, `abc` on our Liberty with block/abc_speed.script (delay-oriented mapping,
  buffering and sizing, as ORFS maps sky130hd) and -D = the period, `hilomap` onto
  hu_tie_1, `insbuf` hu_buf_2. **dont_use** for ABC: hu_mux2_tg_*, hu_xor3_tg_* (their data
  inputs are transmission-gate terminals: the driver charges the cell's output load through
  the TG, while the Liberty, characterized with ideal ramps, states one gate-sized input
  capacitance, and their outputs are non-restoring: ABC would chain TG into TG, an RC ladder
  that neither ABC, the resizer nor STA sees); hu_fa_*, hu_ha_* (placed by the techmap only);
  hu_tie_* (hilomap only); hu_hs_* (the speed cells: up to 74x the leakage of their hvt twins
  at tt for 7-9% of delay, reports/speed.md; the resizer does not use them either); the
  nine cells of block/pin_access.tcl (a synthesized design using them does not route clean
  yet; neither does the resizer use them). The TG cells stay for hand netlists (ccs8) whose
  TG chains their labs simulate in SPICE.
- `pnr` (block/flow.tcl, block/platform.tcl): the **restoring rule** for synthesized
  netlists (block/restore.tcl: from the cells' own schematics, a pass input is an input pin on
  a transistor channel, a non-restoring output one that a chain of channels links to another
  signal pin; every net from a non-restoring output into pass inputs gets the narrowest
  hu_buf_* in front of them: without it a ripple carry of hu_fa_tg_1 is one RC ladder that
  STA times as ideal stages); floorplan (cell area / 0.45, margins on the site and row grids),
  pins, taps, PDN; one site of placement padding (pin access: our pins sit on the 0.34 grid,
  the site is 0.46); global placement; `repair_design`; clock tree (TritonCTS with the
  library's hu_clkbuf_* when it has them, else hu_buf_*); `repair_timing` setup, then hold
  (margin 0.05 ns); with the tt AND ss Liberty loaded, so repair and hold repair see both
  corners; set_dont_use for the resizer on the TG cells, adders and ties; fill; global and
  detailed routing on met1-met5 (li1 only for pin access; HV_ROUTE_LI1=1 routes on li1 too).
- `gds`, `drc`, `kdrc`, `lvs` (block/lvs.tcl: Magic extraction against the **routed** gate
  netlist build/block/DESIGN_routed.v, every buffer the flow added included, with
  cells/*/CELL.spice; a placed decap's two devices are compared like any cell's; a placed
  cell without a schematic fails in one line, `HV_LVS FAIL CELL (instance I) has no
  schematic`: tap and fill never reach the routed netlist, block/netlist.tcl).
- `sta` (block/sta.tcl) with block/constraints.tcl, the one constraint file (OpenROAD, OpenSTA
  and ORFS's SDC all source it): HV_CLOCK / HV_PERIOD; no clock = a virtual 10 ns one;
  inputs at 0 ns (combinational) or 20 % of the period (clocked: as from a register on the
  same clock tree) with 50 ps edges; outputs required at 0 ns with 5 fF. Reports per corner
  the critical path, in->out / in->reg / reg->reg / reg->out, the minimum period, the worst
  hold slack, and max-slew / max-cap violations; fails on an unconstrained endpoint, an
  unannotated net, negative setup slack at tt, negative hold slack at any corner, or any
  slew/cap violation. No design-specific names.
- `sta-corners` (after `all`): block/sta.tcl at all five corners of tech/corners.tcl, tt and
  ss from the committed Liberty, ff_n40C_1v95, ss_n40C_1v60 and ff_100C_1v95 from `make
  corners` (run first; cached when current). Each corner signs off what tech/corners.tcl's
  `sta_signoff` says (setup at tt; hold, max slew and max cap at every corner) and reports the
  rest; one `HV_STA_CORNER` line per corner. `corners-sta` runs it for ccs8 and radd8
  (CORNER_DESIGNS) and writes reports/corners.md; `corners-report` routes them first.
- `equiv` (block/equiv.tcl): Yosys, both sides flattened with the cells' own models
  (cells/*/CELL.v of every cell with a committed LEF; the decaps' are port-less and empty, as
  the kit's), `equiv_make` (ports and same-named registers), `equiv_simple -seq 5`,
  `equiv_induct -seq 5`, `equiv_status -assert`. Every run also checks a damaged copy of the
  routed netlist (a TG mux's A0/S swapped, or a two-input gate's A on its B net, or a full
  adder's SUM/COUT swapped, or in a design with none of these, inverters alone, the first
  cell's input A tied to 0), which must not prove.
- `sim` (block/sim.tcl + block/DESIGN_tb.v), `power` (block/power.tcl: OpenSTA report_power,
  every data input toggling with probability 0.5 per cycle; energy per cycle = power x period).

## The design: block/ccs8.v

An 8-bit adder made of two hu_ccs4 slices' worth of our cells: the structure of
cells/hu_ccs4/hu_ccs4.spice (hu_buf_2, 4 hu_and2_1, 4 hu_or2_1, 6 hu_mux2_tg_2, 4 hu_mux2_tg_1,
4 hu_xor3_tg_1 = 23 instances) written out flat twice, prefixes s0_ (bits 3..0) and s1_
(bits 7..4); c[3], COUT of s0, is CIN of s1. Glue with its own ports so that the first
release's other cells are instantiated and observable (not every row cell: see "Every row cell"
below): hu_tie_1 LO into the CIN of a hu_fa_tg_1 (a half adder of bit 0:
ha_s, ha_c), hu_tie_1 HI into a hu_nand2_1 with cin (cin_n), hu_nand2_1 / hu_nor2_1 of a[7],
b[7] (g7_n, p7_n), cout through hu_inv_1, hu_inv_2, hu_inv_4 (cout_n). 54 instances, one flat
module without assigns (block/lvs.tcl's netlist reader takes one module), hand-instantiated,
no synthesis. Checked exhaustively (all 2^17 inputs) against a + b + cin in Icarus before
routing. The first cut, adder8.v / adder8_reach.v (a hu_fa_tg_1 ripple), is gone since ccs8
replaced it in make test (see git history).

Floorplan (block/flow.tcl): sized from the netlist, core = cell area / 0.45, near square, at
least 10 rows x 80 sites (HV_UTIL, HV_ROWS, HV_SITES override): ccs8 gets 16 rows x 80 sites.

## The registered adder lab: block/radd8.v

ccs8 (above) between registers: 17 hu_dfxtp_tspc_1 on a, b, cin and 9 on sum, cout, one clock
`clk`; the glue outputs leave combinationally from the input registers. Hand netlist over
block/ccs8.v (block/radd8.mk: CLOCK clk, PERIOD 3.0, RESTORE all, GOLD_RTL
block/radd8_rtl.v). Written out instance by instance: OpenROAD's Verilog reader takes no
`generate`. Bit 7's operand registers drive a hu_buf_2 each (the glue's nand2/nor2 load
them besides the slice's and2, or2 and the xor3's pass input B; unbuffered, the xor3 of
sum[7] reached its register with a 1.51 ns edge at ss, limit 1.5). The flow adds the
restoring buffers (21: TG outputs into TG or register inputs), the clock tree and the hold
buffers (the TSPC flop's hold at ss with the clock-tree latency, against inputs at 20 % of
the period). Bench block/radd8_tb.v (Icarus, specify delays, 5 ns clock): A=0xFF B=0x01
CIN=0 after 0 and back, A=0xFF B=0 CIN=1, then 400 random vectors, every output checked two
edges (sum) or one edge (glue) after its operands; `+wrong` must FAIL and does.

## Results (measured on this machine; reports/block.md has every figure)

`make -f block/Makefile report` writes reports/block.md: every design (ccs8, adder16, mult8,
ctrl, counter, fsm, radd8) through our flow and through ORFS sky130hd, side by side: cells,
core area, logic area, wirelength, worst path at tt (and ss for ours), slew/cap violations
after repair, route violations, and for ours Magic DRC / KLayout deck / LVS / equivalence
(all 0 / 0 / PASS / PASS), then the registered adder's table and the rows for UNMET.md.
Every design of ours routes with 0 violations and 0 slew/cap violations at tt and ss.

Registered adder (radd8 vs the same registered adder through ORFS with dfxtp_1, both at a
3.0 ns clock): core 2414 um2 vs 1764 um2 (1.37x); min period tt 2.531 ns (395 MHz) vs
2.860 ns (350 MHz); ss 4.174 ns (240 MHz; no ss Liberty for hd); energy per addition at 50 %
input activity 3.29 pJ vs 2.71 pJ (OpenSTA report_power with each side's tt Liberty and
routed SPEF: not SPICE, and the Liberty undercounts what our TG cells draw through their
inputs). Gate-level simulation of our routed netlist: PASS 407 vectors.

These figures and reports/block.md were measured with a Liberty of one input state per arc
(before issue 21): a non-unate arc timed all four edge pairs with one state's tables, so a
falling carry through a TG mux's S took the other state's 65.8 ps (143 ps in the carrying
state A0=0, A1=1) and a rising one that state's 165 ps (106 ps). With one timing group per
input state (lib/check/lib.tcl), OpenSTA on the same routed netlists (block/sta.tcl with
HV_STA_CORNERS set to each library): ccs8 tt 1.684 -> 1.498 ns (the critical path moves from
b[0] -> cout_n to a[0] -> cout_n), ss 2.813 -> 2.552 ns; radd8 min period tt 2.404 -> 2.245 ns,
critical path at ss 4.161 -> 3.636 ns (clk -> sum_reg_5/D becomes clk -> cout_n); adder16
(a ripple of hu_fa_tg_1, whose A -> COUT fall with B=0, CIN=1 is 248 ps at 0.053 ns / 5 fF
against the 48.5 ps of the one state kept before) tt 4.250 -> 4.521 ns, ss 6.890 -> 7.518 ns;
counter min period tt 2.624 -> 2.760 ns, ss 4.127 -> 4.144 ns. Energy per cycle (block/power.tcl,
the same netlists): radd8 2.821 -> 2.797 pJ, counter 2.032 -> 2.059 pJ. Yosys and ABC map onto the new
Liberty (ABC takes the worst of an arc's groups) and both synthesized designs route, pass LVS,
STA and equivalence. The report is not regenerated here (`make -f block/Makefile report`).

Any RTL, as a new user would: /tmp/anyrtl/acc4.v (a 4-bit accumulator into 6 bits, not in
the repo), `make -f block/Makefile all DESIGN=acc4 RTL=/tmp/anyrtl/acc4.v CLOCK=clk PERIOD=4`:
23 cells from Yosys, 5 restoring buffers, 0 routing violations, Magic DRC 0, KLayout 0, LVS
PASS, STA OK (min period 1.728 ns at tt), equivalence PASS, 1.03 pJ per cycle; 52.5 s.

### Every row cell: allcells

ccs8 and radd8 place 18 of the 44 row cells. `make -f block/Makefile all DESIGN=allcells`
(block/allcells.mk) routes a netlist block/allcells.tcl writes at run time from cells/: one
instance of every cell with a committed LEF and a Verilog model (the 42 with a Liberty and
the decaps hu_decap_4, hu_decap_8, which have none: OpenSTA takes them for black boxes; tap
and fill have no model, the flow places them itself and leaves them out of the routed
netlist), each input from its own port, each output to its own port, every clock pin (the
Liberty's `clock : true`) from `clk`, a latch's from the pulse generator's output
(hu_pgen_1's P has a 6 fF limit: an output port's 5 fF plus wire broke it). `tclsh block/allcells.tcl --check ROUTED.v` names any row cell a routed
netlist lacks (exit 1). Before issue 19's redraw the same flow stopped on DRT-0073 (no access
point) at nine cells; now all 42 route: 0 violations, Magic DRC 0, the kit deck 0, LVS PASS
(and against the merged CDL), STA OK at tt and ss, equivalence PASS, 13 rows x 80 sites. With
the decaps (issue 26: before, allcells took only cells with a Liberty, and block/lvs.tcl
stopped with a Tcl error on a placed decap), all 44: the same verdicts, 13 rows x 80 sites,
51 instances in the LVS schematic.

### make test

`tclsh tests/run.tcl --job block:ccs8+radd8+allcells` (one job: the designs share
build/block's merged views): it fails if a row cell is missing from allcells' routed netlist
(and must name hu_nand3_1 in a copy with its instance removed), and each decap's nfet L
1.5% longer in the block's CDL must fail the block's LVS (its devices are compared; 0.4 s a
netgen run). Measured with the decaps (issue 26, load 10-11 on 8 cores): ccs8 87 s, radd8
126 s, allcells 68 s; 282 CPU s, 284 s wall in all; allcells alone (`--job
block_one:allcells`) 70 CPU s, 75 s wall. Measured 2026-12-17 (the
machine shared, another job beside it): ccs8 85 s, radd8 116 s, allcells 65 s; 259 CPU s,
266 s wall in all. allcells alone (`--job block:allcells`): 77 CPU s, 80 s wall. Earlier,
block:ccs8+radd8: ccs8 114 s, radd8 211 s, 325 s in all.

### Wall time per design (`make all`, this machine, shared)

| design | wall | of which detailed route |
|---|---|---|
| ccs8 | 114-201 s | 70-96 s |
| radd8 | 180-240 s | about 115 s |
| adder16 | 109 s | 52 s |
| ctrl | 77-92 s | 33 s |
| counter | 96 s | |
| fsm | 82 s | |
| mult8 | 551 s | 465 s |
| hd (ORFS, one thread) | 100-480 s per design | |

## What we found (for the library's owners; nothing here is waived)

1. **Committed LEFs block pin access.** cells/*/CELL.lef come from `lef write -hide`
   (lib/magic/views.tcl): one met1 OBS rectangle covers each cell's li1 pins, and
   `-hide` also clips pin shapes (hu_mux2_tg_1 S: li1 y 1.015-1.665 instead of 0.715-1.665,
   and its met1 part is lost). With them, DRT-0073 for fa_tg_1/B (all 8), or2_1/A,
   mux2_tg_1/S, mux2_tg_2/S, xor3_tg_1/A. Hence block/lef_detail.tcl (no `-hide`).
2. **Magic's LEF has no cut layers.** The router put its mcons beside (mcon.2) or half on
   (partial overlap between subcells, mcon.1) a cell's own mcons. block/lef_cuts.py adds
   the cells' mcon cuts (GDS 67/44) as OBS; with them Magic DRC is 0.
3. **Unreachable pins (fixed in c548a42, 238515b).** hu_or2_1 B (li1 1.25-1.60 x 0.87-1.20) lies
   under the cell's met1 at y 0.92-1.15; hu_mux2_tg_2 A0 (x 2.075-2.245) and A1
   (x 2.885-3.105) are crossed by internal met1 so that no mcon + met1 pad fits met1
   spacing anywhere on the pin. li1 as a routing layer (set_routing_layers li1-met5)
   does not help: the router only accesses a pin on its own shape. Fix in the cells:
   give such pins a met1 landing (as mux S has), or move the internal met1.
4. **Pin x grid vs site.** Pins sit on x = 0.17 + 0.34 i in the cell, sites are 0.46, so a
   cell is on the 0.34 track grid only every 17 sites (7.82 um); pin access then uses
   off-track points. Routed clean here, but it is why access varies with placement.
5. **LVS pass criterion.** With netgen 1.5.321, a wrong W inside a cell of a hierarchical
   compare gives "Netlists match uniquely with property errors" and still "Final result:
   Circuits match uniquely", never "Property errors were found" (tested by changing one
   w in a copy of the schematic). block/lvs.tcl fails on any "property errors";
   lib/check/lvs.tcl now fails on any "property errors" too.

6. **DRT-0349.** The router warns `LEF58_ENCLOSURE with no CUTCLASS is not supported` for
   mcon and via..via4: it reads the plain `ENCLOSURE` lines of the tech LEF's cut layers
   (tech/views.tcl, not this folder) and skips them. ORFS's own sky130hd run prints the same
   ten lines. Reading our cell LEF and Liberty warns of nothing (ODB-0220 gone with
   NOWIREEXTENSIONATPIN; ORD-2056 avoided by netlist.tcl reading no Liberty).

## Left to do

- The committed LEF views: write without `-hide` (or with a proper hide distance) and
  with cut layers, so that block/lef_detail.tcl and lef_cuts.py become unnecessary.
- Pin access is most of the routing time (off-track pins, finding 4).
- Targets against sky130hd not met (reports/block.md's last table): core area on every
  design but adder16 (our TG cells carry no drive variants, the restoring buffers cost
  area, and ccs8/radd8's glue and registers are counted in full), worst path on adder16 and
  ctrl (a library of nand2/nor2/inv/and2/or2 with single drives against hd's complex gates).
  The cells landing on combA/B/C (nand3, nor3, a21oi, o21ai, xor2, ha_1, buffers, clkbuf_4)
  are picked up with no edit here (tried: Yosys maps mult8 onto ha_1, xor2, a21oi ...).
- Energy by SPICE on the routed block (the Liberty figure undercounts TG input charge).
- Real extraction for our STA: our SPEF is `estimate_parasitics -global_routing` over the
  routed nets with the tech LEF's plate + fringe RC per layer (block/platform.tcl hv_set_rc;
  OpenRCX wants a model file we do not have for our stack), with no coupling between
  neighbours, so our delays are the optimistic side; hd's is ORFS's OpenRCX SPEF.
