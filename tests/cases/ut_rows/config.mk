# ut_rows on OpenROAD-flow-scripts: a block of the kit's standard cells and
# a region of rows holding the ushertaper slices, placed by OpenROAD as
# standard cells (CoreSite, the kit's row height).  The top Makefile passes
# UT_HOME (the project) and UT_BUILD (its build folder: build/gds holds each
# slice's own GDS).
export DESIGN_NAME     = ut_rows
export DESIGN_NICKNAME = ut_rows
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(UT_HOME)/tests/cases/ut_rows/ut_rows.v
export SDC_FILE        = $(UT_HOME)/tests/cases/ut_rows/constraint.sdc
# our views, from the committed ones (the LEF, the Liberty) and each
# slice's own GDS
export ADDITIONAL_LEFS      = $(UT_HOME)/lef/ushertaper.lef
export ADDITIONAL_GDS       = $(wildcard $(UT_BUILD)/gds/ut_*.gds)
export ADDITIONAL_TYP_LIBS  = $(UT_HOME)/lib/ushertaper_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(UT_HOME)/lib/ushertaper_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(UT_HOME)/lib/ushertaper_fast_1p32V_m40C.lib
# a core of 80 um, 20 um inside the die; the slices' region its upper part
# (a voltage domain: initialize_floorplan gives it rows of its own and
# leaves a gap of rows to the kit's rows below)
export DIE_AREA  = 0 0 120 120
export CORE_AREA = 20 20 100 100
export UT_REGION = 20 55 100 100
export PRE_FLOORPLAN_TCL = $(UT_HOME)/tests/cases/ut_rows/domain.tcl
# end caps and taps by OpenROAD in the region (tapcell.tcl); VDD, VSS and
# VBN on Metal4 trunks over the caps to block pins (pdn.tcl, straps.tcl);
# the region filled with ut_fill (fill.tcl), the kit's rows with the kit's
# fillers (the platform's FILL_CELLS)
export TAPCELL_TCL  = $(UT_HOME)/tests/cases/ut_rows/tapcell.tcl
export PDN_TCL      = $(UT_HOME)/tests/cases/ut_rows/pdn.tcl
export POST_PDN_TCL = $(UT_HOME)/tests/cases/ut_rows/straps.tcl
export PRE_FILLCELL_TCL = $(UT_HOME)/tests/cases/ut_rows/fill.tcl
export PLACE_DENSITY = 0.3
# no kit buffer on the ports or on the slices' nets, no timing repair: the
# netlist stays as written, so that every slice is placed as it stands
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export TMPDIR = /tmp
export UT_REGION
