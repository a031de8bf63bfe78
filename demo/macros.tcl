# Macro placement of ut_demo (um, lower-left corners).  Each macro sits under
# one of the core grid's TopMetal1 stripes (x = 33.6 and 109.2: core origin
# 20 + offset 13.6 + k * 75.6), which its Metal5 grid joins; each at its own
# height, so that its VBN strap runs on Metal3 to the die's west edge alone.
place_macro -macro_name u_sampler -location {24.96 30.24} -orientation R0
place_macro -macro_name u_buf3p   -location {99.84 60.48} -orientation R0
place_macro -macro_name u_buf225  -location {27.84 120.96} -orientation R0
