# Lab ccs16: the 16-bit CCS adder (4 4-bit slices chained, ccs_tg_adder_4bit section 4.7), measured

Written by `tclsh lib/check/slice.tcl --report` (2026-12-16 19:02 UTC).

Bench (labs/ccs16/bench.tcl): every output loaded with 4 fF, inputs ideal PWL with 0.05 ns 10-90% edges; worst case A=FFFF B=1 CIN=0 and its reverse (B0 toggles), period T = 16 ns (one rise and one fall); tp = (tPLH + tPHL)/2 (eq. 26), Pav = VDD/T * integral of the adder's supply current over T (eq. 27), PDP = Pav*tp (eq. 28), EDP = PDP*tp (eq. 29). tp of an adder is the larger of COUT's (B0 edge to COUT) and the slowest sum's (B0 edge to that sum). tt = tt models, 25 C, 1.80 V (the 1.8 V figures); ss = ss models, 100 C, at its own corner voltage 1.60 V.

- ours: hu_ccs16 (hu_ccs16_pex.spice)
- kit: kit_ccs16.spice, sky130_fd_sc_hd schematic cells (the kit's plain netlists: no wiring, no layout parasitics, not even junction areas; FIELD_NOTES: they run 25-35% faster than the kit's Liberty)

| adder | corner | VDD V | tPLH ps | tPHL ps | tp ps (output) | COUT tp ps | slowest sum tp ps | E/cycle fJ | Pav uW | PDP J | EDP Js |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ours | tt_025C_1v80 | 1.80 | 2627.0 | 3056.6 | 2841.8 (S15) | 2566.5 | 2841.8 (S15) | 1800.0 | 112.50 | 3.197e-13 | 9.085e-22 |
| ours | ss_100C_1v60 | 1.60 | 4288.7 | 5264.8 | 4776.7 (S15) | 4297.2 | 4776.7 (S15) | 1427.7 | 89.23 | 4.262e-13 | 2.036e-21 |
| kit | tt_025C_1v80 | 1.80 | 2075.1 | 1250.7 | 1662.9 (S13) | 1529.6 | 1662.9 (S13) | 1301.4 | 81.34 | 1.353e-13 | 2.249e-22 |
| kit | ss_100C_1v60 | 1.60 | 3410.0 | 2024.5 | 2717.2 (S13) | 2503.0 | 2717.2 (S13) | 1010.5 | 63.16 | 1.716e-13 | 4.663e-22 |

| adder | area um2 (cells) | lowest supply V (tt, 25 C) | function tt | function ss |
|---|---|---|---|---|
| ours | 1278.73 (layout 33.580 x 38.080 um); cells alone 1116.70 (92 cells) | 0.8 | PASS, 11 steps (8 vectors) at 5.5 ns, 193 s | PASS, 6 steps (4 vectors) at 8 ns, 145 s |
| kit | 1051.01 (92 cells) | 0.7 | PASS, 11 steps (8 vectors) at 5.5 ns, 130 s | PASS, 6 steps (4 vectors) at 8 ns, 118 s |

Our cells' areas: sum of their LEF widths x 2.38 um rows; the kit's: sum of widths x 2.72 um rows (kit LEF).
Lowest supply: VDD from 1.8 V down in 0.1 V steps, tt models, 25 C, 1000 ns per vector, every output within 10% of its rail.

## The document's 0.18 um figures (context only: another process, schematic/C-only extraction, unknown load and period)

Quoted from shared/docs/ccs_tg_adder_4bit.txt:

- line 546: `4.7 Entire 16-bit Layout`
- line 548: `The 16-bit layout can easily be formed just by cascading the 4-bit modules together and connecting their C_{out} and C_{in} lines together. This can be done by simply copying and pasting. This makes it easy for designers to make higher-bit layouts. The entire 16-bit layout is shown in Figure 20.`
- line 571: `Worst Case Delay	0.50 ns(4-bit), 1.10 ns(16-bit), and 1.22 ns(32-bit)`
- line 572: `Power Consumption	37 μW (4-bit), 110 μW (16-bit) and 197 μW (32-bit)`
- line 574: `Area	820 μm (4-bit), 3150 μm (16-bit), and 6500 μm (32-bit)`
- line 570: `Supply Voltage	1.8 V`
- line 576: `The worst-case delay happens when one input of the adder is all ones and another input's least significant bit is one (for example, in the 16-bit case, A = 0xFFFF, B = 0x0001, C = '0') so that the input carry needs to propagate through all stages of the adder. With 0.18 μm technology under supply voltage of 1.8 V, the worst delay for the 4-bit, 16-bit, and 32-bit adders (with output buffered) a...`

(The document gives the 16-bit adder's worst delay, power and area only: no PDP or EDP, no period or load. Its power is the 16-bit figure of Table 4, in uW; PDP = Pav x tp of its own figures would be 110 uW x 1.10 ns = 1.21e-13 J, EDP 1.33e-22 Js, computed here from the quoted lines, not given there.)

## Run times (wall, one ngspice session each)

- ours tt_025C_1v80: function 192.9 s, worst case 208.1 s
- ours ss_100C_1v60: function 145.2 s, worst case 197.7 s
- ours lowest-supply sweep (16 supplies): 1543.3 s
- kit tt_025C_1v80: function 130.2 s, worst case 139.4 s
- kit ss_100C_1v60: function 118.1 s, worst case 135.8 s
- kit lowest-supply sweep (16 supplies): 515.9 s
