# demo_report.tcl -- reports/demo.md: the demonstrator block's short figures
# from its flow and check results.
# Usage: tclsh scripts/demo_report.tcl OUT.md DEMODIR RESULT...
lassign $argv out demo
set results [lrange $argv 2 end]
proc readf {f} { if {![file exists $f]} { return "" }; set fh [open $f]; set t [read $fh]; close $fh; return $t }
set md "# Demonstrator block ut_demo\n\n"
append md "OpenROAD-flow-scripts (platform ihp-sg13g2) places and routes `demo/ut_demo.v`: sg13g2_stdcell flops and\n"
append md "gates driving `ut_buf_225f` (load: 5 x sg13g2_inv_16, 218 fF of input at tt), `ut_buf_3p` (69 x sg13g2_inv_16,\n"
append md "3.0 pF) and `ut_sampler` (one of every leaf slice: ut_in, ut_inv_1 .. 16, tap, end caps, fill, tie). The\n"
append md "macros' VDD/VSS join the grid through Metal5 over their Metal4 straps; VBN runs on Metal3 from every macro\n"
append md "to the block pin VBN on the west edge (demo/vbn.tcl), a net of its own. Written by `make demo`;\n"
append md "`make demo-picture` draws the block into build/png/ut_demo.png.\n\n"
append md "| check | result |\n|---|---|\n"
foreach r $results {
    set t [string trim [readf $r]]
    set last [lindex [split $t \n] end]
    set sec [string trim [readf $r.sec]]
    append md "| [file rootname [file tail $r]] | [string map {| /} $last] ([expr {$sec eq "" ? "?" : $sec}] s) |\n"
}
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
set tot [regexp -all -inline -line {^Total\s+(\d+)\s+(\d+)\s*$} $flow]
if {[llength $tot]} {
    lassign [lrange $tot end-1 end] secs mem
    append md "\nFlow run time (ORFS's own total): $secs s, peak memory $mem MB.\n"
}
set fh [open $out.tmp w]; puts -nonewline $fh $md; close $fh
file rename -force $out.tmp $out
