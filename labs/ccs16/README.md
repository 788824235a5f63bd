# Lab ccs16: the 16-bit CCS adder

The document's 16-bit adder (shared/docs/ccs_tg_adder_4bit.txt section 4.7 and
figure 9): four 4-bit slices "cascaded ... connecting their Cout and Cin lines
together". cells/hu_ccs16: `layout.tcl` places four hu_ccs4 slices one above
the other, `hu_ccs16.spice` is the hand-written schematic (four hu_ccs4
instances, each COUT the next CIN), `hu_ccs16.v` the function. The bench is
lib/check/slice.tcl (as for ccs4, any width of 4-bit slices); its numbers are
in `bench.tcl` here; `kit_ccs16.spice` is the same 16-bit adder of kit cells
(four labs/ccs4/kit_ccs4.spice slices).

The student's task: `hulvet start ccs16` gives the adder's ports (the pin
plan `pins.txt`: bit 4s+i at slice s's pin i raised by 9.52 s) and the built
slice with its cells; the student places the four slices so that rails,
wells, implants and the carries join by abutment. `hulvet check ccs16`
grades it as ccs4: pins, Magic DRC and the kit deck (the adder alone and two
stacked: 32 bits), extraction with R and C, LVS slice by slice and cell by
cell with sizes, function at tt and ss on the R+C extraction, and the worst
case A=FFFF B=0001 CIN=0 within 10% of the reference's delay and energy.

    tclsh lib/check/slice.tcl NETLIST hu_ccs16 cells/hu_ccs16/hu_ccs16.v CORNER [--vectors lean|lean-carry]   # function
    tclsh lib/check/slice.tcl NETLIST hu_ccs16 cells/hu_ccs16/hu_ccs16.v CORNER --worst
    tclsh lib/check/slice.tcl NETLIST hu_ccs16 cells/hu_ccs16/hu_ccs16.v CORNER --settle
    make report        # reports/ccs16.md (with reports/ccs4.md)

## Vectors: lean, and what they still cover

A 16-bit adder has 2^33 input vectors; Icarus gives the expected outputs of
the vectors used only (lib/check/truth.tcl `truth_vectors`). Every step is
checked on all 17 outputs, within 5% of the rail at 98% of the step. The sets
(lib/check/slice.tcl `slice_lean_abc`, F = FFFF):

| steps | what switches |
|---|---|
| 0+0, F+0, F+1, F+0 | the worst case both ways: bit 0's generate ripples through all 16 bits (slice 0's C0 chain, then slices 1-3 through their carry selects) |
| F+0 CIN 1, CIN 0 | the full ripple from CIN both ways: every slice's carry in toggles, so all 16 CCS muxes switch between their C0 and C1 chains |
| 0+F CIN 1, CIN 0 | every A and B input switches; the carry falls from CIN through B's propagates |
| AAAA+AAAA, 5555+5555+1, 0+0 | a generate at every odd, then every even bit (every AND gate, and the OR gates off) |

tt runs all of them (`lean`, 11 steps); ss the first two rows (`lean-carry`,
6 steps), as ccs4 runs only its carry set at ss.

What they cover: every slice's carry select switches both ways (the CIN ripple
and the worst case: slices 1-3 see their carry in rise and fall); the full
16-bit ripple both ways, from CIN and from bit 0's generate (the worst case,
A=FFFF B=0001 CIN=0, is a step of both sets). Slice 0's C0 chain ripples
(the generate at bit 0); the C0 and C1 chains of slices 1-3 are checked holding
both of their values (C0 = 0 and C1 = 1 while every bit propagates, with the
slice's carry in at 0 and at 1, so a chain that does not hold its value gives a
wrong sum), not rippling. A set that also ripples each slice's own chains
(F + 1<<4s and back; FFFF - 1<<4s with CIN=1 and back: 27 steps at tt, 21 at
ss) passes on the reference too (tt and ss, 76 CPU s each) but took the lab's
make test jobs to about 12 CPU minutes; cut to stay near 6 (brief of issue 16).

## Numbers (bench.tcl)

- Load 4 fF on every output, inputs ideal PWL with 0.05 ns 10-90% edges, as ccs4.
- Periods from `--settle` on the reference's extraction (the 27 steps of the
  longer set above, 12 ns probe): slowest 3.733 ns at tt (S15, A=FFFE B=0 CIN=1 after A=FFFF B=0
  CIN=1: slice 0's C1 chain falls and the carry change runs through all
  slices), 5.741 ns at ss (COUT, the worst case A=FFFF B=0001 CIN=0). Periods
  5.5 ns (tt) and 8 ns (ss), read at 98%: 1.47x and 1.39x, as ccs4 keeps about 1.4x.
- Worst case: B0 toggles with A=FFFF, CIN=0; each half T/2 = 8 ns (the ss
  period: the worst case is the slowest vector at ss), T = 16 ns.
- Run under lab ccs4's simulator settings (fn_reltol 1e-3, fn_chgtol 1e-13,
  tmax 0.2 ns, rshunt 1e12); the worst case with a 0.05 ns step bound
  (bench.tcl: 0.01 ns read tp 13 ps lower, 0.46%, at 3.7x the CPU).

## Cost (make test jobs, CPU s: `taskset -c 2-7 tclsh tests/run.tcl --job NAME`, machine at load 30+)

| job | CPU s |
|---|---|
| ref:ccs16 (build, extraction with R and C: 8268 R, 5910 C, the reference's worst case) | 31 |
| flow:ccs16 (start; the untouched skeleton, not simulated; the reference at 100/100) | 112 |
| case:ccs16:carry_link_cut.mag | 99 |
| case:ccs16:met3_seam_spacing.mag | 104 |
| cdl:hu_ccs16 | 5 |
| all | 351 (5.9 min) |

A check of the reference (`taskset -c 6,7 bin/hulvet check ccs16 --file
build/cells/hu_ccs16/hu_ccs16.mag`): 102 CPU s, 163 s wall on 2 loaded cores:
function tt 31, ss 22 and the worst case 30 CPU s side by side; Magic DRC
6, KLayout 5, extraction 8.
