CLOCK  ?= clk
PERIOD ?= 5
