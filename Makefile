# hulvet. make setup | make ref LAB=inv | make test | make handout | make views | make check-views | make corners | make report (reports/) | make datasheets | make speed
SHELL := /bin/bash
LAB   ?= inv
# row cells (a block's layout places other cells: hu::subcells)
CELLS := $(notdir $(patsubst %/layout.tcl,%,$(shell grep -L 'hu::subcells' cells/hu_*/layout.tcl)))
HULVET := tclsh bin/hulvet

.PHONY: setup tech ref test views check-views report clean
setup:
	@tclsh lib/hulvet/setup.tcl

tech:
	@tclsh tech/views.tcl

# a sweep lab (labs/LAB/sweep.tcl) rebuilds every variant and grades the table
ref: tech
	@if [ -f labs/$(LAB)/sweep.tcl ]; then tclsh labs/$(LAB)/sweep.tcl && tclsh labs/$(LAB)/sweep.tcl --grade; \
	else $(HULVET) ref $(LAB); fi

# lab ccs_sweep: the slice's mux sizings (reports/ccs_sweep.md)
.PHONY: sweep
sweep: tech
	@tclsh labs/ccs_sweep/sweep.tcl

# a student's tree without the answers (build/handout unless HANDOUT=dir; LABS= a
# subset, default every lab): labs, skeletons, pin plans, benches, the checks, the
# kit comparison, grading against labs/LAB/reference.tcl (lib/hulvet/handout.tcl)
HANDOUT ?= build/handout
.PHONY: handout references
handout: tech
	@tclsh lib/hulvet/handout.tcl $(HANDOUT) $(LABS)

# each lab's reference figures, measured from source, committed for the hand-out
references: tech
	@tclsh lib/hulvet/reference.tcl $(LABS)

# make test runs its jobs in parallel itself (one per core)
test: tech
	@tclsh tests/run.tcl

# regenerate the committed LEF, Liberty and specify of every cell (run with -j)
views: $(CELLS:%=views-%)
views-%:
	@tclsh lib/hulvet/views.tcl $*

check-views: $(CELLS:%=check-views-%)
check-views-%: tech
	@tclsh lib/check/views.tcl $*

# Liberty of every cell that has one at the extra corners of tech/corners.tcl, the clocked
# cells through their own characterization (build/corners/, lib/hulvet/corners.tcl). One
# job per cell and corner (run with -j), after the cell's build and extraction; the clocked
# cells first, then the others by schematic size: the long sessions start first.
EXTRA_CORNERS := $(shell echo 'source tech/corners.tcl; puts [dict keys $$::T::extra_corners]' | tclsh)
CLOCKED_CELLS := $(filter $(CELLS),$(notdir $(patsubst %/cell.tcl,%,$(shell grep -lE '^\s*kind\s+(seq|latch|pgen)\b' cells/hu_*/cell.tcl))))
BY_SIZE       := $(filter $(CELLS),$(notdir $(basename $(shell ls -S cells/hu_*/hu_*.spice))))
CORNER_CELLS  := $(CLOCKED_CELLS) $(filter-out $(CLOCKED_CELLS),$(BY_SIZE)) $(filter-out $(BY_SIZE),$(CELLS))
.PHONY: corners
corners: $(foreach c,$(CORNER_CELLS),$(foreach k,$(EXTRA_CORNERS),corners-$(c)@$(k)))
	@tclsh lib/hulvet/corners.tcl --merge
# corners-CELL (every extra corner) or corners-CELL@CORNER
.SECONDEXPANSION:
corners-%: corner-prep-$$(firstword $$(subst @, ,$$*))
	@tclsh lib/hulvet/corners.tcl $(subst @, ,$*)
corner-prep-%:
	@tclsh lib/hulvet/corners.tcl --prep $*

# CDL of every cell with a schematic (and the device-free tap, fill): cells/CELL/CELL.cdl,
# merged into build/cdl/hulvet.cdl (checked by tclsh lib/check/cdl.tcl)
.PHONY: cdl
cdl:
	@tclsh lib/hulvet/cdl.tcl

report: tech
	@tclsh lib/hulvet/template_report.tcl
	@tclsh lib/hulvet/speed_report.tcl
	@tclsh lib/hulvet/report.tcl
	@tclsh lib/hulvet/seq_report.tcl
	@tclsh labs/ccs_sweep/sweep.tcl
	@$(HULVET) ref ccs4 >/dev/null
	@tclsh lib/check/slice.tcl --report build/cells/hu_ccs4/hu_ccs4_pex.spice labs/ccs4/kit_ccs4.spice cells/hu_ccs4/hu_ccs4.v reports/ccs4.md
	@$(HULVET) ref ccs16 >/dev/null
	@tclsh lib/check/slice.tcl --report build/cells/hu_ccs16/hu_ccs16_pex.spice labs/ccs16/kit_ccs16.spice cells/hu_ccs16/hu_ccs16.v reports/ccs16.md
	@$(MAKE) -s -f block/Makefile report
	@$(MAKE) -s -f block/Makefile corners-sta
	@tclsh lib/hulvet/datasheet.tcl

# reports/speed.md: every speed cell (hu_hs_*) beside its hvt twin at tt and ss
.PHONY: speed
speed: tech
	@tclsh lib/hulvet/speed_report.tcl

# reports/sequentials.md: every clocked cell beside its kit twin on the same benches
.PHONY: sequentials
sequentials: tech
	@tclsh lib/hulvet/seq_report.tcl

clean:
	rm -rf build

# a PNG of every cell with a datasheet (build/pictures/, KLayout, the kit's colours;
# make datasheets commits the small ones beside their datasheet)
.PHONY: pictures
pictures:
	@tclsh lib/hulvet/datasheet.tcl --pictures

# the generated part of every cells/CELL/datasheet.md: picture, pins, truth or state
# table, measured tt and ss beside the kit twin (lib/hulvet/datasheet.tcl; make report
# runs it too). check-datasheets: the committed static parts equal a regeneration
.PHONY: datasheets check-datasheets
datasheets:
	@tclsh lib/hulvet/datasheet.tcl
check-datasheets:
	@tclsh lib/hulvet/datasheet.tcl --check
