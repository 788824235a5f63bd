# Sizings of lab ccs_sweep: name {CLA CCS}, each mux {NF WP}: NF fingers per
# transmission gate, each finger a 0.42 um nfet and a WP um pfet (0.42, or up to
# 0.575: the widest the hu_mux2_tg_2 frame allows; README.md says why the nfet
# stays 0.42). CCS "lib": the library's own slice (hu_mux2_tg_2 / hu_mux2_tg_1).
# The student edits this list; lab ccs_sweep grades the table it produces.
set ::sw::variants {
    e1    {{1 0.42}  {1 0.42}}
    e1p   {{1 0.575} {1 0.575}}
    e2    {{2 0.42}  {2 0.42}}
    e2p   {{2 0.575} {2 0.575}}
    e4    {{4 0.42}  {4 0.42}}
    c2s1  {{2 0.42}  {1 0.42}}
    c2ps1 {{2 0.575} {1 0.42}}
    c3s1  {{3 0.42}  {1 0.42}}
    c4s1  {{4 0.42}  {1 0.42}}
    c4s2  {{4 0.42}  {2 0.42}}
    c1s2  {{1 0.42}  {2 0.42}}
    lib   {{2 0.42}  lib}
}
