# Lab ccs4: the bench of the 4-bit CCS slice hu_ccs4

The slice (cells/hu_ccs4: schematic hu_ccs4.spice, function hu_ccs4.v) is the
document's 4-bit transmission-gate conditional carry-select adder
(shared/docs/ccs_tg_adder_4bit.txt section 2.3): 4 AND/OR half adders, 6 CLA
muxes, 4 CCS muxes with their select buffer, 4 three-input XORs. Its bench is
`lib/check/slice.tcl`; its numbers are in `bench.tcl` here; the kit-cell
adder it is compared with is `kit_ccs4.spice` here. (lab.tcl is the
integrator's.)

    tclsh lib/check/slice.tcl NETLIST CELL VERILOG CORNER [--vectors all|carry|lean] # function
    tclsh lib/check/slice.tcl NETLIST CELL VERILOG CORNER --worst                 # eq. 26-29
    tclsh lib/check/slice.tcl NETLIST CELL VERILOG tt_025C_1v80 --vmin            # lowest supply
    tclsh lib/check/slice.tcl NETLIST CELL VERILOG CORNER --settle                # sets period_ns
    tclsh lib/check/slice.tcl --standin SCHEMATIC OUT [PEXROOT]                    # stand-in netlist
    tclsh lib/check/slice.tcl --report OURS KIT VERILOG [reports/ccs4.md] [STANDIN] # the report

NETLIST is any file holding `.subckt CELL` with the slice's pins (by name, any
order): the extracted slice `build/cells/hu_ccs4/hu_ccs4_pex.spice`, the
stand-in, or `labs/ccs4/kit_ccs4.spice` (CELL kit_ccs4; it is checked against
hu_ccs4.v, the only module of that file). A netlist that uses
sky130_fd_sc_hd cells gets the kit's spice library included by path at run
time (`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`),
never copied. Each ngspice run is one session (models loaded once) in its own
folder `build/slice/NETLIST_WHAT_CORNER.PID`, so runs may go in parallel.
The procs (`::hv::slice_function`, `slice_worst`, `slice_vmin`, `slice_settle`,
`slice_cell_area`, `slice_report`) can be sourced by a lab.

## What is measured

Expected outputs come from Icarus on hu_ccs4.v (lib/check/truth.tcl), never
typed. Vector k sets the Verilog inputs in sorted order (A0..A3, B0..B3, CIN)
to the bits of k.

- **Inputs**: ideal PWL sources with 0.05 ns 10-90% edges, as in every cell
  lab. The supply current measured is the slice's alone (input charge comes
  from the sources).
- **Load**: 4 fF on every output, one hu_xor3_tg_1 input's worth (its Liberty:
  A 3.75 fF, C 3.62 fF at tt): COUT goes on to the next slice's sum XOR and CCS
  selects (through their buffer), a sum to a register or the next block.
- **Function**: every output is a TG node, so it must come within 5% of its
  rail (the one Icarus gives for that vector) at 98% of each step.
  - tt (1.80 V, 25 C): all 512 vectors in one transient, 2.5 ns each.
  - ss (1.60 V, 100 C): the carry set, 4 ns each: every vector whose carry
    ripples through at least 2 bits (128 vectors; the carry made by CIN or a
    generate bit then passes at least two propagate bits; A=F B=1 CIN=0, the
    worst case, is one of them), each entered from and left back to its
    predecessor (the same vector with the carry's source switched off: CIN=0,
    or the generate bit's B cleared, or its A and B both when a lower carry
    still reaches it), so every ripple happens rising and falling. Vectors
    that share a predecessor follow one another (pred, v1, pred, v2, pred,
    ...): every pred -> v and v -> pred transition is there in 356 steps
    (384 when each vector had its own pred, v, pred), 228 distinct vectors.
  - No per-vector leakage copies (sim.tcl's copy per vector would be 512
    slices); only the outputs, inputs and supply current are saved; KLU solver
    (`.option klu`: half the matrix factor time, same answers); chgtol 1e-13
    (bench.tcl `fn_chgtol`: 9% fewer Newton iterations, settled values within
    1.8 mV); `.option rshunt=1e12` on every run, so a net with no DC path (a
    floating scrap of metal) no longer makes the operating point singular and
    voids the run (settled values move by 2 uV). A run that still ends early
    names ngspice's own error from its log (`build/slice/.../bench_*.log`).
  - `hulvet check` runs the tt and ss function sessions and the worst case
    side by side, each its own process and one ngspice session (the models
    loaded once per session), as many at once as there are cores
    (`slice_parallel`).
  - Periods measured (`--settle`: all 512 vectors at a long probe period, the
    last crossing into the 5% band after each step's edge). Extracted slice
    (build/cells/hu_ccs4/hu_ccs4_pex.spice as of 05:43 UTC, 33.58 x 9.52 um):
    slowest 1.771 ns at tt (COUT, A=5 B=B CIN=0 after A=4 B=B CIN=0), 2.800 ns
    at ss (COUT, the worst case A=F B=1 CIN=0 after A=E B=1 CIN=0). 2.5 ns and
    4 ns, read at 98%, leave 1.38x and 1.40x. The stand-in settles in 1.443 /
    2.190 ns, the kit adder in 1.060 / 1.760 ns. When the layout changes,
    re-run `--settle` on its extraction and keep about 1.4x.
- **Worst case** (eq. 26-29): A=F, CIN=0, B0 toggles: A=F B=0 -> A=F B=1 (COUT
  rises, every sum falls) and back, each half T/2 = 4 ns (the ss step: the
  worst case is the slowest vector at ss), T = 8 ns.
  tPLH/tPHL are 50% of B0 to the last 50% crossing of the output in that half;
  tp = (tPLH + tPHL)/2 for COUT (B0 edge to COUT) and for the slowest sum (B0
  edge to it; S3 so far); the slice's tp is the larger. Pav = VDD/T * integral
  of the supply current over T (one rise and one fall); PDP = Pav*tp, EDP =
  PDP*tp; the energy per cycle Pav*T is reported too (it does not depend on
  T). tt gives the 1.8 V figures; ss is reported at its own corner voltage,
  1.60 V (and 100 C), and labelled so. The outputs must also settle within 5%.
- **Lowest supply**: tt models, 25 C, VDD from 1.8 V down in 0.1 V steps
  (`alterparam vdd` + `reset` in one session; the inputs scale with VDD) on 14
  steps: the worst case and its reverse, the CIN ripple (A=F B=0 CIN=1) and
  a few other carry vectors. A supply works when every output at the end of
  every step is within 10% of its rail; the answer is the last supply of the
  unbroken run from 1.8 V down. Near threshold that depends on the time
  allowed, so it is stated: 1 us per vector. Measured on the stand-in:
  20 ns -> 1.0 V, 200 ns -> 0.8 V, 1 us -> 0.7 V, 10 us -> 0.6 V.
- **Area**: ours from the slice's LEF when it lies beside the extracted netlist
  (33.58 x 9.52 = 319.68 um2 now), and the sum of its cells' LEF widths x
  2.38 um (117.3 um of cells: 279.17 um2); the kit adder's as the sum of its
  cells' widths from the kit LEF x 2.72 um rows (and2_1 and or2_1 2.30, mux2_1
  4.14, xor3_1 8.74, buf_2 1.84: 96.6 um, 262.75 um2).

## The kit comparison

`kit_ccs4.spice` is the same architecture from sky130_fd_sc_hd cells, written
by hand: and2_1 x4, or2_1 x4, mux2_1 x10 (6 CLA + 4 CCS), xor3_1 x4, buf_2 for
the CCS selects, bodies on the rails. The kit's plain netlists are schematics
(no wiring, no layout parasitics, not even junction areas; FIELD_NOTES: they
run 25-35% faster than the kit's Liberty), so the like-for-like comparison is
with our slice as a schematic whose every cell is its own extracted R+C
netlist (the stand-in), and the extracted slice adds its wiring on top of that.

## Checking that it can fail

A copy of the schematic with XCCS1's data inputs swapped (C11 C01 instead of
C01 C11), bound to the same extracted cells, FAILS the tt function check with
128 wrong outputs: C1 then picks the CIN=1 candidate when CIN=0 and the
reverse, and it feeds only SUM2, so S2 is wrong in every vector where bit 1's
carry depends on CIN (C01 != C11), and nowhere else.

## Run times (wall, one ngspice session each, one thread, machine lightly loaded)

| netlist | function tt (512 x 2.5 ns) | function ss (384 x 4 ns) | worst case tt / ss | supply sweep (16 x 14 us) |
|---|---|---|---|---|
| extracted slice (build/cells/hu_ccs4/hu_ccs4_pex.spice of 05:43: 228 devices, 2232 R) | 95 s | 69 s | 9 / 10 s | 87 s |
| stand-in | 46 s | 42 s | 8 / 7 s | 51 s |
| kit adder | 41 s | 37 s | 7 / 5 s | 35 s |

The whole `--report` with all three netlists took 9.2 min; with the extracted
slice and the kit only, about 6 min. With reltol 1e-4 the extracted tt
function run took 182 s (the factor time of the 2232-resistor matrix
dominates: 88k factorizations), hence fn_reltol 1e-3 (91 s alone). Under a
load of 20+ on 8 cores the function runs took 7 min each.
