# cells.tcl -- OpenROAD: which slices the flow placed in the routed ut_rows
# block, and how.  Every library slice must stand there at least once: the
# logic slices from the netlist (global and detailed placement), the end
# caps from place_endcaps, the taps from place_tapcells and the filler from
# filler insertion (none of those three is in the netlist: tests/cases/ut_rows).
# Env: UT_ODB, UT_CELLS (the library's slices), UT_NETLIST (the Verilog the
# flow started from), UT_MD (the table, markdown).  Ends with PASS/FAIL.
read_db $::env(UT_ODB)
set fh [open $::env(UT_NETLIST)]; set src [read $fh]; close $fh
set count [dict create]
set placed [dict create]
foreach i [[ord::get_db_block] getInsts] {
    set m [[$i getMaster] getName]
    dict incr count $m
    if {![$i isPlaced]} { dict set placed $m "not placed" }
}
# who put each kind there
proc by {cell src} {
    switch -- $cell {
        ut_capl - ut_capr { return "place_endcaps (tapcell.tcl)" }
        ut_tap  { return "place_tapcells (tapcell.tcl)" }
        ut_fill { return "filler insertion (FILL_CELLS)" }
        default { return [expr {[regexp "\\m$cell\\M" $src] ? "netlist, global and detailed placement" : "?"}] }
    }
}
set bad {}
set md "| slice | instances | placed by |\n|---|---|---|\n"
foreach c $::env(UT_CELLS) {
    set n [expr {[dict exists $count $c] ? [dict get $count $c] : 0}]
    append md "| `$c` | $n | [by $c $src] |\n"
    puts [format "%-10s %5d  %s" $c $n [by $c $src]]
    if {$n == 0} { lappend bad "$c: no instance" }
    if {[dict exists $placed $c]} { lappend bad "$c: an instance is not placed" }
    if {$c in {ut_capl ut_capr ut_tap ut_fill} && [regexp "\\m$c\\M" $src]} { lappend bad "$c: in the netlist, not inserted by the flow" }
}
foreach m [dict keys $count] { if {$m ni $::env(UT_CELLS)} { lappend bad "$m: not one of our slices" } }
set fh [open $::env(UT_MD).tmp w]; puts -nonewline $fh $md; close $fh
file rename -force $::env(UT_MD).tmp $::env(UT_MD)
if {[llength $bad]} { puts [join $bad \n]; puts "FAIL rows-cells: [llength $bad] problems"; exit 1 }
puts "PASS rows-cells: all [llength $::env(UT_CELLS)] slices placed by the flow ([tcl::mathop::+ {*}[dict values $count]] instances)"
exit
