# Lab tie: the reference's figures, measured from cells/hu_tie_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:tie).
set reference {
    measured figures_tt.txt
    figures {ok 1 bad {} leak_pw 5.0740739999999996e-5}
    areas {hu_tie_1 4.3792}
}
