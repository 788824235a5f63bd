# The block proof, from the repo root:  make -f block/Makefile [DESIGN=ccs8]
# Steps: cells' GDS -> detailed LEF (+ mcon cuts) -> merged LEF/Liberty -> OpenROAD
# -> merged GDS -> Magic DRC, KLayout deck -> Magic extraction + netgen LVS.
# Everything goes to build/block/ (git-ignored).
SHELL  := /bin/bash
DESIGN ?= ccs8
# placeable cells: those with a committed LEF (row, tap, fill; not the hu_ccs4 slice block)
CELLS  := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard cells/hu_*/hu_*.lef)))))
B      := build/block
RC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC  := magic -dnull -noconsole -rcfile $(RC)
ROOT   := $(CURDIR)

.PHONY: all tech cells lef merge pnr gds drc kdrc lvs sta sim report tools
all: lvs drc kdrc sta sim

# every tool the block needs, named when missing (no Tcl traceback)
tools:
	@for t in tclsh magic netgen klayout openroad sta iverilog vvp; do \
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

pnr: merge
	@DESIGN=$(DESIGN) openroad -exit block/flow.tcl > $(B)/$(DESIGN).flow.log 2>&1; rc=$$?; \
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

# Icarus on the routed netlist with the cells' models (block/sim.tcl, block/DESIGN_tb.v)
sim: pnr
	@tclsh block/sim.tcl $(DESIGN)
