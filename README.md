# hulvet

Graded SKY130 layout labs on a dense 2.38 um standard-cell template, in Tcl over
Magic, netgen, ngspice, KLayout and Icarus. The user's request is `../shared/SPEC.md`.

## A fresh machine

    make setup && make ref LAB=inv && bin/hulvet check inv --file build/cells/hu_inv_1/hu_inv_1.mag   # the main job: the reference, graded
    make test                              # the full check; CI (.ci/run) runs exactly this

A student's round: `bin/hulvet start inv` (prints the pin plan and the devices LVS expects), `bin/hulvet magic inv` (opens `work/inv/hu_inv_1.mag` in Magic with the kit's technology; `--print` prints the command), draw, `bin/hulvet check inv`. `bin/hulvet help` lists the commands; hulvet may be put on PATH as a symlink.

`make setup` downloads nothing: it checks that the tools (Magic, netgen, ngspice, KLayout, Icarus
iverilog and vvp, Tcl, OpenROAD, OpenSTA `sta`, Yosys) and the kit are where the machine keeps them
(`PDK_ROOT` must point at the folder holding `sky130A`) and prints each one's version. Run here with Magic 8.3.629, netgen 1.5.321, ngspice 45, KLayout 0.30.8,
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
| `hulvet start inv` | copies into `work/inv/` a skeleton `.mag` (boundary, rails, wells, implants, pin labels on the pin plan, no devices), the pin plan `pins.txt` and the bench `bench.tcl`, and prints the pin plan and the schematic's devices (type, W, L, nets); refuses if `work/inv` exists, unless `--force`, which keeps the old work as `work/inv.YYYYMMDD-HHMMSS`; a start that fails leaves nothing behind |
| `hulvet magic inv` | opens `work/inv/hu_inv_1.mag` in Magic with the kit's magicrc (`--print`: only prints the command) |
| `hulvet check inv` | grades `work/inv/hu_inv_1.mag` (or `--file X.mag`, which records nothing in `work/`): extraction with R and C; pins on the plan's own points; the outline (a whole number of sites, the plan's width, one row high; LEF SIZE and SITE likewise); Magic DRC (full) between taps and in a 3-row abutment array; the kit's KLayout deck on the same arrangements; netgen LVS against the hand-written schematic (sizes included); ngspice function at tt and ss against the Verilog model (run in Icarus); delay and energy against the reference's within the lab's budget. A progress line before each step, then PASS/FAIL with its points and time; a grade out of 100; exits 0 only if all pass (see Grading) |
| `hulvet compare inv` | your cell, the reference and `sky130_fd_sc_hd__inv_1`, each extracted by the same Magic flow and run on the same bench: area, input cap, delay, energy, leakage |
| `hulvet start ccs4`, `hulvet check ccs4` | the block lab: the 4-bit CCS slice `hu_ccs4` arrives placed (23 cells and taps in four rows) with its pin ports; you wire it (met2 in rows, met3 between rows, met4 for long horizontals). Graded: pins on the plan, Magic DRC and the kit deck on the slice and on two slices stacked (8 bits, carry by abutment), LVS cell by cell with sizes, all 512 vectors at tt and every carry-ripple vector (both directions) at ss on the R+C extraction, and the worst case A=F B=1 CIN=0 within 10% of the reference's delay and energy |
| `make ref LAB=ccs_sweep` (`make sweep`) | the document's Table 2 after extraction: 12 CLA/CCS mux sizings, each a generated layout of the slice, DRC 0, LVS with sizes, worst case measured; writes `reports/ccs_sweep.md` and grades the lab's rules (`labs/ccs_sweep/`) |
| `make ref LAB=inv` | rebuilds the reference from source into `build/cells/`: `.mag`, GDS, LEF, extracted netlists (devices only, and with R and C), and `views/`: LEF, tt and ss Liberty, Verilog with generated specify |

## Grading

Points per check (`lib/hulvet/grade.tcl`): extraction 5, pins on the plan 5, outline 5, Magic DRC 15,
kit deck 10, LVS 20, function tt 10 and ss 10, energy and delay 20 (a cell without an arc, tie:
function 20 and 20); the block lab (ccs4): pins 5, Magic DRC 15, kit deck 10, extraction 5, LVS 20,
function 15 and 15, worst case 15. The pass mark is every check passing (100/100); every check is
worth points, so a FAIL always grades below 100. A check that judged nothing of the student's wins
no points: a cell with no device drawn (the untouched skeleton) or a block with no wiring of the
student's scores 0, though its DRC passes. `hulvet list` shows the last grade of `work/LAB/` with
its verdict; `--file` never writes it.

Delay and energy (`lib/check/energy.tcl`): every input of the cell, and of its kit twin in
`hulvet compare`, is driven by an inverter (the extracted hu_inv_1) whose input gets the bench's
slew, and the cell and all its drivers share one supply. tpd runs from the toggling driver's input to
the output (50% to 50%, rise and fall averaged); energy per transition is the charge from that
supply times VDD, less what the toggling driver draws with nothing on its output, so a TG cell's
output charge taken through its data and select inputs is counted; the input capacitance is the
charge into the pin over its rising edge, with the other inputs in the state that draws least (the
TG behind the pin off: gate charge alone, not the load charged through it). Budgets are ratios to the
reference measured the same way. Each check also runs alone (`tclsh lib/check/X.tcl ...`, sim and
energy with the lab's own bench: `tclsh lib/check/sim.tcl DIR LAB`), prints PASS or FAIL and exits
1 on FAIL.

## For the library's engineers

| command | what it does |
|---|---|
| `make views` (`-j`) | regenerates each cell's committed LEF, `CELL__tt_025C_1v80.lib`, `CELL__ss_100C_1v60.lib` (7 slews x 7 loads up to the lab's `top_load_pf`, chosen for the drive; `max_capacitance` measured: the load at which the slowest edge reaches 1.5 ns) and the specify block of `CELL.v` (delays: tt table at 0.053 ns input slew, interpolated at 5 fF) |
| `make check-views` | the committed views equal a fresh regeneration, every Liberty number to its quantity's tolerance (delays, transitions, capacitances, leakage: 1e-5 relative or 1e-6 absolute, the printed 6 digits; internal power: 1e-3 relative or 1e-5 pJ; run to run the numbers are identical with one-thread ngspice, committed against fresh internal power moved up to 2.3e-4: `lib/check/views.tcl` says where this was measured), and the first arc re-simulates within 10% of its table |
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
