# specify: a hand-made Liberty for the specify writer and check

`hu_when_2__tt_025C_1v80.lib` (written by hand, no cell of the library) splits each arc of
`hu_when_2` into two timing groups by input state (`when`), as the logic cells' Liberty may,
on a slew index without 0.053 ns: slews 0.03 and 0.08 ns, loads 0.001 and 0.011 pF. At the
specify point (0.053 ns, 5 fF) the bilinear weights are t = (0.053 - 0.03) / 0.05 = 0.46 and
u = (0.005 - 0.001) / 0.01 = 0.4; each table below is a + b t + c u, so its value is exact.

| arc | group | cell_rise | cell_fall |
|---|---|---|---|
| A -> Y | when B, positive_unate | 0.10 + 0.1 t + 0.1 u = 0.1860 | 0.05 + 0.02 t + 0.1 u = 0.0992 |
| A -> Y | when !B, negative_unate | 0.12 + 0.02 t + 0.04 u = 0.1452 | 0.08 + 0.02 t + 0.1 u = 0.1292 |
| B -> Y | when A, negative_unate | 0.2 + 0.1 t + 0.1 u = 0.2860 | 0.1 |
| B -> Y | when !A, negative_unate | 0.1 | 0.06 + 0.02 t + 0.1 u = 0.1092 |

The specify line of an arc takes the largest of its groups for each edge, and `*>` where
the senses differ: `(A *> Y) = (0.1860, 0.1292)` (rise from one group, fall from the other),
`(B => Y) = (0.2860, 0.1092)`; `hu_when_2.v` holds them. make test's job `specify` requires
the writer (`::hv::specify_from_lib`) to write exactly these lines and the check
(lib/check/specify.tcl) to pass them, and to fail the block where one group alone is read
(the first, or the smaller of each edge).
