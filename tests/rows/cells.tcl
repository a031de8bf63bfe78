# cells.tcl -- OpenROAD: which cells the flow placed in the routed ut_rows
# block, where and how.  Every library slice must stand there at least once,
# and only in the slices' region (the rows of voltage domain UT): the logic
# slices from the netlist (global and detailed placement), the end caps from
# place_endcaps, the taps from place_tapcells and the filler from filler
# insertion (none of those three is in the netlist: tests/cases/ut_rows).
# The kit's cells stand only outside the region.
# Env: UT_ODB, UT_CELLS (the library's slices), UT_NETLIST (the Verilog the
# flow started from), UT_MD (the table, markdown).  Ends with PASS/FAIL.
read_db $::env(UT_ODB)
source [file join [file dirname [info script]] .. cases ut_rows region.tcl]
set fh [open $::env(UT_NETLIST)]; set src [read $fh]; close $fh
set count [dict create]
set bad {}
foreach i [[ord::get_db_block] getInsts] {
    set m [[$i getMaster] getName]
    dict incr count $m
    if {![$i isPlaced]} { lappend bad "[$i getName] ($m) is not placed" }
    set ours [expr {$m in $::env(UT_CELLS)}]
    if {$ours != [::ut_rows::in_region $i]} {
        lappend bad "[$i getName] ($m) stands [expr {$ours ? "outside" : "inside"}] the slices' region"
    }
}
# who put each kind there
proc by {cell src} {
    switch -- $cell {
        ut_capl - ut_capr { return "place_endcaps (tapcell.tcl)" }
        ut_tap  { return "place_tapcells (tapcell.tcl)" }
        ut_fill { return "filler insertion (fill.tcl)" }
        default { return [expr {[regexp "\\m$cell\\M" $src] ? "netlist, global and detailed placement" : "?"}] }
    }
}
set md "| slice | instances | placed by |\n|---|---|---|\n"
foreach c $::env(UT_CELLS) {
    set n [expr {[dict exists $count $c] ? [dict get $count $c] : 0}]
    append md "| `$c` | $n | [by $c $src] |\n"
    puts [format "%-10s %5d  %s" $c $n [by $c $src]]
    if {$n == 0} { lappend bad "$c: no instance" }
    if {$c in {ut_capl ut_capr ut_tap ut_fill} && [regexp "\\m$c\\M" $src]} { lappend bad "$c: in the netlist, not inserted by the flow" }
}
set kit [lsort [lmap m [dict keys $count] { expr {$m in $::env(UT_CELLS) ? [continue] : "$m [dict get $count $m]"} }]]
append md "\nThe kit's cells, in the rows below the region: [join [lmap k $kit { format "`%s` %s" {*}$k }] {, }].\n"
puts "kit: $kit"
set fh [open $::env(UT_MD).tmp w]; puts -nonewline $fh $md; close $fh
file rename -force $::env(UT_MD).tmp $::env(UT_MD)
if {[llength $bad]} { puts [join [lrange $bad 0 19] \n]; puts "FAIL rows-cells: [llength $bad] problems"; exit 1 }
set nours [tcl::mathop::+ {*}[lmap c $::env(UT_CELLS) { expr {[dict exists $count $c] ? [dict get $count $c] : 0} }]]
puts "PASS rows-cells: all [llength $::env(UT_CELLS)] slices placed by the flow in their region ($nours instances), [llength $kit] kinds of kit cell outside it"
exit
