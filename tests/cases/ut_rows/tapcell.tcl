# ut_rows: every row of the slices' region closed by the isolation end caps
# (ut_capl on the left, ut_capr on the right) and body-bias taps at the
# legal pitch: a tap holds both ties (p+ to VBN, n+ to VDD) at one x and
# serves the diffusions up to tap_reach on either side (LU.a, LU.b), so
# place_tapcells' checkerboard distance (the pitch in a row is twice it) is
# tap_reach on the site grid.  Both commands work on every row: what they
# put in the kit's rows is taken out again.  Then the gap between the
# kit's rows and the region gets rows under a placement blockage.
# The numbers come from the slice template (tcl/template.tcl).  Env: UT_HOME.
source $::env(UT_HOME)/tcl/template.tcl
source $::env(UT_HOME)/tests/cases/ut_rows/region.tcl
set reach [::ushertaper::template::get tap_reach]
set site [::ushertaper::template::get pitch]
set dist [expr {floor($reach / $site) * $site}]
puts "tapcell: ut_tap every [format %.2f [expr {2 * $dist}]] um in a row, rows staggered by [format %.2f $dist] um (tap_reach $reach um)"
cut_rows
place_endcaps -left_edge ut_capl -right_edge ut_capr
place_tapcells -master ut_tap -distance $dist
puts "tapcell: [::ut_rows::drop_outside {ut_capl ut_capr ut_tap}] end caps and taps taken out of the kit's rows"
puts "tapcell: [::ut_rows::fill_gap] empty rows under a placement blockage between the kit's rows and the slices' region"
