# ut_demo on OpenROAD-flow-scripts, platform ihp-sg13g2.  Driven by the top
# Makefile (make demo), which sets UT_TOP (the project) and UT_BUILD (its
# build folder) and builds the macros first.
export DESIGN_NAME     = ut_demo
export DESIGN_NICKNAME = ut_demo
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(UT_TOP)/demo/ut_demo.v
export SDC_FILE      = $(UT_TOP)/demo/constraint.sdc

UT_MACROS := ut_buf_225f ut_buf_3p ut_sampler
export ADDITIONAL_LEFS      = $(foreach m,$(UT_MACROS),$(UT_BUILD)/macro/$(m)/$(m).lef)
export ADDITIONAL_GDS       = $(foreach m,$(UT_MACROS),$(UT_BUILD)/macro/$(m)/$(m).gds)
export ADDITIONAL_TYP_LIBS  = $(foreach m,$(UT_MACROS),$(UT_BUILD)/macro/$(m)/$(m)_tt_1p20V_25C.lib)
export ADDITIONAL_SLOW_LIBS = $(foreach m,$(UT_MACROS),$(UT_BUILD)/macro/$(m)/$(m)_ss_1p08V_125C.lib)

# a core of 160 um, 20 um inside the die (the kit's power ring)
export DIE_AREA  = 0 0 200 200
export CORE_AREA = 20 20 180 180
export MACRO_PLACEMENT_TCL = $(UT_TOP)/demo/macros.tcl
export PDN_TCL             = $(UT_TOP)/demo/pdn.tcl
export TAPCELL_TCL         = $(UT_TOP)/demo/tapcell.tcl
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2
export PLACE_DENSITY       = 0.45
export TNS_END_PERCENT     = 100
export POST_PDN_TCL        = $(UT_TOP)/demo/vbn.tcl
# signal pins off the west edge, where the VBN pins are
export PLACE_PINS_ARGS     = -exclude left:*
export TMPDIR              = /tmp
export DONT_USE_CELLS += ut_buf_225f ut_buf_3p ut_sampler
