SHELL := /bin/bash
TIMECELL := tclsh bin/timecell
CELLS := $(shell sed -n 's/^cells *= *\[\(.*\)\]/\1/p' signoff/timecell.toml | tr -d '",')
JOBS ?= $(shell nproc)
BUILD_SOURCES := bin/timecell $(wildcard lib/timecell/*.tcl lib/magic/*.tcl) tech/row.tcl rules/guard.tcl

.PHONY: all tools cells test unit guard signoff plan views clean

all: cells

tools:
	@bash tests/tools.sh

cells: tools
	@$(MAKE) --no-print-directory -j$(JOBS) $(foreach cell,$(CELLS),build/layout/$(cell).gds build/cdl/$(cell).cdl)

.SECONDEXPANSION:
build/cdl/%.cdl: cells/$$*/$$*.sch sizes/$$*.tcl $(BUILD_SOURCES)
	@$(TIMECELL) netlist $*

build/layout/%.gds: cells/$$*/layout.tcl sizes/$$*.tcl $(BUILD_SOURCES)
	@$(TIMECELL) layout $*

test: tools
	@bash tests/run.sh "$(CELLS)" $(JOBS)

unit:
	@tclsh tests/all.tcl

guard:
	@$(TIMECELL) guard $(CELLS)

signoff:
	@signoff run signoff/timecell.toml -j $(JOBS)

plan:
	@$(TIMECELL) plan

views:
	@echo "make views: timecell views is not built yet, so there is nothing to copy into views/" >&2
	@exit 2

clean:
	rm -rf build
