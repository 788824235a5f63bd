# hulvet. make setup | make ref LAB=inv | make test | make handout | make views | make check-views | make corners | make report (reports/)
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
check-views-%:
	@tclsh lib/check/views.tcl $*

# Liberty at the extra corners of tech/corners.tcl (build/corners/, run with -j)
.PHONY: corners
corners: $(CELLS:%=corners-%)
	@tclsh lib/hulvet/corners.tcl --merge
corners-%:
	@tclsh lib/hulvet/corners.tcl $*

# CDL of every cell with a schematic (and the device-free tap, fill): cells/CELL/CELL.cdl,
# merged into build/cdl/hulvet.cdl (checked by tclsh lib/check/cdl.tcl)
.PHONY: cdl
cdl:
	@tclsh lib/hulvet/cdl.tcl

report:
	@tclsh lib/hulvet/template_report.tcl
	@tclsh lib/hulvet/report.tcl
	@tclsh lib/hulvet/seq_report.tcl
	@tclsh labs/ccs_sweep/sweep.tcl
	@$(HULVET) ref ccs4 >/dev/null
	@tclsh lib/check/slice.tcl --report build/cells/hu_ccs4/hu_ccs4_pex.spice labs/ccs4/kit_ccs4.spice cells/hu_ccs4/hu_ccs4.v reports/ccs4.md
	@$(MAKE) -s -f block/Makefile report

# reports/sequentials.md: every clocked cell beside its kit twin on the same benches
.PHONY: sequentials
sequentials:
	@tclsh lib/hulvet/seq_report.tcl

clean:
	rm -rf build

# a PNG of every built cell, for the datasheets (build/pictures/, not committed)
.PHONY: pictures
pictures: $(CELLS:%=picture-%)
picture-%:
	@mkdir -p build/pictures
	@tclsh lib/hulvet/build_cell.tcl $* >/dev/null
	@klayout -b -r lib/klayout/picture.py -rd gds=build/cells/$*/$*.gds -rd png=build/pictures/$*.png \
	    -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp && echo build/pictures/$*.png
