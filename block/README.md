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
  hu_tie_* (hilomap only). The TG cells stay for hand netlists (ccs8) whose TG chains their
  labs simulate in SPICE.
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
  cells/*/CELL.spice).
- `sta` (block/sta.tcl) with block/constraints.tcl, the one constraint file (OpenROAD, OpenSTA
  and ORFS's SDC all source it): HV_CLOCK / HV_PERIOD; no clock = a virtual 10 ns one;
  inputs at 0 ns (combinational) or 20 % of the period (clocked: as from a register on the
  same clock tree) with 50 ps edges; outputs required at 0 ns with 5 fF. Reports per corner
  the critical path, in->out / in->reg / reg->reg / reg->out, the minimum period, the worst
  hold slack, and max-slew / max-cap violations; fails on an unconstrained endpoint, an
  unannotated net, negative setup slack at tt, negative hold slack at any corner, or any
  slew/cap violation. No design-specific names.
- `equiv` (block/equiv.tcl): Yosys, both sides flattened with the cells' own models
  (cells/*/CELL.v), `equiv_make` (ports and same-named registers), `equiv_simple -seq 5`,
  `equiv_induct -seq 5`, `equiv_status -assert`. Every run also checks a damaged copy of the
  routed netlist (a TG mux's A0/S swapped, or a two-input gate's A on its B net, or a full
  adder's SUM/COUT swapped), which must not prove.
- `sim` (block/sim.tcl + block/DESIGN_tb.v), `power` (block/power.tcl: OpenSTA report_power,
  every data input toggling with probability 0.5 per cycle; energy per cycle = power x period).

## The design: block/ccs8.v

An 8-bit adder made of two hu_ccs4 slices' worth of our cells: the structure of
cells/hu_ccs4/hu_ccs4.spice (hu_buf_2, 4 hu_and2_1, 4 hu_or2_1, 6 hu_mux2_tg_2, 4 hu_mux2_tg_1,
4 hu_xor3_tg_1 = 23 instances) written out flat twice, prefixes s0_ (bits 3..0) and s1_
(bits 7..4); c[3], COUT of s0, is CIN of s1. Glue with its own ports so that every row cell is
instantiated and observable: hu_tie_1 LO into the CIN of a hu_fa_tg_1 (a half adder of bit 0:
ha_s, ha_c), hu_tie_1 HI into a hu_nand2_1 with cin (cin_n), hu_nand2_1 / hu_nor2_1 of a[7],
b[7] (g7_n, p7_n), cout through hu_inv_1, hu_inv_2, hu_inv_4 (cout_n). 54 instances, one flat
module without assigns (block/lvs.tcl's netlist reader takes one module), hand-instantiated,
no synthesis. Checked exhaustively (all 2^17 inputs) against a + b + cin in Icarus before
routing. The first cut, adder8.v / adder8_reach.v (a hu_fa_tg_1 ripple), is gone since ccs8
replaced it in make test (see git history).

Floorplan (block/flow.tcl): sized from the netlist, core = cell area / 0.45, near square, at
least 10 rows x 80 sites (HV_UTIL, HV_ROWS, HV_SITES override): ccs8 gets 16 rows x 80 sites.

## Results (measured on this machine)

| | ccs8 |
|---|---|
| floorplan, tapcell (hu_tap_1), pdngen (met1 rails, met4 straps), placement, fill | ok: 16 x 80 sites, 17 taps, 136 fills |
| detailed route | **0 violations**; 1612 um (li1 20, met1 377, met2 671, met3 542), 408 vias |
| core / cells without fill / utilization | 1313.76 um2 (36.80 x 35.70) / 656.88 um2 / 50.0 % |
| merged GDS (KLayout, our cells' GDS) | 28 cells, 0 errors |
| Magic DRC, drc(full), `drc listall why` boxes | **0** |
| kit KLayout deck sky130A_mr.drc (feol, beol, offgrid), `<item>` | **0** |
| LVS (Magic extract vs ccs8.v + cells/*/CELL.spice, netgen) | **PASS** (54 instances, no property errors) |
| OpenSTA tt (25 C 1.8 V), critical path | **1.627 ns** a[0] -> cout_n (through the glue inverters); adder outputs **1.604 ns** a[0] -> sum[7] |
| OpenSTA ss (100 C 1.6 V), critical path | **2.709 ns** a[0] -> cout_n; adder outputs **2.642 ns** a[0] -> sum[7] |
| Icarus, routed netlist + cells' models | **PASS** 410 vectors; the +wrong self-test FAILs as it must |

### STA (block/sta.tcl, `make -f block/Makefile sta`)

OpenSTA (`sta`) reads build/block/hulvet_tt.lib and hulvet_ss.lib as two corners, the netlist
OpenROAD wrote after routing and the routed parasitics, and reports the worst path per corner
(HV_STA lines; full `report_checks` in build/block/ccs8.sta.log). Constraints, stated: one
virtual clock vclk of 10 ns, every input arrives at 0 ns with a 50 ps transition, every output
is required at 0 ns and drives 5 fF (the specify-block load). It fails if `check_setup
-unconstrained_endpoints` finds anything (shown by dropping the output delays of 7 outputs:
FAIL listing them) or if `report_parasitic_annotation` finds an unannotated or partially
annotated driver (shown by deleting s0_cinb's D_NET from a copy of the SPEF: FAIL naming
s0_buf/X). A driver whose net reaches no load pin and no port has no wire to annotate; it
is named, not counted (none in ccs8; six open ha_1 SUM outputs in ORFS's hd netlist).

Parasitics: OpenRCX (`extract_parasitics`) wants an extraction model file even with
`-lef_rc`, and the only ones here belong to $FLOW_HOME's platforms. So flow.tcl runs
`estimate_parasitics -global_routing` after detailed routing with the RC of our tech LEF per
layer (platform.tcl `hv_set_rc`: r = RPERSQ / min width, c = CPERSQDIST x width +
2 x EDGECAPACITANCE, via RESISTANCE) and writes build/block/ccs8.spef (73 nets). It has no
coupling capacitance between neighbours: the delays are on the optimistic side. The routed
netlist for STA and simulation (block/netlist.tcl) drops tap, fill and the supply ports
pdngen adds (inout VPWR/VGND, which OpenSTA lists as unconstrained endpoints); it is
rewritten from the routed DEF in a fresh OpenROAD, because deleting the ports in the routing
session does not reach write_verilog.

### Gate-level simulation (block/sim.tcl, block/ccs8_tb.v, `make -f block/Makefile sim`)

Icarus (`iverilog -gspecify`) on build/block/ccs8_routed.v with cells/*/CELL.v (their specify
delays from the tt Liberty). Vectors: A=0xFF B=0x01 CIN=0 and back to 0, A=0x0F B=0x01 and
back, A=0xFF B=0x00 CIN 0/1, then 400 random vectors from seed 20261216; each is held 10 ns and
every output (sum, cout and the six glue outputs) is compared by the bench with its own
expectation. Result: `HV_SIM PASS 410 vectors`, longest settling 0.948 ns (specify delays at
5 fF, no slews: shorter than STA's 1.6 ns). Every run also runs the bench with `+wrong` (the
expected sum of A=0xFF B=0x01 plus one), which must FAIL; it does:

    HV_SIM mismatch a=ff b=01 cin=0: cout,sum=100 want 101; ...
    HV_SIM FAIL 1 mismatches in 410 vectors

### sky130hd comparison (block/hd/, reports/block.md)

`make -f block/Makefile hd` runs ORFS's own flow Makefile (`make -C $FLOW_HOME
DESIGN_CONFIG=block/hd/config.mk WORK_HOME=build/block/hd`): nothing of ORFS is copied and
nothing is written into $FLOW_HOME. block/hd/adder8_hd.v is `assign {cout, sum} = a + b +
cin`, synthesized by ORFS's Yosys; block/hd/constraint.sdc states the same constraints as
block/sta.tcl; CORE_UTILIZATION 45 (ours aims at 0.45), DONT_BUFFER_PORTS 1 (ours has no port
buffers; with them ORFS added 26 buffers, 260 um2). The platform's pdn.tcl wants a core wider
than 28.8 um for its met4 straps (PDN-0185 at this size), so block/hd/pdn.tcl, written here,
gives hd the same grid as ours (met1 rails, met4 1.6 um every 14.72 um). Then block/sta.tcl
runs on ORFS's 6_final.v and 6_final.spef (OpenRCX with the platform's rules) at tt.

| | ours (ccs8) | hd (adder8_hd) |
|---|---|---|
| core area | 1313.76 um2 | 664.39 um2 |
| utilization (logic + tap, no fill) | 50.0 % | 52.9 % |
| detailed-route wirelength | 1612 um | 416 um |
| critical path tt | 1.604 ns adder outputs (1.627 ns with the glue) | 2.378 ns |
| logic cells | 54 (adder 46, 558.4 um2; glue 8) | 39 (345.3 um2) |

reports/block.md has the full table (cell mix, taps, fills, checks). Like for like: our adder
is 1.6x the area of hd's synthesized ripple and 1.5x faster on its critical path (with
optimistic parasitics on our side: see STA).

### Wall time per stage (this machine, cores 2-7, build/block removed first, build/cells cached)

| stage | wall |
|---|---|
| tools + tech | 0.2 s |
| cells (GDS of the 18 placeable cells, cached in build/cells) | 0.1 s |
| lef (Magic lef write x 18 + mcon cuts) | 9.3 s |
| merge | < 0.1 s |
| pnr (OpenROAD flow.tcl) | 58.1 s: detailed_route 57.7 s, of which pin access 34 s; everything else 0.2 s. With HV_THREADS=4: 29.8 s, the same routing (1612 um, 0 violations) |
| gds (KLayout merge) | 2.4 s |
| drc (Magic full) | 2.1 s |
| kdrc (kit KLayout deck) | 5.3 s |
| lvs (Magic extraction 16.8 s, netgen 0.08 s) | 16.9 s |
| sta (OpenSTA, two corners) | 0.1 s |
| sim (Icarus, compile + two runs) | 0.1 s |
| hd (ORFS, whole flow, + STA) | 110.7 s: yosys 1.6, floorplan 3.4, global place 37.0, detail place 0.9, resize 1.0, cts 4.8, global route 17.3, detailed route 16.8, fill/merge/report 6.5 s |
| report | 0.4 s |
| **total** (`make report` equivalent) | **205.7 s**; `make all` (what make test runs) about 95 s |

On a clean clone (`git clone`, then `make -f block/Makefile report`, cores 2-7): 3 min 28 s in
all; `cells` builds the 18 placeable cells from source in about 16 s, the rest as above; the
reports/block.md it writes is byte-identical to the committed one.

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

## Left to do

- The committed LEF views: write without `-hide` (or with a proper hide distance) and
  with cut layers, so that block/lef_detail.tcl and lef_cuts.py become unnecessary.
- Real extraction for STA: an OpenRCX model file for our stack (or Magic's extraction of
  the routed GDS into SPEF) in place of the LEF-RC estimate, which has no coupling.
- Pin access is most of the routing time (off-track pins, finding 4).
- The spec's block is a registered adder of two CCS slices and TSPC registers (second
  release); ccs8 is combinational, timed against a virtual clock.
