# ut_rows: the slices' region, a voltage domain UT whose rows
# initialize_floorplan makes apart from the kit's rows (it names them
# ROW_*_UT, and leaves a gap of rows between the two).  Sourced by the
# steps that must tell the two apart.
namespace eval ::ut_rows {}
# the rows of the slices' region, and the others (the kit's and the gap's)
proc ::ut_rows::region_rows {} {
    return [lmap r [[ord::get_db_block] getRows] { expr {[string match *_UT [$r getName]] ? $r : [continue]} }]
}
proc ::ut_rows::other_rows {} {
    return [lmap r [[ord::get_db_block] getRows] { expr {[string match *_UT [$r getName]] ? [continue] : $r} }]
}
# is INST in a row of the region
proc ::ut_rows::in_region {inst} {
    set y [lindex [$inst getLocation] 1]
    foreach r [region_rows] { if {[lindex [$r getOrigin] 1] == $y} { return 1 } }
    return 0
}
# remove the instances of MASTERS that a row-wide step put outside the region
proc ::ut_rows::drop_outside {masters} {
    set n 0
    foreach i [[ord::get_db_block] getInsts] {
        if {[[$i getMaster] getName] in $masters && ![in_region $i]} { odb::dbInst_destroy $i; incr n }
    }
    return $n
}
# the y extent of the region [dbu]
proc ::ut_rows::region_y {} {
    set ys {}
    foreach r [region_rows] { lappend ys [[$r getBBox] yMin] [[$r getBBox] yMax] }
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}
# rows in the gap that initialize_floorplan leaves between the kit's rows
# and the region, under a placement blockage: no cell stands there, and the
# detailed placer (which counts rows by height over the core) sees no hole
proc ::ut_rows::fill_gap {} {
    set block [ord::get_db_block]
    set rows [lsort -integer -index 1 [lmap r [$block getRows] { list $r [lindex [$r getOrigin] 1] }]]
    set r0 [lindex $rows 0 0]
    set site [$r0 getSite]
    set h [$site getHeight]
    set x [lindex [$r0 getOrigin] 0]
    set n [$r0 getSiteCount]
    set made {}
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        for {set y [expr {[lindex $a 1] + $h}]} {$y < [lindex $b 1]} {incr y $h} {
            set k [expr {($y - [lindex $rows 0 1]) / $h}]
            odb::dbRow_create $block ROW_GAP_$k $site $x $y [expr {$k % 2 ? "MX" : "R0"}] HORIZONTAL $n [$site getWidth]
            lappend made $y
        }
    }
    if {[llength $made]} {
        odb::dbBlockage_create $block $x [lindex $made 0] [expr {$x + $n * [$site getWidth]}] [expr {[lindex $made end] + $h}]
    }
    return [llength $made]
}
