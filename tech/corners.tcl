# Process/voltage/temperature corners: one line each.
#   corners        graded in every lab, characterized into the committed Liberty
#   extra_corners  characterized by `make corners` into build/corners/ (one line
#                  adds a corner; moving a line up makes it graded and committed)
namespace eval ::T {
    variable corners {
        tt_025C_1v80 {lib tt temp 25  vdd 1.80}
        ss_100C_1v60 {lib ss temp 100 vdd 1.60}
    }
    variable extra_corners {
        ff_n40C_1v95 {lib ff temp -40 vdd 1.95}
        ss_n40C_1v60 {lib ss temp -40 vdd 1.60}
        ff_100C_1v95 {lib ff temp 100 vdd 1.95}
    }
}
