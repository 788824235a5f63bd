# radd8 (block/radd8.v): hand netlist over block/ccs8.v, one clock; block/radd8_rtl.v is
# its behaviour. The period: 3.0 ns (at 2.5 ours missed by 0.05 ns at tt; the kit's registered
# adder through ORFS: about 2.6 ns); both sides are constrained the same.
CLOCK      ?= clk
PERIOD     ?= 3.0
HAND_EXTRA := block/ccs8.v
GOLD_RTL   := block/radd8_rtl.v
# the whole restoring rule: with registers only (seq), the xor3 of sum[7] reached its
# restoring buffer with a 1.59 ns edge at ss (limit 1.5): the slice's TG chain (carry mux
# into xor3) is buffered where a TG output meets a TG input
RESTORE    := all
