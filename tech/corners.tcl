# Process/voltage/temperature corners: one line each. `make corners` adds more.
namespace eval ::T {
    variable corners {
        tt_025C_1v80 {lib tt temp 25  vdd 1.80}
        ss_100C_1v60 {lib ss temp 100 vdd 1.60}
    }
}
