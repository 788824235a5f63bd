# hulvet

Graded SKY130 layout labs on a dense 2.38 um standard-cell template, in Tcl over
Magic, netgen, ngspice, KLayout and Icarus. The user's request is `../shared/SPEC.md`.

## A fresh machine

    make setup && make ref LAB=inv && bin/hulvet check inv --file build/cells/hu_inv_1/hu_inv_1.mag   # the main job: the reference, graded
    make test                              # the full check; CI (.ci/run) runs exactly this

A student's round: `bin/hulvet start inv`, draw `work/inv/hu_inv_1.mag` in Magic, `bin/hulvet check inv`.

`make setup` downloads nothing: it checks that the tools and the kit are where the
machine keeps them (`PDK_ROOT` must point at the folder holding `sky130A`) and prints
their versions. Run here with Magic 8.3.629, netgen 1.5.321, ngspice 45, KLayout 0.30.8,
Icarus Verilog 13.0, Tcl 8.6, OpenROAD 26Q2, OpenSTA. `make test` runs its jobs in parallel,
one per core (`HULVET_JOBS` to change it), prints each job's and each phase's wall time, and ends
with `N passed, N failed`. Every ngspice run uses one thread (`set num_threads=1` in the
`.spiceinit` the benches write): ngspice otherwise starts two OpenMP threads that spin against
the other jobs, which made parallel characterization up to 17 times slower.
Measured on 2 cores (`taskset -c 0,1`, a clean clone, on a machine shared with other work): before
labs ccs4 and ccs_sweep joined, 29.3 minutes (phase 1 8.8 min, phase 2 20.5 min, 146 checks);
with them (at 926852e): 39.4 minutes, 154 passed, 0 failed (phase 1 7.1 min, phase 2 32.4 min);
on this 8-core machine about a quarter of that.

## The student's words

| command | what it does |
|---|---|
| `hulvet list` | every lab, one line each, with your last grade |
| `hulvet start inv` | copies into `work/inv/` a skeleton `.mag` (boundary, rails, wells, implants, pin labels on the pin plan, no devices), the pin plan `pins.txt` and the bench `bench.tcl`; refuses if `work/inv` exists, unless `--force` |
| `hulvet check inv` | grades `work/inv/hu_inv_1.mag` (or `--file X.mag`): pins on the li1 grid; Magic DRC (full) between taps and in a 3-row abutment array; the kit's KLayout deck on the same arrangements; extraction with R and C; netgen LVS against the hand-written schematic (sizes included); ngspice function at tt and ss against the Verilog model (run in Icarus); delay and energy against the reference's within the lab's budget. Prints PASS/FAIL per check, a grade out of 100, exits 0 only if all pass |
| `hulvet compare inv` | your cell, the reference and `sky130_fd_sc_hd__inv_1`, each extracted by the same Magic flow and run on the same bench: area, input cap, delay, energy, leakage |
| `hulvet start ccs4`, `hulvet check ccs4` | the block lab: the 4-bit CCS slice `hu_ccs4` arrives placed (23 cells and taps in four rows) with its pin ports; you wire it (met2 in rows, met3 between rows, met4 for long horizontals). Graded: pins on the plan, Magic DRC and the kit deck on the slice and on two slices stacked (8 bits, carry by abutment), LVS cell by cell with sizes, all 512 vectors at tt and every carry-ripple vector (both directions) at ss on the R+C extraction, and the worst case A=F B=1 CIN=0 within 10% of the reference's delay and energy |
| `make ref LAB=ccs_sweep` (`make sweep`) | the document's Table 2 after extraction: 12 CLA/CCS mux sizings, each a generated layout of the slice, DRC 0, LVS with sizes, worst case measured; writes `reports/ccs_sweep.md` and grades the lab's rules (`labs/ccs_sweep/`) |
| `make ref LAB=inv` | rebuilds the reference from source into `build/cells/`: `.mag`, GDS, LEF, extracted netlists (devices only, and with R and C), and `views/`: LEF, tt and ss Liberty, Verilog with generated specify |

## For the library's engineers

| command | what it does |
|---|---|
| `make views` (`-j`) | regenerates each cell's committed LEF, `CELL__tt_025C_1v80.lib`, `CELL__ss_100C_1v60.lib` (7 slews x 7 loads up to the lab's `top_load_pf`, chosen for the drive; `max_capacitance` measured: the load at which the slowest edge reaches 1.5 ns) and the specify block of `CELL.v` (delays: tt table at 0.053 ns input slew, interpolated at 5 fF) |
| `make check-views` | the committed views equal a fresh regeneration (Liberty numbers at 4 significant digits), and the first arc re-simulates within 10% of its table |
| `make sequentials` | regenerates `reports/sequentials.md`: every clocked cell (record `kind seq`) next to its kit twin on the same benches (area, CLK->Q, setup, hold, energy per cycle at 0% and 50%, lowest hold frequency at ss); `make report` runs it too |
| `make report` | regenerates `reports/template.md` (widest fingers and their drive), `reports/ccs4.md`, `reports/ccs_sweep.md` and `reports/cells.md` (every lab's reference next to its kit twin, extracted by the same flow, and each cell's characterization wall time), and the measured section of every `datasheet.md` |
| `make corners` (`-j`) | Liberty of every row cell at the extra corners of `tech/corners.tcl` (ff_n40C_1v95, ss_n40C_1v60, ff_100C_1v95) into `build/corners/`, one merged library per corner, each read by OpenSTA. A corner is one line there |
| `make pictures` | a PNG of every cell under `build/pictures/` (KLayout, the kit's layer colours) |
| `make tech` | `build/tech/hulvet.tlef` (the kit's tech LEF with our SITE and tracks) and `build/tech/tracks.tcl` (OpenROAD `make_tracks`) |

## The labs

| lab | cell | what it is |
|---|---|---|
| inv, inv2, inv4 | hu_inv_1/2/4 | inverters, one, two and four fingers |
| nand2, nor2 | hu_nand2_1, hu_nor2_1 | the document's NAND and NOR (doubled pull-up) |
| and2, or2 | hu_and2_1, hu_or2_1 | NAND/NOR plus output inverter, as the document builds AND and OR |
| tg_mux, tg_mux2 | hu_mux2_tg_1, hu_mux2_tg_2 | TG 2:1 muxes in the CCS_MUX and CLA_MUX roles, select inverter inside |
| xor3 | hu_xor3_tg_1 | the TG three-input XOR, minimum nfets |
| fa_tg | hu_fa_tg_1 | the 20-transistor TG full adder |
| tie | hu_tie_1 | HI and LO through a cross-held pair (its function check is its DC test) |
| ccs4 | hu_ccs4 | the 4-bit TG conditional carry-select slice (block lab: wire the placed cells); `reports/ccs4.md` sets it beside the same adder of kit cells and the document's figures |
| ccs_sweep | hu_ccs4 variants | the CLA_MUX / CCS_MUX sizing sweep (`make sweep`; `reports/ccs_sweep.md`) |
| tspc_dff | hu_dfxtp_tspc_1 | the TSPC rising-edge flip-flop (single-phase clock, 11 devices, 10 sites); graded on function at tt and ss against its Verilog model, energy per clock cycle at 0% and 50% data activity (every supply: CLK through hu_buf_2, D through hu_inv_1) and the value it holds for a 1 us clock period at ss 100C; `reports/sequentials.md` |

Cells with no lab: `hu_tap_1` (two-site well tap) and `hu_fill_1/2/4/8`; `make test` gives them a DC
test (no device, no current between the rails) and abuts them in flipped rows. Each lab's
`tests/cases/LAB/README.md` lists its broken answers and the checks each must fail.

## The block (OpenROAD)

`make -f block/Makefile all DESIGN=ccs8` places and routes an 8-bit adder of two CCS slices plus glue that uses every
row cell, on our own platform (our tech LEF, site and tracks from the template, our taps, fills and
power rails), merges the GDS and checks it: 0 routing violations, Magic DRC, the kit's KLayout deck
and netgen LVS. `make test` runs it. `block/README.md` has the details and what is still open.

## Where things are

- `tech/template.tcl`: the one file that fixes the template (row, site, rails, pin grid, device bands, wells, implants, tap spacing, devices, tracks). `tech/corners.tcl`: one line per corner.
- `lib/magic/draw.tcl`: the shapes every cell shares (rails, bands, boundary, device rows, contacts, pins), as procs.
- `cells/CELL/`: everything about one cell: `cell.tcl` (its facts, written once: function, sites, pin plan, top of the Liberty load index, kit twin; `hu::begin`, the lab, the skeleton, the student's `pins.txt` and the characterization read it), `layout.tcl` (hand-placed Magic Tcl), `CELL.spice` (hand-written schematic), `CELL.v` (Verilog with specify).
- `labs/LAB/`: `lab.tcl` (what the lab is: title, graded arc, neighbours; never a fact of the cell), `bench.tcl` (load, slew, budgets); a block lab also `pins.txt` (pin plan).
- Clocked cells: a record with `kind seq` and `clock CLK` (and `reset RESET_B` for a clear) is characterized by `lib/check/seqlib.tcl` (`ff` group, CLK->Q tables, setup/hold by bisection inside one ngspice session, min_pulse_width, CLK internal power) and benched by `lib/check/seqsim.tcl`; `lib/hulvet/views.tcl`, `hulvet check/compare/ref` dispatch on the kind (`lib/hulvet/grade_seq.tcl`).
- `lib/check/`: one check per file, each runnable alone with `tclsh lib/check/X.tcl ...`: `drc` (Magic), `kdrc` (kit KLayout deck), `ext` (extraction), `lvs` (netgen), `truth` (Verilog in Icarus), `sim` (function), `energy` (delay, energy, input cap), `pins` (pin grid), `tapdc` (DC test of cells without logic), `lib` (Liberty characterization), `views` (committed vs regenerated), `lefpins` (LEF against layout), `sta` (OpenSTA reads the Liberty).
- `tests/cases/LAB/`: broken answers and, in its README table, the checks each must fail; `tests/run.tcl` is `make test`, `tests/jobs.tcl` its jobs, `tests/damage.tcl` the scripted damage of copies (spacing cut, a contact removed, inputs swapped, an inner via cut, a LEF pin moved, a Liberty delay halved), each of which must be caught.
- Everything built goes to `build/` (git-ignored); student work to `work/`.

## The template (tech/template.tcl)

2.38 um rows (7 x 0.34), 0.46 um site `hu_site`, met1 rails 0.48 um centred on the row
edges with li1 under them and an mcon at every site centre, pins on li1 covering a point of
the cell-relative 0.34 um grid (x = 0.17 + 0.34 i; y = 0.51 ... 1.87). Widest single
fingers: nfet 0.52 um, pfet 0.785 um (poly.2 across a flipped row seam). Taps are separate
two-site cells (`hu_tap_1`) every 14 um (LU.2/LU.3 allow 15 um). Devices: nfet_01v8 and
pfet_01v8_hvt; pfet_01v8 is the speed option.

## Known tool facts we work around

- Magic 8.3.629 `property MASKHINTS_*` drops its value: `hu::finish` writes the implant
  and areaid.standardc hints into the saved `.mag`.
- Magic's `extresist` counts port nets' coupling capacitance twice (Magic issue #550):
  `lib/check/ext.tcl` keeps its R network and scales each net's substrate capacitance so the
  net's total equals a C-only extraction of the same layout.
