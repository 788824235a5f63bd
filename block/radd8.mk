# radd8 (block/radd8.v): hand netlist over block/ccs8.v, one clock; block/radd8_rtl.v is
# its behaviour. The period: the kit's registered adder through ORFS runs at about 2.5 ns.
CLOCK      ?= clk
PERIOD     ?= 2.5
HAND_EXTRA := block/ccs8.v
GOLD_RTL   := block/radd8_rtl.v
