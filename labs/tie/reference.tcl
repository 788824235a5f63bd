# Lab tie: the reference's figures, measured from cells/hu_tie_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:tie).
set reference {
    measured figures_tt.txt
    figures {ok 1 bad {} leak_pw 0.00019593720000000002}
    areas {hu_tie_1 3.2844}
}
