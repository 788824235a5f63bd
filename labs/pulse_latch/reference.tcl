# Lab pulse_latch: the reference's figures, measured from cells/hu_pgen_1/layout.tcl
# by `make references` (lib/hulvet/reference.tcl). A hand-out (make handout) grades
# against them; make test re-measures the reference and compares (job ref:pulse_latch).
set reference {
    measured pulse_figures.txt
    figures {tt_025C_1v80 {ok 1 bad {} q_samples {0.9 1.799978 x 2.9 1.800024 1 4.9 1.215997e-8 0 6.9 2.535007e-9 0 8.9 1.799808 1 10.9 1.800024 1 12.9 2.534965e-9 0 20.9 1.8 1 22.9 1.800024 1 24.9 1.327363e-8 0 32.9 2.452496e-9 0 34.9 1.799808 1 36.9 1.800021 1 38.9 1.327363e-8 0 40.9 2.570536e-9 0 42.9 1.799831 1 44.8 1.54933e-8 0} h0_fj 116.41720668750001 h0_cell_fj 63.93487500000001 h1_fj 116.6907954375 h1_cell_fj 63.6789375 e50_fj 134.15796 e50_cell_fj 74.1594375 e0_fj 116.5540010625 e0_cell_fj 63.80690625000001 clkq_ps 403.39154999999994} ss_100C_1v60 {ok 1 bad {} q_samples {0.9 1.599928 x 2.9 1.600213 1 4.9 8.082184e-6 0 6.9 -1.865407e-6 0 8.9 1.592171 1 10.9 1.600229 1 12.9 -3.950312e-6 0 20.9 1.599984 1 22.9 1.600229 1 24.9 8.081395e-6 0 32.9 -1.568815e-6 0 34.9 1.592171 1 36.9 1.600217 1 38.9 8.12974e-6 0 40.9 -3.0594e-6 0 42.9 1.59193 1 44.8 -1.908489e-6 0} held_ns 1000 lost_ns {} fmin_mhz 1.0} margin {PASS {pulse at ss_100C_1v60 373 ps (peak 1.64 V), latch written by >= 170 ps: ratio 2.19, needs >= 1.50} {tt_025C_1v80 {width_ps 218.4734 peak_v 1.82477 delay_ps 134.8100000000003} ss_100C_1v60 {width_ps 372.5915 peak_v 1.644385 delay_ps 217.9900000000004} min_write_ps 170}}}
    areas {hu_pgen_1 15.3272 hu_dlxtp_pulse_1 13.1376}
}
