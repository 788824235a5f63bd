# The block proof, from the repo root:  make -f block/Makefile [DESIGN=ccs8]
# Steps: cells' GDS -> detailed LEF (+ mcon cuts) -> merged LEF/Liberty -> OpenROAD
# -> merged GDS -> Magic DRC, KLayout deck -> Magic extraction + netgen LVS.
# Everything goes to build/block/ (git-ignored).
#
# Any RTL:  make -f block/Makefile all DESIGN=name RTL=path/to.v [CLOCK=clk] [PERIOD=ns]
#   synthesizes RTL (block/synth.tcl) and runs the same flow on the result, plus a formal
#   equivalence check of the routed netlist against the RTL (block/equiv.tcl).
# Without RTL: block/designs/DESIGN.v when it exists, else the hand-instantiated netlist
# block/DESIGN.v (ccs8, radd8). block/designs/DESIGN.mk or block/DESIGN.mk may set CLOCK,
# PERIOD, and for a hand netlist HAND_EXTRA (the netlists it instantiates) and GOLD_RTL
# (the behaviour the equivalence check proves it against; default: the netlist itself);
# a netlist generated at run time sets HAND (its file) and HAND_GEN (the Tcl that writes
# it: block/allcells.mk).
SHELL  := /bin/bash
DESIGN ?= ccs8
-include block/designs/$(DESIGN).mk
-include block/$(DESIGN).mk
RTL    ?= $(wildcard block/designs/$(DESIGN).v)
CLOCK  ?=
PERIOD ?= 10
# the restoring rule (block/restore.tcl): all for synthesized netlists, seq (register inputs
# only) for hand netlists unless their .mk says otherwise
RESTORE ?= $(if $(RTL),all,seq)
export HV_CLOCK  := $(CLOCK)
export HV_PERIOD := $(PERIOD)
ifneq ($(RTL),)
NETLIST := build/block/$(DESIGN)_synth.v
GOLD    := $(RTL)
else
NETLIST := $(or $(HAND),block/$(DESIGN).v) $(HAND_EXTRA)
GOLD    := $(or $(GOLD_RTL),$(NETLIST))
endif
# placeable cells: those with a committed LEF (row, tap, fill; not the hu_ccs4 slice block)
CELLS  := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard cells/hu_*/hu_*.lef)))))
B      := build/block
RC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC  := magic -dnull -noconsole -rcfile $(RC)
ROOT   := $(CURDIR)

.PHONY: report-table power all tech cells lef merge synth pnr gds drc kdrc lvs sta sim equiv hd hd-flow hd-sta report designs tools
# a design with a testbench block/DESIGN_tb.v is also simulated at gate level; a clocked
# design also gets its energy per cycle (block/power.tcl)
all: lvs drc kdrc sta equiv $(if $(wildcard block/$(DESIGN)_tb.v),sim) $(if $(CLOCK),power)

# every tool the block needs, named when missing (no Tcl traceback)
tools:
	@for t in tclsh magic netgen klayout openroad sta iverilog vvp yosys; do \
	  command -v $$t >/dev/null || { echo "block: '$$t' is not on PATH (see README.md, make setup)"; exit 1; }; done
	@test -n "$(PDK_ROOT)" -a -f "$(RC)" || { echo "block: PDK_ROOT is not set or has no sky130A (want $(RC))"; exit 1; }

tech: tools
	@tclsh tech/views.tcl

cells:
	@mkdir -p $(B)/lef
	@for c in $(CELLS); do tclsh lib/hulvet/build_cell.tcl $$c >/dev/null || exit 1; done

lef: cells
	@for c in $(CELLS); do (cd build/cells/$$c && HU_CELL=$$c HU_DIR=$(ROOT)/$(B)/lef \
	    $(MAGIC) $(ROOT)/block/lef_detail.tcl </dev/null >/dev/null 2>&1) || exit 1; done
	@klayout -b -r block/lef_cuts.py -rd root=$(ROOT) >/dev/null

merge: tech lef
	@tclsh block/merge.tcl

# RTL -> our cells (Yosys); a generated hand netlist is written; nothing to do for another
synth: merge
ifneq ($(RTL),)
	@tclsh block/synth.tcl $(DESIGN) $(RTL) $(PERIOD)
else ifneq ($(HAND_GEN),)
	@tclsh $(HAND_GEN) $(HAND)
endif

pnr: synth
	@DESIGN=$(DESIGN) HV_NETLIST="$(abspath $(NETLIST))" HV_RESTORE=$(RESTORE) openroad -exit block/flow.tcl > $(B)/$(DESIGN).flow.log 2>&1; rc=$$?; \
	  grep -E 'HV_|DRT-0073' $(B)/$(DESIGN).flow.log; exit $$rc

gds: pnr
	@klayout -b -r block/gds.py -rd design=$(DESIGN) -rd root=$(ROOT)

drc: gds
	@cd $(B) && HU_TOP=$(DESIGN) $(MAGIC) $(ROOT)/block/magic_drc.tcl </dev/null > $(DESIGN).magic_drc.log 2>&1; \
	  grep HV_MAGIC_DRC $(DESIGN).magic_drc.log; cut -d'|' -f1 $(DESIGN).magic_drc | sort | uniq -c

kdrc: gds
	@klayout -b -r $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
	    -rd input=$(ROOT)/$(B)/$(DESIGN).gds -rd topcell=$(DESIGN) -rd report=$(ROOT)/$(B)/$(DESIGN).lyrdb \
	    -rd feol=1 -rd beol=1 -rd offgrid=1 > $(B)/$(DESIGN).kdrc.log 2>&1
	@echo "HV_KLAYOUT_DRC $$(grep -c '<item>' $(B)/$(DESIGN).lyrdb)"

lvs: gds
	@tclsh block/lvs.tcl $(DESIGN)

# OpenSTA, tt and ss, on the routed netlist with its parasitics (block/sta.tcl)
sta: pnr
	@DESIGN=$(DESIGN) sta -no_init -exit block/sta.tcl > $(B)/$(DESIGN).sta.log 2>&1; rc=$$?; \
	  grep '^HV_STA' $(B)/$(DESIGN).sta.log; exit $$rc

# OpenSTA of the routed block at all five corners of tech/corners.tcl, after `all`:
# tt and ss from the committed views (build/block/hulvet_tt.lib, _ss.lib), the extra
# corners from `make corners` (build/corners/hulvet__CORNER.lib; characterized here when
# not current). What each corner signs off (fails on) and what it only reports:
# tech/corners.tcl sta_signoff. Log: build/block/DESIGN.sta_corners.log. If make corners
# fails (build/block/corners.log), the design is still timed on the cells each corner's
# library has (OpenSTA refuses a design cell a corner lacks) and the target fails.
EXTRA_CORNERS := $(shell echo 'source tech/corners.tcl; puts [dict keys $$::T::extra_corners]' | tclsh)
CORNER_JOBS   ?= 6
sta-corners:
	@mkdir -p $(B)
	@$(MAKE) -k -s -f Makefile -j$(CORNER_JOBS) corners >$(B)/corners.log 2>&1; rc=$$?; \
	  tclsh lib/hulvet/corners.tcl --merge >>$(B)/corners.log 2>&1 || rc=1; echo $$rc >$(B)/corners.rc; \
	  grep -E '^(FAIL|corners )' $(B)/corners.log; true
	@test -f $(B)/$(DESIGN)_routed.v -a -f $(B)/$(DESIGN).spef || { echo "block: $(DESIGN) is not routed: make -f block/Makefile all DESIGN=$(DESIGN) first"; exit 1; }
	@for c in $(EXTRA_CORNERS); do test -f build/corners/hulvet__$$c.lib || { echo "block: no build/corners/hulvet__$$c.lib (make corners failed: $(B)/corners.log)"; exit 1; }; done
	@DESIGN=$(DESIGN) HV_STA_CORNERS="tt_025C_1v80 $(B)/hulvet_tt.lib ss_100C_1v60 $(B)/hulvet_ss.lib $(foreach c,$(EXTRA_CORNERS),$(c) build/corners/hulvet__$(c).lib)" \
	  sta -no_init -exit block/sta.tcl > $(B)/$(DESIGN).sta_corners.log 2>&1; rc=$$?; \
	  grep -E '^(HV_STA( |_CORNER)|Error)' $(B)/$(DESIGN).sta_corners.log; \
	  if [ "$$(cat $(B)/corners.rc)" != 0 ]; then echo "HV_STA FAIL make corners did not complete (named above; $(B)/corners.log): OpenSTA refuses a cell a corner lacks, so $(DESIGN) was timed on the cells it has"; rc=1; fi; exit $$rc
# reports/corners.md: the five-corner table of CORNER_DESIGNS. corners-report routes them
# first (all); corners-sta uses the routed blocks build/block holds (make report runs it
# after the block report routed every design). A design failing a sign-off still gets its
# row, and the target then fails.
CORNER_DESIGNS ?= ccs8 radd8
.PHONY: sta-corners corners-sta corners-report
corners-report:
	@for d in $(CORNER_DESIGNS); do $(MAKE) -s -f block/Makefile all DESIGN=$$d || exit 1; done
	@$(MAKE) -s -f block/Makefile corners-sta
corners-sta:
	@rc=0; for d in $(CORNER_DESIGNS); do echo "== $$d"; $(MAKE) -s -f block/Makefile sta-corners DESIGN=$$d || rc=1; done; \
	  tclsh block/corners_report.tcl $(CORNER_DESIGNS) || rc=1; exit $$rc

# Icarus on the routed netlist with the cells' models (block/sim.tcl, block/DESIGN_tb.v)
sim: pnr
	@tclsh block/sim.tcl $(DESIGN)

power: pnr
	@DESIGN=$(DESIGN) sta -no_init -exit block/power.tcl > $(B)/$(DESIGN).power.out 2>&1; rc=$$?; \
	  grep '^HV_POWER' $(B)/$(DESIGN).power.out | grep -v method; exit $$rc

# Yosys: the routed netlist (repair buffers, restoring buffers, clock tree and all) against
# the RTL, or against the hand netlist for a design without RTL (block/equiv.tcl)
equiv: pnr
	@tclsh block/equiv.tcl $(DESIGN) $(GOLD)

# The same RTL on sky130hd: ORFS's own flow Makefile with block/hd/config.mk; every output
# under build/block/hd (WORK_HOME), nothing written into $(FLOW_HOME); then block/sta.tcl
# on ORFS's final netlist and SPEF with the hd tt Liberty. ccs8 (no RTL) is compared with
# a hand netlist X with block/hd/X_hd.v, the same function as RTL (ccs8: the adder alone).
HD      := $(B)/hd
HDNAME  := $(if $(RTL),$(DESIGN),$(DESIGN)_hd)
HDRTL   := $(if $(RTL),$(abspath $(RTL)),$(ROOT)/block/hd/$(DESIGN)_hd.v)
HDRES   := $(HD)/results/sky130hd/$(HDNAME)/base
HDLIB   := $(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
hd: hd-sta
hd-flow:
	@test -n "$(FLOW_HOME)" -a -f "$(FLOW_HOME)/Makefile" || { echo "block: FLOW_HOME (OpenROAD-flow-scripts' flow/) is not set or has no Makefile"; exit 1; }
	@command -v yosys >/dev/null && command -v openroad >/dev/null || { echo "block: yosys and openroad must be on PATH for ORFS"; exit 1; }
	@mkdir -p $(HD)
	@rm -rf $(HD)/*/sky130hd/$(HDNAME)
	@$(MAKE) -s -C $(FLOW_HOME) DESIGN_CONFIG=$(ROOT)/block/hd/config.mk HV_HD_DIR=$(ROOT)/block/hd \
	    HV_HD_NAME=$(HDNAME) HV_HD_RTL=$(HDRTL) HV_ROOT=$(ROOT) \
	    WORK_HOME=$(ROOT)/$(HD) > $(HD)/$(HDNAME).orfs.log 2>&1 || { tail -20 $(HD)/$(HDNAME).orfs.log; echo "block: ORFS failed, see $(HD)/$(HDNAME).orfs.log"; exit 1; }
	@echo "HV_HD ORFS done: $(HDRES)/6_final.{v,spef,gds}"
hd-sta: hd-flow
	@DESIGN=$(HDNAME) HV_STA_MEASURE=1 HV_STA_CORNERS="tt $(HDLIB)" HV_STA_NETLIST=$(HDRES)/6_final.v HV_STA_SPEF=$(HDRES)/6_final.spef \
	  sta -no_init -exit block/sta.tcl > $(HD)/$(HDNAME).sta.log 2>&1; rc=$$?; \
	  grep '^HV_STA' $(HD)/$(HDNAME).sta.log | sed 's/^HV_STA/HV_STA_HD/'; test $$rc = 0 || exit $$rc
ifneq ($(CLOCK),)
	@DESIGN=$(HDNAME) HV_STA_CORNERS="tt $(HDLIB)" HV_STA_NETLIST=$(HDRES)/6_final.v HV_STA_SPEF=$(HDRES)/6_final.spef \
	  HV_POWER_LOG=$(HD)/$(HDNAME).power.log sta -no_init -exit block/power.tcl > $(HD)/$(HDNAME).power.out 2>&1; rc=$$?; \
	  grep '^HV_POWER' $(HD)/$(HDNAME).power.out | grep -v method | sed 's/^HV_POWER/HV_POWER_HD/'; exit $$rc
endif

# reports/block.md: every design of REPORT_DESIGNS through our flow and through sky130hd,
# one table (block/report.tcl). Each design runs in its own make (its own .mk settings).
# the clocked ones (a .mk with CLOCK: counter, fsm, and radd8) once the library has a flop
FLOP   := $(wildcard cells/hu_dfxtp_*/*.lef)
CLOCKED := $(notdir $(basename $(shell grep -l '^CLOCK' block/designs/*.mk 2>/dev/null)))
REPORT_DESIGNS ?= ccs8 $(filter-out $(if $(FLOP),,$(CLOCKED)),$(notdir $(basename $(wildcard block/designs/*.v)))) $(if $(FLOP),radd8)
REPORT_LIST := $(sort $(REPORT_DESIGNS))
designs:
	@for d in $(REPORT_LIST); do echo "== $$d"; \
	  $(MAKE) -s -f block/Makefile all hd DESIGN=$$d || exit 1; done
report: designs
	@tclsh block/report.tcl $(REPORT_LIST)
# the table alone, from what build/block already holds
report-table:
	@tclsh block/report.tcl $(REPORT_LIST)
