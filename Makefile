# hulvet: make setup | make ref LAB=inv | make test | make report
SHELL := /bin/bash
LAB ?= inv
HULVET := tclsh bin/hulvet

.PHONY: setup ref test report clean
setup:
	@tclsh lib/hulvet/setup.tcl

ref: tech
	@$(HULVET) ref $(LAB)

test: tech
	@tclsh tests/run.tcl

report:
	@mkdir -p reports
	@for lab in $$(ls labs); do $(HULVET) compare $$lab; done | tee reports/compare.txt

clean:
	rm -rf build

.PHONY: tech
tech:
	@tclsh tech/views.tcl
