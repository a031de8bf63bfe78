# ushertaper top Makefile.  `make` builds the library; `make test` rebuilds
# every cell from source and runs every check.  Build output goes to build/.
export PDK := ihp-sg13g2
TOP   := $(CURDIR)
BUILD := $(TOP)/build
TCLSH ?= tclsh

.PHONY: all test paper test-model clean
all: paper

paper: reports/paper.md
reports/paper.md: scripts/paper_report.tcl tcl/model.tcl tcl/tables.tcl tcl/units.tcl params/paper_table3.par
	$(TCLSH) scripts/paper_report.tcl params/paper_table3.par $@

test-model: | $(BUILD)
	sh tests/tcltest.sh tests/model/model.test $(BUILD)/test-model.log

test: test-model

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
