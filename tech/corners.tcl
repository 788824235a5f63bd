# Process/voltage/temperature corners: one line each.
#   corners        graded in every lab, characterized into the committed Liberty
#   extra_corners  characterized by `make corners` into build/corners/ (one line
#                  adds a corner; moving a line up makes it graded and committed)
# window: how much longer than at the graded corners a characterization lets an
# edge run (default 1). At ss_n40C_1v60 the hvt pull-ups are cold and slow: the
# top-load rise of hu_a22oi_1 takes 7.1 ns (20-80%) against 5.1 ns at
# ss_100C_1v60, and hu_a21oi_1's did not finish inside the graded window.
namespace eval ::T {
    variable corners {
        tt_025C_1v80 {lib tt temp 25  vdd 1.80}
        ss_100C_1v60 {lib ss temp 100 vdd 1.60}
    }
    variable extra_corners {
        ff_n40C_1v95 {lib ff temp -40 vdd 1.95}
        ss_n40C_1v60 {lib ss temp -40 vdd 1.60 window 2.0}
        ff_100C_1v95 {lib ff temp 100 vdd 1.95}
    }
    # OpenSTA of a routed block at every corner (block/sta.tcl, make -f block/Makefile
    # sta-corners): what each corner signs off; the rest of it is reported only.
    #   setup  at tt: a block's period is its tt figure, as every lab grades delay at
    #          tt; the slow corners' setup slack is their minimum period, reported
    #   hold   at every corner: a hold violation fails at any clock period, and the
    #          fast corners (short clock-to-Q, fast data) are where it bites
    #   limits max slew and max capacitance against each corner's Liberty: beyond
    #          them the tables are extrapolated, so no corner's figure would hold
    variable sta_signoff {
        tt_025C_1v80 {setup hold limits}
        ss_100C_1v60 {hold limits}
        ff_n40C_1v95 {hold limits}
        ss_n40C_1v60 {hold limits}
        ff_100C_1v95 {hold limits}
    }
}
