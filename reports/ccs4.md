# Lab ccs4: the 4-bit CCS slice, measured

Written by `tclsh lib/check/slice.tcl --report` (2026-12-16 06:42 UTC).

Bench (labs/ccs4/bench.tcl): every output loaded with 4 fF, inputs ideal PWL with 0.05 ns 10-90% edges; worst case A=F B=1 CIN=0 and its reverse (B0 toggles), period T = 8 ns (one rise and one fall); tp = (tPLH + tPHL)/2 (eq. 26), Pav = VDD/T * integral of the slice's supply current over T (eq. 27), PDP = Pav*tp (eq. 28), EDP = PDP*tp (eq. 29). tp of an adder is the larger of COUT's (B0 edge to COUT) and the slowest sum's (B0 edge to that sum). tt = tt models, 25 C, 1.80 V (the 1.8 V figures); ss = ss models, 100 C, at its own corner voltage 1.60 V.

- ours: hu_ccs4 (hu_ccs4_pex.spice)
- kit: kit_ccs4.spice, sky130_fd_sc_hd schematic cells (the kit's plain netlists: no wiring, no layout parasitics, not even junction areas; FIELD_NOTES: they run 25-35% faster than the kit's Liberty)

| adder | corner | VDD V | tPLH ps | tPHL ps | tp ps (output) | COUT tp ps | slowest sum tp ps | E/cycle fJ | Pav uW | PDP J | EDP Js |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ours | tt_025C_1v80 | 1.80 | 1025.1 | 1153.3 | 1089.2 (S3) | 1074.4 | 1089.2 (S3) | 515.6 | 64.45 | 7.020e-14 | 7.647e-23 |
| ours | ss_100C_1v60 | 1.60 | 1683.7 | 1990.3 | 1837.0 (S3) | 1796.8 | 1837.0 (S3) | 410.3 | 51.29 | 9.422e-14 | 1.731e-22 |
| kit | tt_025C_1v80 | 1.80 | 472.4 | 941.1 | 706.8 (COUT) | 706.8 | 705.8 (S3) | 359.8 | 44.97 | 3.178e-14 | 2.246e-23 |
| kit | ss_100C_1v60 | 1.60 | 774.8 | 1575.5 | 1175.2 (COUT) | 1175.2 | 1160.4 (S3) | 281.7 | 35.21 | 4.138e-14 | 4.863e-23 |

| adder | area um2 (cells) | lowest supply V (tt, 25 C) | function tt | function ss |
|---|---|---|---|---|
| ours | 319.68 (layout 33.580 x 9.520 um); cells alone 279.17 (23 cells) | 0.7 | PASS, 512 steps (512 vectors) at 2.5 ns, 64 s | PASS, 384 steps (228 vectors) at 4 ns, 56 s |
| kit | 262.75 (23 cells) | 0.7 | PASS, 512 steps (512 vectors) at 2.5 ns, 30 s | PASS, 384 steps (228 vectors) at 4 ns, 28 s |

Our cells' areas: sum of their LEF widths x 2.38 um rows; the kit's: sum of widths x 2.72 um rows (kit LEF).
Lowest supply: VDD from 1.8 V down in 0.1 V steps, tt models, 25 C, 1000 ns per vector, every output within 10% of its rail.

## The document's 0.18 um figures (context only: another process, schematic/C-only extraction, unknown load and period)

Quoted from shared/docs/ccs_tg_adder_4bit.txt:

- line 571: `Worst Case Delay	0.50 ns(4-bit), 1.10 ns(16-bit), and 1.22 ns(32-bit)`
- line 572: `Power Consumption	37 μW (4-bit), 110 μW (16-bit) and 197 μW (32-bit)`
- line 573: `Lowest Voltage Supply	0.8 V`
- line 574: `Area	820 μm (4-bit), 3150 μm (16-bit), and 6500 μm (32-bit)`
- line 604: `Supply (V)	4-bit CCS Adder				32-bit CCS Adder`
- line 606: `1.8	463	34.1	1.57883	0.730998	1.22	177	2.1594	2.634468`
- line 608: `1.6	538	26.4	1.42032	0.764132	1.41	135	1.9035	2.683935`
- line 616: `0.8	2830	6.0	1.698	4.80534	6.76	28	1.8928	12.79533`
- line 618: `Table 5: Simulation results.`

(Table 5's Power column is in uW: 34.1 uW x 463 ps = 1.579e-14 J, its PD column.)

## Run times (wall, one ngspice session each)

- ours tt_025C_1v80: function 64.3 s, worst case 7.5 s
- ours ss_100C_1v60: function 56.4 s, worst case 7.4 s
- ours lowest-supply sweep (16 supplies): 68.0 s
- kit tt_025C_1v80: function 30.3 s, worst case 4.7 s
- kit ss_100C_1v60: function 27.8 s, worst case 4.7 s
- kit lowest-supply sweep (16 supplies): 30.9 s
