# block: the OpenROAD proof (first cut)

Our own OpenROAD platform for the hulvet template, a small hand-instantiated block,
place and route, a merged GDS, and DRC/LVS of that GDS. Nothing from the kit's cells or
from `$FLOW_HOME/platforms` is used: the tech LEF is `make tech`'s `build/tech/hulvet.tlef`,
the cells are ours. Everything built goes to `build/block/` (git-ignored).

## Run (from the repo root)

    make -f block/Makefile all            # DESIGN=ccs8 (the default; make test runs it)

Steps (targets): `tech` (tech/views.tcl) -> `cells` (lib/hulvet/build_cell.tcl, every cell's
GDS) -> `lef` (block/lef_detail.tcl: Magic `lef write` WITHOUT `-hide`, then block/lef_cuts.py
adds each cell's mcon cuts as OBS) -> `merge` (block/merge.tcl: build/block/cells.lef,
hulvet_tt.lib, hulvet_ss.lib) -> `pnr` (openroad -exit block/flow.tcl, which sources
block/platform.tcl) -> `gds` (klayout -b -r block/gds.py) -> `drc` (Magic, full style),
`kdrc` (sky130A_mr.drc, feol/beol/offgrid) and `lvs` (block/lvs.tcl: Magic extraction,
netgen against the netlist expanded with cells/*/CELL.spice).

`tclsh block/merge.tcl committed` merges the committed cells/*/CELL.lef instead.

## Design

- `ccs8.v`: an 8-bit adder made of two hu_ccs4 slices' worth of our cells: the structure of
  cells/hu_ccs4/hu_ccs4.spice (hu_buf_2, 4 hu_and2_1, 4 hu_or2_1, 6 hu_mux2_tg_2, 4 hu_mux2_tg_1,
  4 hu_xor3_tg_1) written out flat twice (prefixes s0_, s1_; c[3], COUT of s0, is CIN of s1),
  plus glue with its own ports so every row cell is used: hu_tie_1 (LO into a hu_fa_tg_1 half
  adder of bit 0: ha_s, ha_c; HI into hu_nand2_1: cin_n), hu_nand2_1 / hu_nor2_1 of a[7], b[7]
  (g7_n, p7_n), cout through hu_inv_1, hu_inv_2, hu_inv_4 (cout_n). 54 instances, flat (one
  module, which block/lvs.tcl's netlist reader expects), no assigns, hand-instantiated.
  Checked exhaustively (all 2^17 inputs) in Icarus against a + b + cin before routing.
- The floorplan is sized from the netlist (flow.tcl: cell area / 0.45, near square, at least
  10 rows x 80 sites; HV_UTIL, HV_ROWS, HV_SITES override): ccs8 gets 16 rows x 80 sites.
- adder8.v / adder8_reach.v (the first cut: a hu_fa_tg_1 ripple adder) were dropped when ccs8
  replaced adder8 in make test; their figures below are history (git log -- block/adder8.v).

## Results (measured on this machine, this commit)

| | adder8 (every row cell) | adder8_reach |
|---|---|---|
| floorplan, tapcell (hu_tap_1, tap_pitch 14), pdngen (met1 rails followpins, met4 straps), global + detailed placement, fill (hu_fill_8/4/2/1) | ok | ok |
| global route | ok | ok |
| detailed route | **0 violations** (after the pin fixes of hu_or2_1 and hu_mux2_tg_2, c548a42 and 238515b) | **0 violations** |
| merged GDS (KLayout, our cells' GDS) | 26 cells, 0 errors | 25 cells, 0 errors |
| Magic DRC, drc(full), `drc listall why` boxes | **0** | **0** |
| kit KLayout deck sky130A_mr.drc (feol, beol, offgrid), `<item>` | **0** | **0** (236 rule categories ran) |
| LVS (Magic extract vs the design's .v + cells/*/CELL.spice, netgen) | **PASS** (22 instances) | **PASS** (23 instances, top and all 11 cell classes match uniquely, no property errors) |

adder8_reach, from OpenROAD: core 36.80 x 21.42 um = 788.26 um2 (9 rows x 80 sites);
cells without fill 351.43 um2, utilization 44.6 % (OpenROAD's `report_design_area` says
"788 um^2 100%" because it counts the fill cells); detailed-route wirelength 948.6 um
(met1 234.3, met2 614.1, met3 86.7, met4 13.6), 203 vias.

Wall times (adder8_reach): whole `make all` 54 s; detailed_route 29 s (the rest of
OpenROAD < 0.2 s); GDS merge 2 s; Magic DRC 1.3 s; Magic extraction 6.7 s; netgen 0.06 s;
KLayout deck 5 s.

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
- Timing: the tt/ss Liberty is merged and read, but no clock or STA yet; the spec's
  block is a registered adder of two CCS slices and TSPC registers (second release).
