# rows_report.tcl -- reports/rows.md: the slices as row cells, placed and
# routed by OpenROAD in tests/cases/ut_rows; figures from its flow and checks.
# Usage: tclsh scripts/rows_report.tcl OUT.md ROWSDIR RESULT...
lassign $argv out rows
set results [lrange $argv 2 end]
set top [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::report
namespace import ::ushertaper::report::readf
set md "# The slices as row cells: block ut_rows\n\n"
append md "OpenROAD-flow-scripts (platform ihp-sg13g2, its CoreSite rows: our slices are 3.78 um tall on the\n"
append md "0.48 um site) places and routes `tests/cases/ut_rows/ut_rows.v`, a netlist of our slices alone: a taper\n"
append md "ut_in, ut_inv_1 .. ut_inv_16, a second chain and the tie. The flow reads the committed\n"
append md "`lef/ushertaper.lef` and `lib/ushertaper_*.lib` and each slice's own GDS. `place_endcaps` closes every\n"
append md "row with `ut_capl`/`ut_capr`, `place_tapcells` puts `ut_tap` at the legal pitch (the template's\n"
append md "tap_reach on the site grid), filler insertion fills with `ut_fill`. VDD, VSS and VBN each run on a\n"
append md "Metal4 trunk over an end-cap column to a block pin (tests/cases/ut_rows/straps.tcl): the platform's\n"
append md "stacks from the Metal1 rails to its upper grid would pierce the VBN track on Metal3 over every VDD\n"
append md "rail, so VDD is taken from the right caps' n+ tie instead. Written by `make test` (`make rows-block`);\n"
append md "`make rows-picture` draws the block into build/png/ut_rows.png.\n\n"
append md [::ushertaper::report::results_table $results]
append md "\n## Slices placed by the flow\n\n[readf $rows/cells.md]"
set flow [readf $rows/flow.log]
foreach line [regexp -all -inline -line {^(?:tapcell|straps): .*$} $flow] { lappend notes "- $line" }
if {[info exists notes]} { append md "\n## Taps and supplies (from the flow's log)\n\n[join $notes \n]\n" }
set sta [readf $rows/sta.result]
append md "\n## Timing (OpenSTA, our Liberty only, the flow's SPEF)\n\n| corner | output | slice arcs | arrival \[ns\] | setup slack \[ns\] |\n|---|---|---|---|---|\n"
foreach {- c o n a s} [regexp -all -inline -line {^(tt|ss) (y\d): (\d+) slice arcs, arrival (\S+) ns, slack (\S+) ns$} $sta] {
    append md "| $c | $o | $n | $a | $s |\n"
}
append md [::ushertaper::report::flow_total $flow]
append md "\nNot yet done: the rows stand alone in this block; a region of our rows beside the kit's rows in one\n"
append md "block (their shared boundary made legal) is still to come, and with it a substrate tie to VSS outside\n"
append md "the rings, without which LVS here cannot see a missing nBuLay (the sign-off arrays have one).\n"
::ushertaper::report::write $out $md
