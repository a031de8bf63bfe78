# ut_demo on OpenROAD-flow-scripts, platform ihp-sg13g2.  Driven by the top
# Makefile (make demo), which sets UT_TOP (the project) and UT_BUILD (its
# build folder) and builds the macros first.
export DESIGN_NAME     = ut_demo
export DESIGN_NICKNAME = ut_demo
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(UT_TOP)/demo/ut_demo.v
export SDC_FILE      = $(UT_TOP)/demo/constraint.sdc

# the macros through the integration kit (flow/ushertaper.mk), as a user's
# block does (README, "Use a macro in your block")
export UT_HOME   = $(UT_TOP)
export UT_MACROS = $(foreach m,ut_buf_225f ut_buf_3p ut_sampler,$(UT_BUILD)/macro/$(m))
include $(UT_HOME)/flow/ushertaper.mk

# a core of 160 um, 20 um inside the die (the kit's power ring)
export DIE_AREA  = 0 0 200 200
export CORE_AREA = 20 20 180 180
# the macros by hand, each at its own height (flow/vbn.tcl straps VBN west)
export MACRO_PLACEMENT_TCL = $(UT_TOP)/demo/macros.tcl
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2
export PLACE_DENSITY       = 0.45
export TNS_END_PERCENT     = 100
export TMPDIR              = /tmp
