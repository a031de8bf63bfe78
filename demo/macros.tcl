# Macro placement of ut_demo (um, lower-left corners).  The core grid's
# TopMetal1 stripes are 2.2 um wide at x = 33.6 + 5 k (VSS for even k, VDD
# for odd k); each macro spans one stripe of each net.  Each macro sits at
# its own height, so that its VBN strap runs on Metal3 to the die's west
# edge alone (demo/vbn.tcl).
place_macro -macro_name u_sampler -location {24.96 30.24} -orientation R0
place_macro -macro_name u_buf3p   -location {99.84 60.48} -orientation R0
place_macro -macro_name u_buf225  -location {32.16 120.96} -orientation R0
