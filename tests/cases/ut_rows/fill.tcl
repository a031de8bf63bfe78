# ut_rows, before the flow's filler insertion (FILL_CELLS, the kit's
# fillers): OpenROAD's filler insertion fills the slices' region with
# ut_fill while the other rows lie under placement blockages.  Env: UT_HOME.
source $::env(UT_HOME)/tests/cases/ut_rows/region.tcl
set block [ord::get_db_block]
set blockages {}
foreach r [::ut_rows::other_rows] {
    set b [$r getBBox]
    lappend blockages [odb::dbBlockage_create $block [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
}
filler_placement ut_fill
foreach b $blockages { odb::dbBlockage_destroy $b }
# checked, which also makes the placer read the rows afresh: the kit's
# filler insertion that follows then sees the region full
check_placement
