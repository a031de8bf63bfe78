# demo_report.tcl -- reports/demo.md: the demonstrator block's short figures
# from its flow and check results.
# Usage: tclsh scripts/demo_report.tcl OUT.md DEMODIR RESULT...
lassign $argv out demo
set results [lrange $argv 2 end]
set top [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $top tcl]
package require ushertaper::report
namespace import ::ushertaper::report::readf
set md "# Demonstrator block ut_demo\n\n"
append md "OpenROAD-flow-scripts (platform ihp-sg13g2) places and routes `demo/ut_demo.v`: sg13g2_stdcell flops and\n"
append md "gates driving `ut_buf_225f` (load: 5 x sg13g2_inv_16, 218 fF of input at tt), `ut_buf_3p` (69 x sg13g2_inv_16,\n"
append md "3.0 pF) and `ut_sampler` (one of every leaf slice: ut_in, ut_inv_1 .. 16, tap, end caps, fill, tie). The\n"
append md "macros' VDD/VSS join the grid through Metal5 over their Metal4 straps; VBN runs on Metal3 from every macro\n"
append md "to the block pin VBN on the west edge (demo/vbn.tcl), a net of its own. Written by `make demo`;\n"
append md "`make demo-picture` draws the block into build/png/ut_demo.png.\n\n"
append md [::ushertaper::report::results_table $results]
set sta [readf $demo/sta.result]
append md "\n## Timing (OpenSTA, the flow's SPEF)\n\n| corner | macro | arc on the path \[ns\] | setup slack \[ns\] |\n|---|---|---|---|\n"
foreach {- c i a s} [regexp -all -inline -line {^(tt|ss) (u_\S+) arc (\S+) ns slack (\S+) ns$} $sta] {
    append md "| $c | $i | $a | $s |\n"
}
append md "\nThe arc is the macro's delay to its own output pin as OpenSTA computes it on the routed RC network\n"
append md "(an effective capacitance below the 3.66 pF total on y3p); the wire to the far load inverters\n"
append md "appears in the next stage of the path. Logs: build/demo/sta/sta_{tt,ss}.log.\n"
set flow [readf $demo/flow.log]
# ORFS's own summary ends with "Total <seconds> <peak MB>": the last such line
append md [::ushertaper::report::flow_total $flow]
::ushertaper::report::write $out $md
