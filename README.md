# hulvet

Graded SKY130 layout labs on a dense 2.38 um standard-cell template, in Tcl over
Magic, netgen, ngspice, KLayout and Icarus. The user's request is `../shared/SPEC.md`.

## A fresh machine

    make setup && make ref LAB=inv && bin/hulvet check inv --file build/cells/hu_inv_1/hu_inv_1.mag   # the main job: the reference, graded
    make test                              # the full check; CI (.ci/run) runs exactly this
    make handout                           # the students' tree, without the answers (build/handout)

A student's round: `bin/hulvet start inv` (prints the pin plan and the devices LVS expects), `bin/hulvet magic inv` (opens `work/inv/hu_inv_1.mag` in Magic with the kit's technology; `--print` prints the command), draw, `bin/hulvet check inv`. `bin/hulvet help` lists the commands; hulvet may be put on PATH as a symlink.

`make setup` downloads nothing: it checks that the tools (Magic, netgen, ngspice, KLayout, Icarus
iverilog and vvp, Tcl, OpenROAD, OpenSTA `sta`, Yosys) and the kit are where the machine keeps them
(`PDK_ROOT` must point at the folder holding `sky130A`) and prints each one's version; with a
wrong kit root, `make setup`, `make ref`, `make test`, `make handout`, the report targets (`make
report`, `sequentials`, `speed`, `views`, `check-views`, `corners`, `datasheets`) and `hulvet start`,
`check`, `compare`, `ref` say so in one line naming `PDK_ROOT`, exit 2 (make test's `errors` job
runs `make setup`, `make ref`, `make report`, `make sequentials`, `make check-views` and `hulvet
check` with `PDK_ROOT=nokit`); `make report` and `make sequentials` once went on without the kit,
exited 0 and wrote `reports/cells.md` and `reports/sequentials.md` with rows missing: a row that
measures nothing now stops them with the report left as it was. Run here with Magic 8.3.629, netgen 1.5.321, ngspice 45, KLayout 0.30.8,
Icarus Verilog 13.0, Tcl 8.6, OpenROAD 26Q2, OpenSTA. `make test` runs its jobs in parallel,
one per core (`HULVET_JOBS` to change it), prints each job's and each phase's wall time, and ends
with `N passed, N failed`. Every ngspice run uses one thread (`set num_threads=1` in the
`.spiceinit` the benches write): ngspice otherwise starts two OpenMP threads that spin against
the other jobs, which made parallel characterization up to 17 times slower.
**Not met: make test does not end within 60 minutes on 2 cores** (the request; UNMET.md,
issues 15 and 27). Measured at 89c59fa (630 checks, issues 26-29 included), each on a clean
clone with `../shared` beside it: `CI=true taskset -c 0,1 bash .ci/run` took **87.5 minutes**
(5251 s; phase 0 27 s, phase 1 20.7 min, phase 2 66.4 min), 630 passed, 0 failed, 10340 CPU s;
for its first 26 minutes a second clone ran `taskset -c 2-7 bash .ci/run` beside it: 25.2
minutes (1511 s), 630 passed, 8870 CPU s. The CPU a run needs is not a constant of the tree:
it moves with the machine, hour to hour. On this 8-core machine `taskset -c 7 bin/hulvet check
nand2 --file build/cells/hu_nand2_1/hu_nand2_1.mag` took 6.3 CPU s at 08:52 and 9.4 to 10.0
CPU s at 09:30 the same morning (its KLayout step 3.5 and 5.0-5.9 s), and 13.3 CPU s on the
machine issue 27 ran on; the same phase 1 took 16.3 minutes on 2 cores at efd2fd2, 20.7 here
and 40.2 there. Later that morning the whole run at 8e405de (the same checks) took 32.8 minutes
on 8 cores and 13124 CPU s (`ref:mstg_dff` 673 CPU s, against 312 at 08:30). The 52.1 minutes (6201 CPU s) measured at efd2fd2 came from a quick hour and
left 13% of room; it does not reproduce. Two cores give at most 7200 CPU s in 60 minutes, and
make test has needed 6200 to 13100 of this machine (twice the least on issue 27's), so 60 minutes
on 2 cores holds only on a machine and an hour at least as quick as the quickest measured
here. 6 or more cores end within 60 minutes on every run measured (25.2 minutes above, 16.0
at efd2fd2 on 8; issue 27's machine: 47.6 minutes on 6 cores beside other work). Where the
CPU goes (the 2-core run's table): broken answers graded in full (`case`, 121 jobs) 3357 s,
the references and their Liberty at tt and ss (`ref`) 2469, each lab's skeleton and reference
graded (`flow`) 1681, scripted damages 817; the ccs4 lab's four full checks (512 vectors at tt,
356 at ss on the R+C slice) 1323 of them, and each of make test's some 280 KLayout runs (their reports in
build/) spends 2.3-3.5 s starting before the deck runs. No cut of that size was made: it would need fewer or cheaper
simulations per check, which changes what is graded or characterized.
Earlier: 51.0 minutes on 2 cores at 6a58571 (468 checks); 39.4 minutes at 926852e (154
checks); issue 15 measured 64.7 minutes at 3f05ae5, before the changes below.
`make test` and `hulvet check` end with a table of time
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
- Lab ccs4 (`hulvet check ccs4`, target 120 s wall on 2 cores): the function runs at tt and ss and
  the worst case now run side by side, each its own process and one ngspice session
  (lib/check/slice.tcl `slice_parallel`, as many at once as there are cores), so the check's wall is
  about the longest session plus the layout steps instead of their sum. Measured where the time
  goes (`.option acct`): 40% Newton matrix load (the BSIM4 devices), 40% KLU factorization (3147
  equations, 48782 non-zeroes after fill-in), about 24 time points and 4 iterations per 2.5 ns step.
  ngspice options tried on 64 vectors, the same deck side by side: chgtol 1e-13 -9% iterations,
  settled values within 1.8 mV (kept, `fn_chgtol` in labs/ccs4/bench.tcl); tmax 0.4-1 ns -8 to
  -10%, trtol 10 -3%, both together -23%, but settled values moved 7-15 mV (left out); bypass,
  vntol, abstol, gmin: nothing; the Sparse solver 5x slower than KLU. The ss carry set is entered
  grouped by predecessor (pred, v1, pred, v2, ...): 356 steps instead of 384, every pred -> v and
  v -> pred transition kept. Whole runs, old and new decks side by side on the same extraction:
  tt 50419 -> 46272 iterations (-8.2%), 136.8 -> 130.2 CPU s, settled values within 3.5 mV of the
  old (2560 values; the band is 90 mV); ss 44103 -> 40162 (-8.9%), 131.4 -> 122.0 CPU s, within
  1.0 mV on the same transitions. Worst case 1089.2 -> 1088.9 ps, 515.6 -> 515.7 fJ (rshunt below).
  Not met: the check is CPU-bound. `taskset -c 2,3 bin/hulvet check ccs4 --file
  build/cells/hu_ccs4/hu_ccs4.mag`, before: 300 CPU s, 799 s wall (tt 141, ss 136, worst 12 CPU s
  one after the other; load about 14 on 8 cores); after: 322 CPU s without the reference's figures,
  617 s wall (tt 158, ss 137, worst 14 side by side; load about 34: the CPU seconds of the same deck
  grow with the load, hence the side-by-side comparison above). Two cores cannot go below total
  CPU / 2, about 130 s on an idle machine; splitting a corner's vectors over two sessions does not
  lower that bound and would break the request's one session per lab. A per-vector stop time was
  not used: every step keeps the bench's period, so a slower layout is judged as before.
  A block holding nothing of the student's (the untouched skeleton of make test's flow job) is no
  longer simulated: its function and worst-case steps fail at once, "not simulated: the block holds
  nothing of yours" (flow:ccs4 378 -> 230 CPU s, the same day: 148 CPU s went to simulating 23 unwired cells).
  `.option rshunt=1e12` on every slice run: a floating scrap of metal (tests/cases/ccs4/
  met2_spacing_cut.mag) made the operating point singular and every measure "not measured"; now it
  simulates (same figures as the reference), and a run that still ends early names ngspice's error
  from its log (e.g. `ngspice: singular matrix at node ...`, `ngspice: unknown subckt: ...`).
- Builds are keyed on a hash of all their inputs (reference build, extraction, characterization, a
  reference's figures: sources, scripts and the measuring code): make test never builds the same
  thing twice, and a change to any input (the measuring code included) rebuilds what depends on it.
  Phase 0 of make test builds every row cell once before the references.

| one core, CPU s (wall s) | before (3f05ae5) | now |
|---|---|---|
| `hulvet check nand2` (the reference) | 44.9 (45.5) | 7.7 (8.1); 6.3 to 10.0 on 2026-12-17 (the machine's own speed, above), 13.3 on issue 27's machine |
| `hulvet check fa_tg` (the reference) | 419.6 (471) | 22.6 (23.2), the reference's figures (5.1) included |
| `make ref LAB=inv` from nothing | 63-75 s (issue 15) | 4.9 (6.2); 0.4 s when current |
| `make ref LAB=fa_tg` from nothing | 12.5 min (issue 15) | 134.7 (223, loaded) |
| characterization hu_nand2_1, tt | 22.8 | 4.0 |
| characterization hu_fa_tg_1, tt (6 arcs) | 105 (with the trimmed models) | 62.5 (63.7) |
| characterization, tt, CPU s: hu_nand2_1, hu_mux2_tg_1, hu_xor3_tg_1, hu_fa_tg_1 (issue 21: every input state of an arc its own circuit; two at a time, load 4-9) | 2.6, 6.0, 16.3, 50.5 (one state per arc) | 3.1, 11.9, 60.0, 138.5 (the logic cells' circuits 84 -> 155; hu_fa_tg_1 6 -> 18, hu_xor3_tg_1 3 -> 12) |
| `hulvet check ccs4`, 2 cores | 327 s (issue 15) | 285 CPU, 468 wall under load (function tt 138, ss 119 CPU s: one transient of 512 / 384 steps on the R+C slice); now tt, ss (356 steps) and the worst case side by side, 8-9% fewer Newton iterations each: 617 s wall, 322 CPU at load 34 (before, same day: 799 s, 300 CPU at load 14) |
| `hulvet check ccs16`, 2 cores (the reference) | | 102 CPU, 163 s wall under load (tt 11 steps 31, ss 6 steps 22, worst case 30 CPU s side by side) |

make test jobs of the CCS labs at 280cf87, the code of the tip (CPU s, `taskset -c 2-7 tclsh tests/run.tcl --job NAME`, 3 at
a time, load 34-39 on 8 cores): flow:ccs4 271, case:ccs4:cinb_cut 286, case:ccs4:carry_via_missing
288, case:ccs4:met2_spacing_cut 282 (it now simulates in full), compare:ccs4 28, sweep 176, ref:ccs4 11,
ref:ccs16 31, flow:ccs16 112, case:ccs16:* 99 and 104, cdl:hu_ccs16 5.
Earlier on this branch: flow:ccs4 351, case:ccs4:cinb_cut 345, case:ccs4:carry_via_missing 300, sweep 280,
block:ccs8 126, ref:fa_tg 135, ref:xor3 43, flow:fa_tg 31, case:fa_tg:* 18-22, flow:nand2 19,
views:CELL 0.1-1.5 once phase 1 made the views, library 14, kitxor 10.

## The student's words

| command | what it does |
|---|---|
| `hulvet list` | every lab, one line each, with your last grade |
| `hulvet start inv` | copies into `work/inv/` a skeleton `.mag` (boundary, rails, wells, implants, pin labels on the pin plan, no devices), the pin plan `pins.txt` and the bench `bench.tcl`, and prints the pin plan and the schematic's devices (type, W, L, nets); refuses if `work/inv` exists, unless `--force`, which keeps the old work as `work/inv.YYYYMMDD-HHMMSS`; a start that fails leaves nothing behind |
| `hulvet magic inv` | opens `work/inv/hu_inv_1.mag` in Magic with the kit's magicrc (`--print`: only prints the command) |
| `hulvet check inv` | grades `work/inv/hu_inv_1.mag` (or `--file X.mag`, which records nothing in `work/`): extraction with R and C; pins on the plan's own points; the outline (a whole number of sites, the plan's width, one row high; LEF SIZE and SITE likewise); Magic DRC (full) between taps and in a 3-row abutment array; the kit's KLayout deck on the same arrangements, with our hvtp.3 / hvtp.4 rules that the deck lacks (`lib/klayout/hvtp.drc`); netgen LVS against the hand-written schematic (sizes included); ngspice function at tt and ss against the Verilog model (run in Icarus); delay and energy against the reference's within the lab's budget. A progress line before each step, then PASS/FAIL with its points and time; a grade out of 100; exits 0 only if all pass (see Grading) |
| `hulvet compare inv` | your cell, the reference and `sky130_fd_sc_hd__inv_1`, each extracted by the same Magic flow and run on the same bench: area, input cap, delay, energy, leakage |
| `hulvet start ccs4`, `hulvet check ccs4` | the block lab: the 4-bit CCS slice `hu_ccs4` arrives placed (23 cells and taps in four rows) with its pin ports; you wire it (met2 in rows, met3 between rows, met4 for long horizontals). Graded: pins on the plan, Magic DRC and the kit deck on the slice and on two slices stacked (8 bits, carry by abutment), LVS cell by cell with sizes, all 512 vectors at tt and every carry-ripple vector (both directions) at ss on the R+C extraction, and the worst case A=F B=1 CIN=0 within 10% of the reference's delay and energy |
| `hulvet start ccs16`, `hulvet check ccs16` | the 16-bit lab: the adder's ports (`pins.txt`) and the built slice `hu_ccs4` with its cells; you place four slices so that rails, wells and the carries (COUT on CIN, met3 at x 10.655) join by abutment. Graded as ccs4: pins, Magic DRC and the kit deck (the adder and two stacked: 32 bits), extraction, LVS slice by slice with sizes, a lean vector set at tt (11 steps) and its carry ripples at ss (6 steps) on the R+C extraction (every slice's carry select and the full 16-bit ripple both ways, the worst case among them: `labs/ccs16/README.md`), and the worst case A=FFFF B=0001 CIN=0 within 10% of the reference's delay and energy |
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

Where each gate sits (`tests/gates.tcl`, make test's `gates:*` jobs). A broken answer far past
a limit (tspc_dff's `extra_fingers.mag` at 1.19x its energy budget, pulse_latch's 55 ps runt)
does not show the limit is where it is stated. Each gate is one proc where the measured figure
meets its limit, the one the grader calls: `::hv::within_budgets` (with `lab_budgets`: a cell
lab's tpd and energy per transition, a clocked cell's and the pulse pair's energy per cycle at
0% and 50%, a block's worst-case delay and energy), `::hv::hold_verdict`, `::hv::margin_verdict`,
`sim_verdict` (lib/check/sim.tcl), `seq_q_verdict` (lib/check/seqsim.tcl), `slice_fn_verdict`
(lib/check/slice.tcl), `compare_views` and `lib_difference` (lib/check/views.tcl), `figures_difference`
(lib/hulvet/reference.tcl), `measured_max_cap` (lib/check/lib.tcl), and for LVS's size tolerance
`check_lvs` (lib/check/lvs.tcl) and `cdl_netgen` (lib/check/cdl.tcl). The jobs take the
reference's own measured figures (the keyed runs of make test's phase 1, or the committed
tables) and move the limit so that the figure sits 1.5% past it, which must FAIL, and 1.5%
inside it, which must PASS, on every side of every gate; the limits are the stated ones, written
in tests/gates.tcl and never read back from the code under test, so a budget raised to 1.25, a
margin ratio of 1.0 or a compare that reads another figure fails make test:

- `gates:budgets`, every lab: each budgeted figure alone (the others at the reference's own) against
  10% (a lab budgeting other figures than the request's also fails); the clocked labs' hold margin
  against 1 us at ss, one step of its sweep (10 ... 100000 ns): held at 1000 ns passes, at 100 ns
  or never fails; the pulse pair's width at ss against 1.5 x the narrowest write pulse and its
  peak against 90% of VDD, each moved 1.5% either way.
- `gates:function`: the function check's band (`sim_verdict`: every output within the bench's
  `swing` of its rail at the end of every vector), on the settled values of one ngspice run of
  nand2's reference (band 10%) and tg_mux's (a TG output, 5%): a 1 and a 0 moved 1.5% past the
  band's edge fail, 1.5% inside pass. The clocked labs' band (`seq_q_verdict`: Q within 10% of
  VDD of its rail at every sample; tspc_dff, tspc_dffr, mstg_dff and the pulse pair, at tt and
  ss) and the block labs' (`slice_fn_verdict`, 5%; ccs4 and ccs16: every output at the end of
  both halves of the worst case, which the worst case is judged by) likewise, on the settled
  values the reference's one run of phase 1 keeps with its figures (`q_samples` and `ends` in
  `seq_figures.txt`, `pulse_figures.txt`, `worst_tt.txt` and the committed reference.tcl): on
  each side, the 1 and the 0 nearest the band's edge. The bands are the stated ones (10%, 5%,
  nand2 10%, tg_mux 5%); the grader's own call is made, with the bench's swing where it takes one.
- `lvs-size` (LVS at the kit setup's size tolerance, 1% on W and L, sky130A_setup.tcl): the
  rows of the issue's case `../shared/cases/c-lvs-tolerance` read at run time (hu_nand2_1's XNA
  at W +1.5% and -1.5%, L +1.67%: fail on sizes alone; W +0.5%, L +0.47%: pass; the nets of A and
  B exchanged in the body: fail), then W and L of the first device of each model of the case's
  cell 1.5% past 1%, up and down (fail on sizes alone), and 1.5% inside (pass), each with the
  devices netgen merges with it in parallel (the setup adds their W: one finger of four moved
  alone would move the merged device a quarter as far); `tests/damage.tcl` `damage_size`,
  through `check_lvs`. The CDL damage job (`cdl:hu_mux2_tg_1:damage`) does the same through the
  CDL check's LVS (`cdl_netgen`; its setup's own `tolerance` line does not set it: netgen takes
  the extraction's kit devices' 1%: that line at 20% or at 0.5% changes no verdict). The block
  job's allcells LVS against the merged CDL with hu_nand2_1's `.SUBCKT` line naming `B A` for
  `A B` (the body unchanged; the case's README names cell and ports) fails with pins that do
  not match, the unchanged CDL passes.
- `gates:handout`, the whole path once: a hand-out of nand2 whose `reference.tcl` is moved, and
  `hulvet check nand2` of the reference answer there: energy 1.5% past its budget, then tpd, fails
  the energy and delay step alone (80/100); both 1.5% inside, 100/100.
- `gates:views`: every cell's first arc 10.15% above and below its re-simulation is caught, 9.85%
  is not; each Liberty quantity's tolerance (delays, transitions, capacitances, leakage 1e-5
  relative or 1e-6 absolute; internal power 1e-3 or 1e-5 pJ), relative and absolute, up and down.
- `gates:reference`: every lab's committed figures, one moved 1.5% past and inside 1e-6 relative
  and 1e-9 absolute, up and down. (The absolute 1e-9 is unit-blind: a figure in J, ccs16's
  pdp_j 3.2e-13, passes any change under 1e-9; it follows from the lab's delay and energy,
  which are held to 1e-6.)
- `gates:maxcap`: every output's max_capacitance in every committed Liberty: through the
  characterization's own search (lib/check/lib.tcl's `measured_max_cap`) on the committed
  tables, the load at which the slowest edge is 1.5% past 1.5 ns lies above it, the load 1.5%
  inside lies within it (an output whose edges stay under 1.5 ns at the table's top load keeps
  that load, and is checked to). It calls the search that wrote the limit, so it shows only
  that the gate sits where that search puts it: a search wrong the same way in both places
  passes it (issue 28: max_capacitance taken from the fastest edge passed it on 83 of 84
  files). That the limit is where the slowest edge reaches 1.5 ns is simulated by
  `libentries:CELL` ("Checking the views against something else").
- `gates:signoff` (run by the block job once ccs8 and radd8 are routed): block/sta.tcl on the routed
  ccs8 at a period 1.5% under its critical path fails setup at tt, 1.5% over signs off; every
  max_capacitance of a corner's Liberty set 1.5% under the largest load on a pin fails the
  corner's limits, 1.5% over signs off; likewise every max_transition against the largest slew;
  on the routed radd8, every hold constraint raised by 1.015 x its worst hold slack fails hold,
  0.985 x signs off. This case found that the sign-off let a load up to about 1 fF over its
  max_capacitance through (OpenSTA's `report_check_types -violators` and its violation counts
  compare capacitance fuzzily in farads: 19.07 fF passed a limit of 18.5 fF); block/sta.tcl
  now counts the violations of the full report, where every negative slack is marked.

What they cost (CPU s, user + sys with the tools, `tclsh tests/run.tcl --job NAME` after phase 1,
load 4-8 on 8 cores): gates:budgets 1.7, gates:function 0.9, gates:views 2.6, gates:maxcap 0.1,
gates:reference 0.1, gates:handout 23.7 (three checks of nand2), gates:signoff 1.4 (inside the
block job). Measured at a575d57, load 1-5: gates:function 1.6-2.0 (1.1-1.2 before the clocked
and block bands), lvs-size 1.4 (0.04 before; one extraction of hu_nand2_1, 38 netgen runs of
about 20 ms), cdl:hu_mux2_tg_1:damage 1.6-1.7 (0.6 before), errors 1.9 (1.3-1.5 before; 12-13 s
wall, the heartbeat's 11 s sleep), the allcells LVS with two ports swapped 0.3 (inside the block
job); the clocked and block references' runs of phase 1 keep their settled values at no cost.

Not shown at its edge: the chain job's 10% between OpenSTA and ngspice (a library check, not a
grade). The block labs' function runs themselves (all 512 vectors of ccs4 at tt, the carry
ripples at ss) are not re-judged: phase 1 runs only the reference's worst case, whose settled
outputs `slice_fn_verdict` judges by the same band.

A student's own answer is measured by a full run (ccs4: about 300 CPU s); moving the answer
instead of the limit would cost one such run per case, so the cases meet the limit at the
grader's proc, with the reference's figure as the answer's, and go through `hulvet check`
end to end only for nand2 (8 CPU s a check).

## The hand-out: a student's tree without the answers

This tree holds every reference answer (`cells/*/layout.tcl`, and after the first command
`build/cells/*/*.mag`): give students the hand-out instead.

    make handout [HANDOUT=dir] [LABS="inv nand2 ..."]   # default build/handout, every lab

writes a self-contained tree (`lib/hulvet/handout.tcl`): `bin/hulvet`, `lib/` (the checks),
`tech/`, each handed-out lab's folder (lab, bench, pin plan, `reference.tcl`), and of every cell
its record `cell.tcl`, hand-written schematic and Verilog model. It holds no layout source of any
lab's cell, no built reference, no reference extraction, no LEF or datasheet of a lab's cell, no
`build/`, `work/` or `tests/`. `hulvet list/start/magic/check/compare` work there; `hulvet ref`
says in one line that the tree has no reference. What a lab needs of other cells:

- the tap, fill and decap cells are no lab's answer: they ship whole (layout source) and are
  built in the hand-out exactly as here;
- a lab's answer needed as a DRC neighbour (most labs place `hu_inv_1` beside the student's
  cell) or as a placed cell of the block lab (ccs4's muxes, XOR, AND, OR, buffer) ships built
  from source at hand-out time as `cells/CELL/given/CELL.mag` and `CELL.gds`, no source; one
  needed only to drive a bench (`hu_inv_1` for every input, `hu_buf_2` for a clock, the pulse
  lab's latch) ships as its R+C extraction `CELL_pex.spice` alone, which no layout can be made
  from; the block lab ships its placement (placed cells and outline, no wiring, no ports).
  Geometry given that way is still an answer of its own lab: the hand-out's README and
  `make handout` name each one (with every lab: hu_inv_1, hu_inv_2, hu_nand2_1, hu_nand2_2,
  hu_nand3_1, hu_nor3_1 as neighbours; hu_buf_2, hu_and2_1, hu_or2_1, hu_mux2_tg_1,
  hu_mux2_tg_2, hu_xor3_tg_1 through ccs4). Hand those labs out first, alone (`LABS=inv`
  ships no geometry of any lab's cell: its neighbour is itself, though its bench's driver is
  hu_inv_1's extraction), and the labs that need them afterwards.

Grades there come from the committed figures of the reference instead of a measurement of it:
`labs/LAB/reference.tcl`, one per lab, holds what the lab's budgets are ratios to (a cell lab's
tpd, energy, input cap and leakage at tt; a clocked cell's energy per cycle at 0% and 50% and its
figures at both corners; the block's worst case; the pulse pair's figures and margin) and the
area of each of the lab's cells (`hulvet compare`). `make references [LABS=...]` writes them from
a run measured from source (`lib/hulvet/reference.tcl`); make test's `ref:LAB` job measures the
reference afresh and compares (`tclsh lib/hulvet/reference.tcl --check [LAB]` alone). Tolerance:
every number within 1e-6 relative (1e-9 absolute near 0), the precision ngspice prints: measured
run to run (nand2, fa_tg, tg_mux, tie rebuilt, re-extracted and re-measured from nothing; every
other lab but ccs4 re-measured with its figures' cache removed; 2026-12-16, one-thread ngspice,
a machine loaded 30-48 on 8 cores), the figures came out identical to the last digit. A difference means the reference or its bench changed: regenerate and say why.

`lib/check/handout.tcl DIR` (run by `make handout`, alone: `tclsh lib/check/handout.tcl DIR`,
exit 1 on FAIL) checks the written tree against every lab of this one: no `build/` or `work/`;
no `cells/CELL/layout.tcl` of a lab's cell and no file drawing one (`hu::begin CELL`) under any
name; no file equal to any reference build's `.mag` (timestamps aside), GDS, LEF, `.ext` or
extraction, or to a lab cell's `layout.tcl`, LEF or datasheet, nor named like one; only the given
files that the handed-out labs need, recomputed from the labs, are let through, and listed.
make test: job `handout` writes the hand-out of every lab, runs the check, damages a copy (every
lab's reference `.mag` under another name with new timestamps, a lab's `layout.tcl`, a layout
source renamed, geometry of an answer no lab needs) and requires every one caught; it runs
`hulvet list`, `start` (nand2 and the block lab ccs4: the same skeleton, pin plan and bench as
here), `ref` and `compare` (the reference and kit rows equal to this tree's) in the hand-out, and
requires a reference figure 0.01% off to be caught. Jobs `handout:LAB` write the hand-out of that
lab alone and grade its reference and every broken answer of `tests/cases/LAB` in both trees: the
same PASS/FAIL, points and grade on every line (`handout:LAB:FILE.mag`: the reference and that
answer). make test runs nand2 and tie (a cell with an arc, one without) and tspc_dff with
extra_fingers.mag (a clocked cell's answer over its energy budget: about 100 CPU s a check);
`tclsh tests/run.tcl --job handout:LAB` runs any lab.

## For the library's engineers

| command | what it does |
|---|---|
| `make views` (`-j`) | regenerates each cell's committed LEF, `CELL__tt_025C_1v80.lib`, `CELL__ss_100C_1v60.lib` (7 slews x 7 loads up to the lab's `top_load_pf`, chosen for the drive; `max_capacitance` measured: the load at which the slowest edge of any arc and input state reaches 1.5 ns) and the specify block of `CELL.v` (see "The specify block" below: an arc's largest over its timing groups). Each input state in which an input switches an output (from the Verilog truth table) is measured and written as its own `timing` and `internal_power` group, with `when` naming the other inputs' values and that state's own `timing_sense`, as the kit splits sky130_fd_sc_hd__mux2_1's S arc: hu_mux2_tg_1 S -> X is `when : "A0&!A1"` negative_unate and `"!A0&A1"` positive_unate (its falling X 143 ps at 0.053 ns / 6.3 fF, which the one table of the first state gave as 65.8 ps); hu_a21oi_1 B1 -> Y three negative_unate groups; an arc of one state (inverters, buffers, nand, nor, and, or) one group without `when`. OpenSTA and ABC time an arc by the largest of its groups that gives the edge (no group is faster than a state it times); OpenSTA's report_power gives each internal_power group of an output its related pin's weight (it does not use an output group's `when`), as for the kit's split arcs. `tclsh lib/check/libstates.tcl` (make test's lib-states job) reads every committed Liberty with a parser of its own: each state of each arc is held by exactly one group, with its sense, and the measured points of `../shared/cases/c-lib-states/points.txt` are not more than 10% faster in the table |
| `make check-views` | the committed views equal a fresh regeneration, every Liberty number to its quantity's tolerance (delays, transitions, capacitances, leakage: 1e-5 relative or 1e-6 absolute, the printed 6 digits; internal power: 1e-3 relative or 1e-5 pJ; run to run the numbers are identical with one-thread ngspice, committed against fresh internal power moved up to 2.3e-4: `lib/check/views.tcl` says where this was measured), and the first arc re-simulates within 10% of its table (in each of its input states' groups). It compares the generator with itself: a generator wrong the same way twice (issue 28: every internal_power written twice as large, max_capacitance taken from the fastest edge) passes it; see "Checking the views against something else" |
| `tclsh lib/check/specify.tcl [CELL ...]` | every line of each committed specify block against the committed tt Liberty, read by a parser and an interpolation of its own (not the writer's); exits 1 on FAIL (make test's job `specify`) |
| `tclsh lib/check/seqcheck.tcl CELL` | a clocked cell's committed tt Liberty against an independent ngspice sweep of its extraction; exits 1 on FAIL (make test's jobs `seqcheck:CELL`); see "Checking the views against something else" below |
| `tclsh lib/check/libentries.tcl LIBERTY ...` | a logic cell's committed Liberty (tt or ss), every entry but delay and transition (internal power, pin capacitance, max_capacitance, leakage), against an ngspice run of its own on its extraction; exits 1 on FAIL (make test's jobs `libentries:CELL` and `lib-entries-case`); see "Checking the views against something else" below |
| `make sequentials` | regenerates `reports/sequentials.md`: every clocked cell (record `kind seq`) next to its kit twin on the same benches (area, CLK->Q, setup, hold, recovery and removal where there is a reset, energy per cycle at 0% and 50%, lowest hold frequency at ss); `make report` runs it too |
| `make report` | regenerates `reports/template.md` (widest fingers and their drive), `reports/ccs4.md`, `reports/ccs16.md`, `reports/ccs_sweep.md`, `reports/speed.md` and `reports/cells.md` (every lab's reference next to its kit twin, extracted by the same flow, and each cell's characterization wall time), then the five-corner OpenSTA of the routed ccs8 and radd8, `reports/corners.md` (it runs `make corners` first); and, last, `make datasheets` |
| `make corners` (`-j6`) | Liberty of every cell with a Liberty view (the clocked ones through their own characterization) at the extra corners of `tech/corners.tcl` (ff_n40C_1v95, ss_n40C_1v60, ff_100C_1v95) into `build/corners/`, one merged library per corner that OpenSTA reads with no warning; see Corners below. A corner is one line there |
| `make handout` | a student's tree without the answers (see "The hand-out" above); `make references` its committed reference figures |
| `make cdl` | `cells/CELL/CELL.cdl` of every cell with a schematic, in the kit's CDL dialect (`.SUBCKT`, `*.PININFO` directions from `CELL.v` checked against `cell.tcl`, `M` cards with the kit's device names, W/L in um; the decaps' two MOS capacitors as the kit's decap_4 lists its own), an empty `.SUBCKT` with the LEF pins for tap and fill (as the kit ships them), and the merged `build/cdl/hulvet.cdl` (generated, not committed); `tclsh lib/check/cdl.tcl [CELL]` checks each committed CDL equals a regeneration and is an LVS source (netgen, extraction against the CDL: "Circuits match uniquely" with no property error, W and L within the kit setup's 1%); a cell without a schematic must extract to no device (one with devices is named: its empty CDL would compare nothing); `--block ccs8` runs netgen on the routed block against the merged CDL (part of make test's block job). make test: `cdl:CELL` for every cell, and `cdl:CELL:damage` for hu_mux2_tg_1 and each decap: the first nfet's L and the first pfet's W 1.5% off (just past the 1%) and the nfet's gate on VGND each fail the regeneration and the LVS, and the cell checked as if it had no schematic has its devices named (1.5-1.7 CPU s a job) |
| `make speed` | `reports/speed.md`: every speed cell (a record with `hvt_twin`) beside its hvt twin on the speed cell's lab bench at tt and ss (area, Cin, tpd, energy per transition from every supply with driven inputs, leakage), and the on/off currents of the devices behind the choice; `make report` runs it too |
| `make pictures` | a PNG of every cell with a datasheet under `build/pictures/` (KLayout, the kit's layer colours, the record's pins; see Datasheets) |
| `make datasheets` | regenerates the generated part of every `cells/CELL/datasheet.md` (see Datasheets); `make report` runs it too; `make check-datasheets` checks the committed static parts alone |
| `make tech` | `build/tech/hulvet.tlef` (the kit's tech LEF with our SITE and tracks) and `build/tech/tracks.tcl` (OpenROAD `make_tracks`) |

## The specify block

`make views` writes the block between `// BEGIN generated delays` and `// END generated delays`
of `cells/CELL/CELL.v` from the cell's committed tt Liberty (lib/hulvet/views.tcl; the
clocked cells' lines in lib/check/seqlib.tcl and labs/pulse_latch/liberty.tcl, through the
same table reader `::hv::table_at`):

- a delay is its table at 0.053 ns input slew and 5 fF, interpolated bilinearly (linear in
  slew between the two slews of the index around 0.053 ns, linear in load likewise): a
  table whose slew index lacks 0.053 ns (hu_pgen_1's, 0.0402 and 0.0807) is interpolated,
  not read off a row; `(IN => OUT) = (cell_rise, cell_fall)`;
- an arc with several timing groups for one related pin (one per input state, `when`) is
  one line whose rise and fall are each the LARGEST over its groups at that point; `*>`
  where a group is non_unate or the groups' senses differ, `=>` otherwise
  (tests/cases/specify: a hand-made Liberty and the lines worked out by hand);
- a flop: `(posedge CLK => (Q +: D)) = (cell_rise, cell_fall)` of its rising_edge group, a
  clear `(negedge RESET_B => (Q +: 1'b0)) = (cell_fall, cell_fall)`, `$setuphold(posedge
  CLK, D, SETUP, HOLD)` and `$recrem(posedge RESET_B, posedge CLK, RECOVERY, REMOVAL)`, each
  limit the larger of its rise and fall constraint at 0.1225 ns clock and 0.6507 ns data
  slew, 0 if negative; the latch likewise with `posedge GATE`, `(D => Q)` and `negedge
  GATE`; the pulse generator `(posedge CLK => (P +: 1'b1)) = (cell_rise, cell_rise)`. No
  `$width` line is written (min_pulse_width stays in the Liberty).

## Checking the views against something else

`make check-views` compares the committed views with the same generator's output: it
cannot see a generator that is wrong the same way twice (a swapped edge, a halved
constraint, every internal_power doubled). Three checks read the views with nothing of the
generator's code (and `lib-states`, in the `make views` row above, the input states):

- `specify` (lib/check/specify.tcl): every specify line of every cell against the tt
  Liberty, by a Liberty parser and a bilinear interpolation of its own, by the rules above
  (the edge order, the stated points, the largest group, the sense); every expected line
  must be there and nothing else, each number within the 4 decimals' rounding (5e-5 ns).
  make test's job `specify` (0.2 s) also runs the writer on the hand-made two-group
  Liberty and catches twelve damaged blocks (a (fall, rise) swap, a halved setup, a
  doubled hold, recovery and removal swapped, the clear line left out, the third slew row
  read for 0.053 ns, 1% off, a non_unate arc as `=>`, one group read alone).
- `seqcheck:CELL` (lib/check/seqcheck.tcl), one job per clocked cell (hu_dfxtp_tspc_1,
  hu_dfrtp_tspc_1, hu_dfxtp_mstg_1, the latch hu_dlxtp_pulse_1, the pulse generator
  hu_pgen_1): an ngspice deck of its own on the cell's R+C extraction at tt_025C_1v80, one
  session, one circuit per test. Every entry type the Liberty has: setup, hold, recovery,
  removal (rise_constraint and fall_constraint, each named by the constrained pin's own
  edge) at (clock slew, data slew) (0.01, 0.01) and (0.1225, 0.6507): one copy of the cell
  per step, the data edge's 50% point stepped 4 ps over +-24 ps of the table's value, all
  in one transient; a step passes where Q takes the value it should with CLK->Q at most 1.1
  x the delay of a copy whose data moved 0.8 ns before, and holds it to the end of the
  window (a latch's and a removal's: the value alone); the figure is the lowest step from
  which every later step passes, within 10 ps of the table (the characterization resolves
  6 ps, the sweep 4 ps). min_pulse_width_high/low: the pulse (50%-50%, 0.053 ns edges)
  swept likewise, writing 1 and 0, the wider; within 10 ps. CLK->Q, GATE->Q, D->Q,
  RESET_B->Q and CLK->P cell_rise, cell_fall and their transitions at the table's first
  point and at its 6th slew and 5th load (a clear: the slower of CLK low and high): within
  3% or 3 ps. The job then judges damaged copies of the Liberty on the same sweep, each of
  which must be caught: setup halved, hold doubled, setup and hold rise/fall swapped,
  CLK->Q rise/fall swapped, a transition doubled, a pulse width halved or doubled, an
  arc given the wrong timing_sense (the sweep tells an arc's sense by which way Q moves
  with its input's edge), and, where the sweep tells writing 1 and writing 0 apart by more
  than 14 ps (hu_dfxtp_mstg_1 high and low, hu_dfrtp_tspc_1 low), a pulse width written
  as the narrower of the two (min for max); a latch: its setup, hold, GATE->Q and D->Q
  likewise; the reset flop: removal doubled, the clear's delay halved.
- `libentries:CELL` (lib/check/libentries.tcl), one job per logic cell: the tt and ss
  Liberty's internal power, pin capacitance, max_capacitance and leakage against an ngspice
  run of its own (below, after the clocked cells' figures).

The window, and why it matters: a constraint holds when Q still has its value at the end
of the Liberty's own window, 2.5 ns after the tested clock edge starts (a latch: 3 ns
after GATE opens). The TSPC flops are dynamic, and near the boundary Q keeps moving long
after the edge, so the figure depends on that choice: hu_dfrtp_tspc_1's hold of a falling
D at (0.01, 0.01) reads -0.124 ns when Q is read 0.5 ns after the edge starts, -0.100 at
1.4 ns, -0.092 at 2.5 ns and -0.080 at 9 ns (its min_pulse_width_low 0.139, 0.131 and
0.115 ns at 1.4, 2.5 and 9 ns; `::sq::window` in lib/check/seqcheck.tcl). The Liberty's
constraints hold for that 2.5 ns window; that Q keeps its value over a longer clock period
is not covered by them.

Measured (this tree, `HULVET_JOBS=2 tclsh tests/run.tcl --job NAME`, the machine at load
3-5 on 8 cores, two jobs at once), CPU = user + sys with ngspice: `specify` 0.1 s;
`seqcheck:` hu_dfxtp_tspc_1 17.6-22.0 s, hu_dfrtp_tspc_1 40.2-43.4 s, hu_dfxtp_mstg_1
60.0-65.5 s, hu_dlxtp_pulse_1 18.1-20.7 s, hu_pgen_1 0.9-1.1 s (137-153 CPU s in all, about
75 s of make test's wall time on 2 cores). The sweep against
the committed tables: every constraint within 8 ps (the widest gap, hu_dfxtp_mstg_1's hold
of a rising D at (0.1225, 0.6507): 0.0187 ns in the table, 0.0107 swept), the pulse widths
within 4 ps, delays and transitions within 2.9 ps (hu_pgen_1's transitions 2.1-2.5 ps above
the sweep: its characterization's time step). The issue's four hu_dfxtp_tspc_1 rows
(tests of ../shared/cases/c-views-independent) swept: setup of a falling D 0.1335 and
0.3897 ns (table 0.1375, 0.3937), hold of a rising D 0.0437 and 0.0835 ns (table 0.0437,
0.0875). The first run found the latch's hold tables swapped (labs/pulse_latch/liberty.tcl
measured D's opposite edge for each; 20-32 ps off): fixed, and hu_dlxtp_pulse_1's Liberty
regenerated. make test's `views-case` job reads the case's own tables
(../shared/cases/c-views-independent/README.md; it fails if the file is missing): each
specify line it names must equal its expected value to the 4 decimals' rounding, each flop
constraint it names must lie within 10 ps of its sweep in the committed tt Liberty; a
damaged copy of each kind (an edge swap, a setup halved, a setup doubled) must be caught.

The logic cells' other entries (issue 28: every internal_power written twice as large passed
make test, and max_capacitance taken from the fastest edge passed all but one file):
`libentries:CELL` (lib/check/libentries.tcl), one job per cell that lib/check/lib.tcl
characterizes (record kind logic, with a committed Liberty: 37 cells, 74 files), both its
files. tt and ss are both checked: make test and the block flow trust both (the ss file
signs off hold, slew and capacitance limits), the two come from separate runs, and
gates:maxcap caught issue 28's damage on one ss file and no tt file. The Liberty is read
with lib/check/specify.tcl's parser, the input states come from the cell's Verilog in
Icarus, and the deck is its own: one ngspice session and one circuit per file on the cell's
R+C extraction, the instance's inputs and loads set by `alterparam`, at the corner the
file's name states (it must agree with the Liberty's nom_voltage and nom_temperature and
with tech/corners.tcl). bench.tcl only includes the models (the kit's text of the corner's
section, the fets' subcircuits copied verbatim), writes the instance line and runs the
session. A run is one input's rise and then its fall (ramps whose 20-80% is the slew) with
the other inputs held, in each state in which that input switches an output, each edge
followed by 2 + 9 x load / max_capacitance ns (2 + 5 x in the max_capacitance runs, which
need only the edges); the energy and charge runs' outputs must have settled within 0.5% of
the rail, so a max_capacitance far too large shows as a FAIL, never as a shorter integral.
Per entry type:

- internal power: rise_power + fall_power + C x VDD^2 (independent of how the two tables
  split it) against the energy VPWR delivers over the run, at (0.053 ns, the first load) in
  every arc and input state and at (0.2823 ns, the 6th load) in each arc's first state:
  within 5%, or 0.2 fJ where VPWR delivers almost nothing (a TG's data path, driven by its
  input: hu_mux2_tg_1 A0->X, -0.005 fJ per cycle). Other outputs carry the first load.
- pin capacitance: the charge into the pin over its rising (falling) edge at 0.053 ns, the
  outputs at the first load, / VDD: rise_capacitance and fall_capacitance each within 10% of
  one of the states in which the pin switches an output.
- max_capacitance: every arc and input state of the output at the table's smallest slew
  with max_capacitance as the load: the slowest 20-80% edge 1.5 ns within 3% (an output
  whose edges stay faster at the table's top load may have that load; its slowest edge there
  must not pass 1.545 ns). hu_tie_1's outputs have no arc and are not measured.
- leakage: an operating point per input state, VDD x the VPWR current: each leakage_power
  (its `when`'s state) and cell_leakage_power (the mean of the states) within 10%.

Each job then judges damaged copies of both files (tests/damage.tcl, on the same runs), each
of which must be caught: every internal_power table doubled, every pin capacitance doubled,
every leakage value doubled; and, with runs of its own on one file of the cell, every
max_capacitance taken from the fastest edge (the damage reads the tables itself, not through
lib.tcl), where that moves the limit 6% or more: 18 of the 37 cells (on the others an
output's fastest edge to reach 1.5 ns in the table is its slowest, or within 4% of it:
hu_xor3_tg_1 tt 4.0%; its ss file moves 105% and is caught). make test's `lib-entries-case`
job reads ../shared/cases/c-lib-entries/README.md (it fails if the file is missing): each
row against the committed tt Liberty and against the check's own runs at the row's point
(hu_inv_1 and hu_nand2_1 internal power per cycle within 0.7% of the case's figures, pin
capacitance 2.7-4.8% above them, whose extraction drops coupling caps; the five outputs'
slowest edges 1.4983-1.5004 ns against the case's 1.4987-1.5002); copies of the five files
with every internal_power doubled, every max_capacitance from the fastest edge, every pin
capacitance doubled, each caught; the case's fastest-edge loads reproduced by the damage
(hu_a21oi_1 0.14538 pF, hu_nand2_1 0.14647 pF) and their slowest edges by the check's runs
(4.588 and 2.158 ns against the case's 4.59 and 2.16); `tclsh lib/check/libentries.tcl` on
one of them exits 1.

The committed files against these runs (this tree): internal power within 1.3% at tt and
3.4% at ss where VPWR delivers more than 5 fJ, within 0.015 fJ on the TG data paths. The
largest gaps are at ss at 0.2823 ns and 58 fF (hu_a21oi_1: 1.8 x its max_capacitance there):
the tables run low because lib/check/lib.tcl's energy window (5.9 ns for hu_a21oi_1) ends before such an
edge settles; this deck with that window gives the table's value within 0.01%;
pin capacitance within 3.2% of a state; max_capacitance's slowest edge 1.4946-1.5022 ns,
but hu_fa_tg_1 COUT 1.4595 ns at tt and 1.5141 ns at ss (its limit is interpolated between
the table's two largest loads, 0.051 and 0.13 pF); leakage within 3.4% (hu_o22ai_1 tt at
1.9e-4 nW: 0.1 pA, a tenth of ngspice's default abstol). Two things the runs show and the
Liberty does not carry, left as they are: a TG input's charge depends on the state
(hu_xor3_tg_1 B: 4.0 to 15.6 fF; hu_fa_tg_1 A falling: 5.3 fF in the state the Liberty
gives, 9.5 fF with B=1, CIN=1), where the Liberty gives one number per edge, the first
switching state's; and in a TG cell an input held high supplies leakage through the TGs
that VPWR does not (hu_mux2_tg_1 ss with A0 = A1 = 1, S = 0: 0.0063 nW from the inputs,
0.0017 nW from VPWR), which no Liberty entry holds.

Measured (`tclsh tests/run.tcl --job NAME`, three jobs at once, the machine at load 2-10 on
8 cores, three runs; CPU = user + sys with ngspice): the 37 `libentries:` jobs 102-131 CPU s
in all, 41-55 s of wall time (hu_fa_tg_1 17-25 s, hu_xor3_tg_1 and hu_hs_xor3_tg_1 7-14 s
each, the inverters, buffers and tie 0.3-1.4 s each), `lib-entries-case` 5.4-7.4 s: about
1% of the 8870-10340 CPU s make test took at 89c59fa; in that 2-core run the 37 jobs took 80 CPU s.

## Datasheets

Every folder of `cells/` with a `datasheet.md` (logic, sequential and pulse cells, tie, tap,
fill, decap, and the block hu_ccs4) has a hand-written part above the line `<!-- figures -->`,
never touched by a tool, and below it a part that `make datasheets` (lib/hulvet/datasheet.tcl)
writes from the cell's record (`cell.tcl`), its Verilog model, its layout and its lab, so a
cell added later gets its datasheet without an edit to the generator (a datasheet with no
marker line gets one at its end):

- Layout: a PNG drawn by KLayout (lib/klayout/picture.py) in the kit's layer colours and
  stipples (`sky130A.lyp`), showing nwell, diff, tap, poly, licon, li1, mcon and met1 (a block
  also via to met4), the rails' labels and a cross with its name at each pin's li1 grid point
  of the record, at one scale for every cell (120 pixels per um). A picture of at most 48 KB is
  committed beside the datasheet (`cells/CELL/CELL.png`); a larger one (the block) is linked
  from `build/pictures/`, where `make pictures` draws it.
- Pins: the pin diagram (the record's li1 grid with each pin at its point, the rails above and
  below) and a table of pins and directions; a block's pins from its lab's `pins.txt`.
- Function: a combinational cell's truth table, every vector of its Verilog model run in
  Icarus (lib/check/truth.tcl; more than 32 rows fold into a details block, and a model with
  more than 12 inputs is given by its `assign` equations instead); a clocked cell's state
  table (CLK edge or level, D, RESET_B where the record names one, -> Q), a latch's (GATE, D -> Q) and the pulse generator's
  (CLK event -> P), each row written from the record's pins and run through the model from
  both stored values ("Q (holds)" where Q keeps it); tap, fill and decap: no logic.
- Measured at tt and ss beside the kit twin, on the cell's lab bench, each extracted with R
  and C by the same flow: logic cells and tie by lib/check/energy.tcl and sim.tcl (area, input
  cap, tpd, energy per transition from every supply, leakage); clocked cells by
  lib/check/seqsim.tcl (CLK->Q, energy per cycle at 0% and 50% activity, all supplies and the
  cell's own, measured at both corners, and the hold period at ss); the pulse pair as the flop
  it replaces beside dfxtp_1, with its margin; the block by lib/check/slice.tcl's worst case
  (tp, E/cycle, Pav, PDP, EDP) beside the same adder of kit cells; tap, fill, decap: the current
  between the rails and a decap's capacitance beside the record's `kit`. Then the ratios to the
  twin at each corner. A cell no lab grades (a variant added later) is measured on a stand-in
  built from its record: a clocked cell on lab tspc_dff's bench, a logic cell on lab inv's with
  its first input and output as the arc. Setup and hold stay in reports/sequentials.md.

`make datasheets` (or `tclsh lib/hulvet/datasheet.tcl [CELL ...]`) builds and extracts what is
missing (the kit twins once, before the labs that share them), measures one lab or lab-less
cell per job in parallel, in its own folder under `build/datasheet/`, and rewrites the
datasheets; a lab whose inputs (its cells' builds, models, bench, the kit twin, the measuring
code in lib/check/ and lib/hulvet/datasheet_measure.tcl) are unchanged is not measured again.
`--static` rewrites the picture, pins and function only and keeps the measured section;
`--render` also writes the measured section again from the last measurements in
`build/datasheet/` (after a change to the page layout alone); `--check` (`make
check-datasheets`, and make test's job `datasheets`) checks that the committed picture (byte
for byte: another KLayout version may draw other bytes, then run `make datasheets`), pins and
function equal a regeneration and that a measured section is there, and exits 1 on FAIL; the job also damages copies (a flipped truth-table row, a pin given
the wrong direction, a changed picture), each of which must be caught. The measured section is
not re-measured by make test: measuring the whole library took about 72 CPU minutes here
(65.9 for the first full run, 119 min wall on a machine loaded 30-49 on 8 cores; the clocked
and pulse labs are most of it: each seqsim session is minutes, and the TSPC lab was measured
again, 6.1 CPU min, once its ss session was split: with the energy copies riding along the
100 us hold sweep one transient ran over 17 CPU minutes, the sweep alone takes 16 s), while
the check costs 6.9 CPU s for all 44 datasheets (14 s wall, one KLayout process for every
picture). After a change to a cell, its record or its bench, run `make datasheets` and commit.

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
| ccs16 | hu_ccs16 | the document's 16-bit adder (section 4.7): four hu_ccs4 slices chained by abutment (placement lab); `reports/ccs16.md` sets it beside the 16-bit adder of kit cells and the document's 16-bit figures |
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
| inv_hs, buf_hs, tg_mux_hs, tg_mux2_hs, xor3_hs | hu_hs_inv_1, hu_hs_buf_2, hu_hs_mux2_tg_1, hu_hs_mux2_tg_2, hu_hs_xor3_tg_1 | the speed variants (pfet_01v8) of the adder's critical-path cells: same function, pins and outline as their hvt twins; see "The speed cells" |

Cells with no lab: `hu_tap_1` (two-site well tap), `hu_fill_1/2/4/8` and the MOS decaps `hu_decap_4/8`; `make test` gives them a DC
test (no device, or for a decap only MOS capacitors between the rails; no current between the rails) and abuts them in flipped rows.
A decap has what a placed cell with devices needs and no more: a hand-written schematic of its two devices (a pfet gated by
VGND, an nfet gated by VPWR, sized as `hu::decap` draws them), its CDL, LVS-checked in make test's `cdl:` jobs, and the kit's
port-less Verilog model (`module hu_decap_4 (); endmodule`, as sky130_fd_sc_hd__decap_4's), so that a netlist placing it is
read by the block flow's equivalence proof and simulation; no Liberty (OpenSTA takes it for a black box, as it has no pin).
Tap and fill have no schematic and no model: their CDL is empty, and their extraction must hold no device. Each lab's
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
radd8 (two CCS slices between TSPC registers), which between them place 18 of the 44 row
cells, and the block of every row cell, allcells: `make -f block/Makefile all DESIGN=allcells`
routes one instance of each cell with a committed LEF and a Verilog model (the 42 with a
Liberty and the two decaps; tap and fill, which have no model, the flow places itself and
leaves out of the routed netlist: block/allcells.tcl writes the netlist from cells/ at run
time, so a cell added later is in it with no edit; `tclsh block/allcells.tcl --check
ROUTED.v` names any row cell a routed netlist lacks); make test's job
`block:ccs8+radd8+allcells` runs all three and fails if a row cell is not placed or the
block does not route clean (block/README.md). The block's LVS expands each placed cell
with its schematic (block/lvs.tcl; a placed cell without one fails in one line), so a
decap's two devices are compared like any cell's. `make -f block/Makefile report` runs every design of block/designs/
through our flow and through ORFS sky130hd and writes reports/block.md. `block/README.md` has the details, the figures and what is still open.

## Corners

`tech/corners.tcl` has one line per corner. The graded corners (tt_025C_1v80, ss_100C_1v60)
are characterized into the committed Liberty and graded in every lab; the extra corners
(ff_n40C_1v95, ss_n40C_1v60, ff_100C_1v95) by `make corners` into `build/corners/` (not
committed). A line's `window` lets edges run longer than at the graded corners: at
ss_n40C_1v60 the cold hvt pull-ups are slow (hu_a22oi_1's top-load rise 7.1 ns against
5.1 ns at ss_100C_1v60; hu_a21oi_1's did not finish in the graded window, and
hu_dfxtp_tspc_1's setup of a falling D with 0.65 ns edges passes the graded +-0.8 ns
search), so it characterizes with `window 2`: twice the edge window, a +-1.6 ns constraint
search with the clock edge moved as far. The graded corners' decks are unchanged (same
text, checked by sha1 before and after).

- `make corners -j6` (lib/hulvet/corners.tcl): every cell with a Liberty view, each through
  its own characterization, dispatched on its record's kind as `lib/hulvet/views.tcl` does
  (logic: lib/check/lib.tcl; `seq`: lib/check/seqlib.tcl; `latch`, `pgen`: the pulse lab's
  labs/pulse_latch/liberty.tcl; tap, fill and decap have none). A cell that lands later
  (hu_dfrtp_tspc_1, a speed variant) is picked up with no edit. One make job per cell and
  corner, each in its own folder `build/corners/work/CORNER/CELL/` (a copy of the extracted
  netlist and layout; one process per folder at a time), the clocked cells first; each is
  keyed on its inputs (netlist, layout, record, corner, code, models), so a second run only
  merges. Then one library per corner, `build/corners/hulvet__CORNER.lib`
  (lib/hulvet/libmerge.tcl, the same merge block/merge.tcl uses for tt and ss): it fails if
  a cell with a committed Liberty has no file at the corner or a header disagrees, and
  OpenSTA must read it with no warning. `tclsh lib/hulvet/corners.tcl CELL [CORNER]`
  characterizes one cell.
- `make -f block/Makefile sta-corners DESIGN=...` (after `all`): block/sta.tcl on the routed
  netlist and its parasitics at all five corners (tt and ss from the committed Liberty, the
  others from `make corners`, run first). What each corner signs off is tech/corners.tcl's
  `sta_signoff`: setup at tt only (a block's period is its tt figure, as the labs grade
  delay at tt; ss gives the slow corners' minimum period, reported); hold at every corner (a
  hold violation fails at any clock period; the fast corners, with short clock-to-Q and fast
  data paths, are where it bites); max slew and max capacitance at every corner against that
  corner's own Liberty. `make -f block/Makefile corners-sta` (part of `make report`) runs it
  on ccs8 and radd8 and writes `reports/corners.md`; `corners-report` routes them first.

What it costs (CPU = user + sys of ngspice and every tool, measured on this machine while
other engineers' jobs kept it at load 30-36 on 8 cores, so wall times are 7-12x the CPU):
`make corners` is 2384 CPU s over the 107 cell-corner characterizations that complete
(ff_n40C_1v95 888 s, ss_n40C_1v60 699 s, ff_100C_1v95 797 s; `tclsh lib/hulvet/corners.tcl
--merge` sums them from build/corners/CORNER/CELL.time), plus the one that fails (below):
the `sta-corners` run that repeated it took 293 CPU s in all. The longest single jobs:
hu_dfxtp_mstg_1 284-288 s per corner, hu_dfxtp_tspc_1 95-142 s, hu_dlxtp_pulse_1 93-126 s,
hu_fa_tg_1 65-93 s, hu_pgen_1 12-20 s (two sessions each); hu_inv_1 1.4-1.9 s. Shared as it was, `-j6` (with a second make of
`-j4` on the combinational cells beside it) took about an hour of wall time, in pieces; it
was never timed from nothing in one run. The five-corner STA
itself is seconds: `make -f block/Makefile corners-sta` (both designs; every corner
library current, each design's `sta-corners` re-checking the 129 cached cell-corner jobs)
7.5 s wall, 11.4 CPU s; `make corners` with only hu_pgen_1 to redo, 37.5 s wall, 50 CPU s. Routing the two designs first (`all`): ccs8 201 CPU s
(1667 s wall, shared), radd8 192 CPU s (1987 s wall).

make test's share (its budget is 2 cores for 60 minutes, and it is over it: above): the whole
`make corners` (about 45 CPU minutes) and the five-corner STA of ccs8 (which needs its 13
cells at three corners, 496 CPU s) stay out of it, in `make corners` and `make report`.
make test runs two cheap jobs that can fail:
`corners` (hu_inv_1 and the clocked hu_dfxtp_tspc_1, through their kinds' own
characterization, at ff_n40C_1v95 from nothing; merged; OpenSTA reads it with no warning and
its conditions are the corner's; each cell faster there than at tt at the specify point; a
corner library lacking a cell with a committed Liberty, and one mixing in a tt file, are
refused): 96 CPU s, 123 s wall (on the loaded machine 119 CPU s, 690 s wall), nearly all
the flop's session; and
`block_signoff:ccs8` inside the block job (block/sta.tcl on the routed ccs8: a 0.5 ns period
fails setup at tt and is only reported at ss_100C_1v60; a corner Liberty with every
max_capacitance cut to 0.1 fF fails its limits; a corner with no sign-off line is refused):
4 s.

Found at the extra corners (reports/corners.md, regenerated on the per-state Liberty of
issue 21; not yet met, see UNMET.md): radd8 fails its ss_n40C_1v60 sign-off on max slew
(four restoring-buffer inputs, TG outputs of the slice, reach 1.64-1.70 ns against 1.5 ns:
the flow repairs slew with the tt and ss_100C_1v60 Liberty only). ccs8 is clean at all five
corners; radd8's hold holds at every corner (0.300 and 0.299 ns at the fast corners, 0.013
ns at ss_n40C_1v60). hu_dfxtp_mstg_1's ss_n40C_1v60 Liberty, missing before its first
clock pulse widened with the corner's window, is made: `make corners` completes (42 cells
at each extra corner: 1024, 1149 and 832 CPU s, 8.4 min wall with -j6 on six otherwise idle
cores). hu_pgen_1 at the three extra corners turns a 0.65 ns CLK edge into a runt at 6 fF,
so there its CLK slews stop at 0.3245 ns (its max_transition there).

## Where things are

- `tech/template.tcl`: the one file that fixes the template (row, site, rails, pin grid, device bands, wells, implants, tap spacing, devices, tracks). `tech/corners.tcl`: one line per corner.
- `lib/magic/draw.tcl`: the shapes every cell shares (rails, bands, boundary, device rows, contacts, pins), as procs.
- `cells/CELL/`: everything about one cell: `cell.tcl` (its facts, written once: function, sites, pin plan, top of the Liberty load index, kit twin; `hu::begin`, the lab, the skeleton, the student's `pins.txt` and the characterization read it), `layout.tcl` (hand-placed Magic Tcl), `CELL.spice` (hand-written schematic), `CELL.v` (Verilog with specify).
- `labs/LAB/`: `lab.tcl` (what the lab is: title, graded arc, neighbours; never a fact of the cell), `bench.tcl` (load, slew, budgets); a block lab also `pins.txt` (pin plan).
- Clocked cells: a record with `kind seq` and `clock CLK` (and `reset RESET_B` for a clear) is characterized by `lib/check/seqlib.tcl` (`ff` group, CLK->Q tables, setup/hold by bisection inside one ngspice session, min_pulse_width, CLK internal power) and benched by `lib/check/seqsim.tcl`; `lib/hulvet/views.tcl`, `hulvet check/compare/ref` dispatch on the kind (`lib/hulvet/grade_seq.tcl`).
- `lib/check/`: one check per file, each runnable alone with `tclsh lib/check/X.tcl ...`: `drc` (Magic), `kdrc` (kit KLayout deck, then `lib/klayout/hvtp.drc`), `ext` (extraction), `lvs` (netgen), `truth` (Verilog in Icarus), `sim` (function), `energy` (delay, energy, input cap), `pins` (pin grid, and the router's via on every pin), `tapdc` (DC test of cells without logic), `lib` (Liberty characterization), `views` (committed vs regenerated), `specify` (the specify blocks against the Liberty, independently), `seqcheck` (a clocked cell's Liberty against an independent sweep), `libentries` (a logic cell's internal power, pin capacitance, max_capacitance and leakage against a simulation of its own), `lefpins` (LEF against layout and, given one, the pin plan), `sta` (OpenSTA reads the Liberty).
- `tests/cases/LAB/`: broken answers and, in its README table, the checks each must fail; `tests/run.tcl` is `make test`, `tests/jobs.tcl` its jobs, `tests/damage.tcl` the scripted damage of copies (spacing cut, a contact removed, inputs swapped, an inner via cut, a LEF pin moved, a pin's label or LEF port shrunk to a sliver, a Liberty delay halved, a specify line swapped or scaled, a Liberty table scaled or two of them swapped, a netlist device's W or L set or scaled with its parallel fingers, two nets exchanged in a netlist's body, two ports exchanged in a `.SUBCKT` line), each of which must be caught.
- Everything built goes to `build/` (git-ignored); student work to `work/`.

## The template (tech/template.tcl)

2.38 um rows (7 x 0.34), 0.46 um site `hu_site`, met1 rails 0.48 um centred on the row
edges with li1 under them and an mcon at every site centre, pins on li1 covering a point of
the cell-relative 0.34 um grid (x = 0.17 + 0.34 i; y = 0.51 ... 1.87). Widest single
fingers: nfet 0.52 um, pfet 0.785 um (poly.2 across a flipped row seam). Taps are separate
two-site cells (`hu_tap_1`) every 14 um (LU.2/LU.3 allow 15 um). Devices: nfet_01v8 and
pfet_01v8_hvt; pfet_01v8 is the speed option (the hu_hs_* cells: hvtp as a seam bar and
edge strips, pfet gates below 2.01).

Every cell with a record is held to its pin plan, lab or not: `hu::pin` refuses a box
narrower than li1's 0.17 um and labels it sticky (below), and `hu::finish` refuses a build
whose saved labels miss a record point (the lab's pin check, lib/check/pins.tcl); make
test's job `pin-records` checks every cell folder with a record's pins (read at run time):
each label on li1 over its point, and the committed LEF's port an li1 rect over the point at
least 0.17 um both ways (`tclsh lib/check/lefpins.tcl CELL.lef CELL.mag PINPLAN`); each
cell's first pin shrunk to a 0.04 um sliver, in label and in LEF, must be caught. The block
cells hu_ccs4 and hu_ccs16 have no record: their pins are their labs' `pins.txt`, checked by
`hulvet check ccs4` / `ccs16` (pins on the plan), and they have no LEF.

## The speed cells (hu_hs_*)

The kit ships its speed cells as a library of their own beside sky130_fd_sc_hd:
sky130_fd_sc_hs, the same cell names under another library prefix. hulvet is one library
whose every tool finds its cells as `hu_*`, so the speed cells take the library tag after
the prefix: `hu_hs_inv_1` is hu_inv_1 of the speed flavour, as `sky130_fd_sc_hs__inv_1` is
`sky130_fd_sc_hd__inv_1`'s. They keep the twin's function, pins, pin plan and sites (a
placer swaps one for the other) and their record names the twin (`hvt_twin`). Each has its
lab (`inv_hs`, `buf_hs`, `tg_mux_hs`, `tg_mux2_hs`, `xor3_hs`), broken answers and every view.

Devices: pfet_01v8 (standard Vt) instead of pfet_01v8_hvt, nfet_01v8 as everywhere. The
template's hvtp band runs in every cell up to the nwell seam; a speed cell keeps hvtp only
as a bar across that seam (2.19 to 2.57) and as the band's full height in 0.38 um strips at
both edges, with every pfet gate 0.18 clear of both (tech/template.tcl says why each number;
the library and seams jobs prove it against every neighbour). The pfet therefore ends at
y 2.01: 0.65 um per finger at most (hvt: 0.785). The speed cells are 7-9% faster at tt and
9-13% at ss; the inverter and buffer leak 74 times more at tt, the XOR 62 times, the TG
muxes 1.5-2.2 times (reports/speed.md), so the block flow never picks them unless a design asks (block/synth.tcl's dont_use, block/platform.tcl's resizer list). No lvt device
fits the template (lvtn.9, poly.1b and the models' bins: tech/template.tcl, reports/speed.md).
hu_fa_tg_1 has no speed variant yet: its inverters' input strips run up to y 1.665, where a
speed pfet's rail strap (from 1.70) leaves no li.3 space, so its plan needs redrawing.

## Known tool facts we work around

- Magic 8.3.629 `property MASKHINTS_*` drops its value: `hu::finish` writes the implant
  and areaid.standardc hints into the saved `.mag`.
- Magic 8.3.629 shrinks a label that no one layer covers whole (a contact stacked on
  another contact under it, as where a via sits on a diffusion contact) to a plain-li1
  corner of its box, silently, and `lef write` makes the port from the label:
  hu_dlxtp_pulse_1's Q became a 0.04 um LEF port off its record point (issue 20).
  `hu::pin` labels sticky (`label NAME c -locali`), which Magic leaves as drawn; a
  student's label drawn in Magic is judged by the pin check as it was saved.
- Magic's `extresist` counts port nets' coupling capacitance twice (Magic issue #550):
  `lib/check/ext.tcl` keeps its R network and scales each net's substrate capacitance so the
  net's total equals a C-only extraction of the same layout.
- Magic's extraction is not repeatable as it stands: `ext2spice` writes the same coupling
  capacitors in another order from run to run (enough to move an internal-power entry of a
  Liberty table by 1e-3), and `extresist` walks tables keyed by memory addresses, so a large
  block's R network changes (hu_ccs16: 8258 to 8268 resistors, its worst case 3e-4).
  `lib/check/ext.tcl` sorts the capacitors and runs Magic with address randomization off
  (`setarch -R`), a fixed environment and the script and layout in a folder whose path has a
  fixed length: two checkouts in folders of different lengths give byte-identical netlists.
- OpenROAD's detailed router reaches an li1 pin only through a via whose met1 pad (0.29 x 0.23,
  either way round) keeps met1.2 from the cell's other met1 and from which a met1 wire can leave
  0.42 in some direction (FlexPA); where none fits it stops (DRT-0073, "No access point").
  Nine issue-14 cells had such a pin, each hemmed in by the cell's own met1 (issue 19). The pin
  check (`lib/check/pins.tcl` pin_access, part of "pins on the plan" in every `hulvet check`
  and make test's `pin-plan` job, with met1 drawn beside hu_inv_1's A as its damage) tries that
  via at the points the router tries (y on a met1 track or half track, a pin rectangle's centre
  or edges; x anywhere across it), clear of the cell's other li1, mcon and met1, with a way
  out; on the old cells it named exactly those nine pins. What it does not judge is two
  neighbouring pins' vias together: with the first redraw, hu_nor3_1 found no access pattern
  (DRT-0085) and hu_and3_1, hu_or3_1, hu_a21oi_1, hu_nand2_2, hu_nor2_2 and hu_o21ai_1 were
  left with a met1 violation or short between two of their pins' routes in some placements;
  make test's block of every row cell (block/allcells.tcl) is what catches that. The nine
  now keep met1 of other nets away from their input pads: the way across the contact row
  climbs at the cell's edge (hu_nand3_1) or on met2 (hu::riser2: nor3, and3, or3; a21oi and
  o21ai's Y; nand2_2 and nor2_2 join their B pads on met2), and hu_xnor2_1's Y has met1 of
  its own. A probe block of 33 instances of the nine routed with 0 violations, and so does
  make test's allcells block. **Not met: synthesized blocks.** The lab design
  block/designs/counter.v, synthesized with the nine allowed, kept 27 routing violations
  after 64 passes, most over nor3, o21ai and nand3 (met2 inside a cell is where the router
  lifts its wires off the pins beside it). `block/pin_access.tcl` keeps the nine out of
  synthesis and the resizer until a synthesized design routes clean with them (UNMET.md).
- Magic's `lef write` writes no cut layers: block/lef_cuts.py adds each cell's mcon and via1
  cuts to the block flow's LEF as OBS (without the via1 cuts the router dropped a via1 half
  on the one that joins hu_dlxtp_pulse_1's Q on met2: via.1a).
