# Lab pulse_latch: the reference's figures, measured from cells/hu_pgen_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:pulse_latch).
set reference {
    measured pulse_figures.txt
    figures {tt_025C_1v80 {ok 1 bad {} h0_fj 116.41720668750001 h0_cell_fj 63.93487500000001 h1_fj 116.6907954375 h1_cell_fj 63.6789375 e50_fj 134.15796 e50_cell_fj 74.1594375 e0_fj 116.5540010625 e0_cell_fj 63.80690625000001 clkq_ps 403.39154999999994} ss_100C_1v60 {ok 1 bad {} held_ns 1000 lost_ns {} fmin_mhz 1.0} margin {PASS {pulse at ss_100C_1v60 373 ps (peak 1.64 V), latch written by >= 170 ps: ratio 2.19, needs >= 1.50} {tt_025C_1v80 {width_ps 218.4734 peak_v 1.82477 delay_ps 134.8100000000003} ss_100C_1v60 {width_ps 372.5915 peak_v 1.644385 delay_ps 217.9900000000004} min_write_ps 170}}}
    areas {hu_pgen_1 15.3272 hu_dlxtp_pulse_1 13.1376}
}
