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
append md "OpenROAD-flow-scripts (platform ihp-sg13g2, CoreSite rows: our slices are 3.78 um tall on the\n"
append md "kit's 0.48 um site) places and routes `tests/cases/ut_rows/ut_rows.v`: a kit flop feeding a taper of\n"
append md "every drive (ut_in, ut_inv_1 .. ut_inv_16), a second chain, the tie, and kit inverters on a node of the\n"
append md "taper. The slices stand in a region of rows of their own (a voltage domain over the core's upper part:\n"
append md "`initialize_floorplan` gives it its own rows and leaves a gap of six rows to the kit's rows below,\n"
append md "which `tapcell.tcl` fills with empty rows under a placement blockage), the kit's cells below it: the\n"
append md "boundary is the gap, and the kit's DRC passes on it. The flow reads the committed `lef/ushertaper.lef`\n"
append md "and `lib/ushertaper_*.lib` and each slice's own GDS. `place_endcaps` closes every row of the region\n"
append md "with `ut_capl`/`ut_capr`, `place_tapcells` puts `ut_tap` at the legal pitch (the template's tap_reach\n"
append md "on the site grid); what those two put in the kit's rows is taken out. Filler insertion fills the region\n"
append md "with `ut_fill` (the other rows blocked meanwhile, `fill.tcl`) and the kit's rows with the kit's fillers.\n"
append md "VDD, VSS and VBN each run on a Metal4 trunk over an end-cap column to a block pin (`straps.tcl`),\n"
append md "with a stack on every kit rail the VDD and VSS trunks cross: the platform's stacks from the Metal1\n"
append md "rails to its upper grid would pierce the VBN track on Metal3 over every VDD rail of the region, so VDD\n"
append md "is taken from the right caps' n+ tie there. The kit's cells tie the substrate to VSS outside the\n"
append md "rings, so this block's LVS sees an nBuLay missing (a planted fault). Written by `make test` (`make rows-block`);\n"
append md "`make rows-picture` draws the block into build/png/ut_rows.png.\n\n"
append md [::ushertaper::report::results_table $results]
append md "\n## Cells placed by the flow\n\n[readf $rows/cells.md]"
set flow [readf $rows/flow.log]
foreach line [regexp -all -inline -line {^(?:tapcell|straps): .*$} $flow] { lappend notes "- $line" }
if {[info exists notes]} { append md "\n## Taps and supplies (from the flow's log)\n\n[join $notes \n]\n" }
set sta [readf $rows/sta.result]
append md "\n## Timing (OpenSTA, the kit's and our Liberty, the flow's SPEF)\n\n| corner | output | slice arcs | arrival \[ns\] | setup slack \[ns\] |\n|---|---|---|---|---|\n"
foreach {- c o n a s} [regexp -all -inline -line {^(tt|ss) (y\d|k): (\d+) slice arcs, arrival (\S+) ns, slack (\S+) ns$} $sta] {
    append md "| $c | $o | $n | $a | $s |\n"
}
append md [::ushertaper::report::flow_total $flow]
::ushertaper::report::write $out $md
