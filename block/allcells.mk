# allcells: one instance of every row cell, generated at run time (block/allcells.tcl), so
# that the routed block uses every cell the flow may place (make test's job block:...).
# 10 ns: the cells are placed and routed, not pushed for speed.
CLOCK    ?= clk
PERIOD   ?= 10
HAND     := build/block/allcells.v
HAND_GEN := block/allcells.tcl
