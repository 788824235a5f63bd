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
issue 15 measured 64.7 minutes at 3f05ae5. `make test` and `hulvet check` end with a table of time
per step (wall and CPU seconds, the tools included; make test per kind of job, with its longest).

Where the time went, and what was done (issue 15; one core, `taskset -c N`, CPU = user + sys of
the command and its tools; the machine was running other engineers' jobs, load 8-14 on 8 cores, so
wall times are higher than CPU times):

- ngspice start: the kit's combined `sky130.lib.spice` parses every device of the process, 6.5 s per
  start, most of a small cell's bench. A deck whose netlists use only fets of
  `continuous/models_fet.spice` now includes the same library section with only those fets'
  subcircuits copied verbatim (`build/models/`, lib/check/bench.tcl): 0.3 s, the same numbers
  (hu_nand2_1's tt and ss Liberty byte-identical). `HULVET_FULL_MODELS=1` forces the whole library.
- Function benches: the leakage copies (one per vector) sat in the transient and multiplied its
  matrix (hu_fa_tg_1: 8 copies, 13x slower); they now take an operating point in a second circuit
  of the same session, and the delay/energy arc runs as its own circuit and transient (its own stop
  time). tpd, energy, input cap and every settled output are unchanged; leakage is the operating
  point (fa_tg 13.27 -> 13.36 pW: the transient's value was still settling).
- Characterization: each arc is its own circuit and transient in the one session (in a shared
  transient every instance took every arc's time steps): hu_fa_tg_1 105 -> 62.5 s per corner. The
  committed Liberty was regenerated (numbers move at the simulator's step noise, up to 2.8% on a
  0.02 ns transition; the commit message lists each file). One session against one ngspice process
  per table point (as lctime and CharLib): `tclsh lib/check/perpoint.tcl CELL`, in reports/cells.md.
- DRC: one Magic session checks both arrangements; one KLayout process (lib/klayout/kdrc.rb)
  assembles them 100 um apart and runs the kit deck once, on one thread: 14 s -> 5 s per check.
- Builds are keyed on a hash of all their inputs (reference build, extraction, characterization, a
  reference's figures: sources, scripts and the measuring code): make test never builds the same
  thing twice, and a change to any input (the measuring code included) rebuilds what depends on it.
  Phase 0 of make test builds every row cell once before the references.

| one core, CPU s (wall s) | before (3f05ae5) | now |
|---|---|---|
| `hulvet check nand2` (the reference) | 44.9 (45.5) | 7.7 (8.1) |
| `hulvet check fa_tg` (the reference) | 419.6 (471) | 22.6 (23.2), the reference's figures (5.1) included |
| `make ref LAB=inv` from nothing | 63-75 s (issue 15) | 4.9 (6.2); 0.4 s when current |
| `make ref LAB=fa_tg` from nothing | 12.5 min (issue 15) | 134.7 (223, loaded) |
| characterization hu_nand2_1, tt | 22.8 | 4.0 |
| characterization hu_fa_tg_1, tt (6 arcs) | 105 (with the trimmed models) | 62.5 (63.7) |
| `hulvet check ccs4`, 2 cores | 327 s (issue 15) | 285 CPU, 468 wall under load (function tt 138, ss 119 CPU s: one transient of 512 / 384 steps on the R+C slice) |

make test jobs as measured on this branch (CPU s, `tclsh tests/run.tcl --job NAME`, 2 at a time, loaded
machine): flow:ccs4 351, case:ccs4:cinb_cut 345, case:ccs4:carry_via_missing 300, sweep 280,
block:ccs8 126, ref:fa_tg 135, ref:xor3 43, flow:fa_tg 31, case:fa_tg:* 18-22, flow:nand2 19,
views:CELL 0.1-1.5 once phase 1 made the views, library 14, kitxor 10.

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
| `make sequentials` | regenerates `reports/sequentials.md`: every clocked cell (record `kind seq`) next to its kit twin on the same benches (area, CLK->Q, setup, hold, recovery and removal where there is a reset, energy per cycle at 0% and 50%, lowest hold frequency at ss); `make report` runs it too |
| `make report` | regenerates `reports/template.md` (widest fingers and their drive), `reports/ccs4.md`, `reports/ccs_sweep.md` and `reports/cells.md` (every lab's reference next to its kit twin, extracted by the same flow, and each cell's characterization wall time), and the measured section of every `datasheet.md` |
| `make corners` (`-j`) | Liberty of every row cell at the extra corners of `tech/corners.tcl` (ff_n40C_1v95, ss_n40C_1v60, ff_100C_1v95) into `build/corners/`, one merged library per corner, each read by OpenSTA. A corner is one line there |
| `make cdl` | `cells/CELL/CELL.cdl` of every cell with a schematic, in the kit's CDL dialect (`.SUBCKT`, `*.PININFO` directions from `CELL.v` checked against `cell.tcl`, `M` cards with the kit's device names, W/L in um), an empty `.SUBCKT` with the LEF pins for tap and fill (as the kit ships them), and the merged `build/cdl/hulvet.cdl` (generated, not committed); `tclsh lib/check/cdl.tcl [CELL]` checks each committed CDL equals a regeneration and is an LVS source (netgen, extraction against the CDL); `--block ccs8` runs netgen on the routed block against the merged CDL (part of make test's block job) |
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
| tspc_dffr | hu_dfrtp_tspc_1 | the TSPC flip-flop with asynchronous active-low reset RESET_B (14 devices, 10 sites: hu_dfxtp_tspc_1's width); graded as tspc_dff, its function sequence also clearing while CLK is high and while it is low (RESET_B released in a high clock phase: Q stays 0 until the next edge); `hulvet compare` sets it beside `sky130_fd_sc_hd__dfrtp_1` |
| mstg_dff | hu_dfxtp_mstg_1 | the static master-slave transmission-gate flip-flop, the baseline; graded as tspc_dff |
| pulse_latch | hu_pgen_1 + hu_dlxtp_pulse_1 | pulse generator and the pulsed latch it drives, graded together; the margin: the generator's pulse at ss against the narrowest pulse that writes the latch (`reports/pulse_latch.md`) |
| nand3, nor3, and3, or3 | hu_nand3_1, hu_nor3_1, hu_and3_1, hu_or3_1 | three-input gates in the kit twin's sites |
| nand2x2, nor2x2 | hu_nand2_2, hu_nor2_2 | two-input gates at double drive |
| xor2, xnor2 | hu_xor2_1, hu_xnor2_1 | restoring XOR/XNOR (NOR2 into AOI21, NAND2 into OAI21) |
| a21oi, o21ai, a22oi, o22ai | hu_a21oi_1, hu_o21ai_1, hu_a22oi_1, hu_o22ai_1 | AND-OR-invert and OR-AND-invert gates |
| ha | hu_ha_1 | half adder (the kit's pin names, so Yosys maps onto it) |
| mux2i | hu_mux2i_1 | restoring inverting 2:1 mux (drawn from the rails, not a pass gate) |
| buf1, buf4, buf8, clkbuf4, inv8 | hu_buf_1/4/8, hu_clkbuf_4, hu_inv_8 | buffers and inverters for timing repair; the clock tree's buffer |

Cells with no lab: `hu_tap_1` (two-site well tap), `hu_fill_1/2/4/8` and the MOS decaps `hu_decap_4/8`; `make test` gives them a DC
test (no device, or for a decap only MOS capacitors between the rails; no current between the rails) and abuts them in flipped rows. Each lab's
`tests/cases/LAB/README.md` lists its broken answers and the checks each must fail.

## The block (OpenROAD): any RTL onto hulvet

`make -f block/Makefile all DESIGN=name RTL=path/to.v [CLOCK=clk PERIOD=ns]` takes ordinary
Verilog to a routed block of our cells in one command: Yosys onto our Liberty (`extract_fa` +
a techmap onto hu_fa_tg_1, a half adder and flip-flops when the library has them, ties),
the restoring rule for transmission-gate cells, floorplan, taps, PDN, placement,
`repair_design`, clock tree, `repair_timing` and hold repair at tt and ss, detailed routing
on our own platform, merged GDS, Magic DRC, the kit's KLayout deck, netgen LVS against the
routed netlist, OpenSTA at tt and ss (every port and register path; fails on negative slack,
hold, slew or cap), and a Yosys equivalence proof of the routed netlist against the RTL.
`make test` runs the hand-instantiated 8-bit CCS adder ccs8 and the registered adder lab
radd8 (two CCS slices between TSPC registers); `make -f block/Makefile report` runs every
design of block/designs/ through our flow and through ORFS sky130hd and writes
reports/block.md. `block/README.md` has the details, the figures and what is still open.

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
