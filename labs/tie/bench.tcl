# Bench of lab tie. No input, so no delay or energy arc: the stated DC test is the
# function check itself: with 20 fF on each output (a few gate inputs), HI must sit
# within 1% of VPWR and LO within 1% of VGND at tt and ss.
set bench {
    load_ff        20
    slew_ns        0.05
    period_ns      2
    swing          0.01
}
