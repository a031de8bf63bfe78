# Macro placement of ut_demo (um, lower-left corners; MACRO_PLACEMENT_TCL).
# Each macro sits at its own height, so that its VBN strap runs on Metal3 to
# the die's west edge alone (flow/vbn.tcl), and at a y on the 0.48 um Metal3
# track grid, so that its A and Y pins lie on tracks.
place_macro -macro_name u_sampler -location {24.96 30.24} -orientation R0
place_macro -macro_name u_buf3p   -location {99.84 60.48} -orientation R0
place_macro -macro_name u_buf225  -location {32.16 120.96} -orientation R0
