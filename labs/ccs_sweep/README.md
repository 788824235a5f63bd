# Lab ccs_sweep: CLA_MUX vs CCS_MUX sizing, after extraction

The document (ccs_tg_adder_4bit, section 3.3.2, Table 2) sized the two muxes of its carry chain by trial on
0.18 um schematics: all muxes equal and minimum, all equal and larger, or the first (CLA_MUX) larger than the
second (CCS_MUX); it chose 920/420 CLA with 420/220 CCS for the shortest delay at slightly higher power. This
lab redoes that table on SKY130 layout: each sizing is drawn, checked (DRC, LVS with sizes) and extracted with R
and C, and the 4-bit slice runs the document's worst case (A=F B=1 CIN=0 and back). The result
(reports/ccs_sweep.md) decides the sizing of the reference cells hu_mux2_tg_2 (CLA) and hu_mux2_tg_1 (CCS).

## What the student changes

The sizing, nothing else:

- `variants.tcl`: the list of sizings, `name {CLA CCS}`, each mux `{NF WP}` = NF fingers per transmission gate,
  every finger a 0.42 um nfet_01v8 and a WP um pfet_01v8_hvt (0.42 to 0.575). `lib` = the library slice itself.
- New sizes come from the mux frame `cells/hu_mux2_tg_2/layout.tcl`, which takes `HU_MUX_NAME`, `HU_MUX_NF`,
  `HU_MUX_WN`, `HU_MUX_WP` from the environment (defaults: hu_mux2_tg_2 itself). The slice
  `cells/hu_ccs4/layout.tcl` takes `HU_SLICE_NAME`, `HU_SLICE_CLA`, `HU_SLICE_CLA_NF`, `HU_SLICE_CCS`,
  `HU_SLICE_CCS_NF` and places and wires whatever widths the muxes have (columns from their FIXED_BBOX, pin
  points from the frame). Variants are generated into `build/sweep/<name>/` as cells `hu_mux2_tg_f<NF>[p<WP>]`
  and `hu_ccs4_<name>`; they are never library cells and nothing generated is committed.
- `lab_sweep.tcl`: the student's pick (`choice`).

Limits of the frame, found by Magic DRC: the TG nfet stays 0.42 (0.48 breaks licon.14 and poly.4 at the select
contact beside the inverter), so n width grows by fingers; the pfet reaches 0.575 (the select arm's poly.4).
hu_mux2_tg_1's own frame (gate pads in the TG columns) holds both devices at 0.42, so all sized variants use the
hu_mux2_tg_2 frame, NF = 1 included.

## What is graded (`tclsh labs/ccs_sweep/sweep.tcl --grade`, after a sweep)

- every sizing: Magic DRC (full) 0 on the slice and on each mux (between taps and abutted); netgen LVS of the
  extracted slice against cells/hu_ccs4/hu_ccs4.spice with the muxes bound to schematics of that sizing
  (hu_mux2_tg_2.spice with m = NF and the pfet W), so a wrong W or finger count fails; the worst case settles;
- at least 5 clean sizings, including all-equal-minimum and at least one with the CLA larger than the CCS;
- the chosen sizing within 2% of the shortest slice tp of the table.

## Commands

    tclsh labs/ccs_sweep/sweep.tcl            # every sizing, one process each (lib/hulvet/pool.tcl), writes reports/ccs_sweep.md
    tclsh labs/ccs_sweep/sweep.tcl --only e1  # one sizing
    tclsh labs/ccs_sweep/sweep.tcl --report   # the report again from build/sweep/results.tcl
    tclsh labs/ccs_sweep/sweep.tcl --grade

The worst-case measurement is lib/check/slice.tcl's `slice_worst` (lab ccs4's bench, labs/ccs4/bench.tcl: load,
slew, period T), so this table and lab ccs4's report use the same definitions (document eq. 26-29). Run time:
about 2.5 minutes for 12 sizings on 8 cores (ngspice 6-15 s per sizing alone, longer when eight run at once).

Not yet wired (for the integrator): `make sweep` / `make ref LAB=ccs_sweep` and `make report` should call
`tclsh labs/ccs_sweep/sweep.tcl`; `lab_sweep.tcl` becomes `lab.tcl` once ::hv::ref, make test and
lib/hulvet/report.tcl handle a lab of `kind sweep`.
