# sta.tcl -- OpenSTA on the routed ut_rows block at one corner with the
# kit's and our Liberty: the flow's netlist, its SPEF and SDC; the path to
# each output.  Env: UT_LIBS, UT_NETLIST, UT_SPEF, UT_SDC.  Run by sta_check.tcl.
foreach lib $::env(UT_LIBS) { read_liberty $lib }
read_verilog $::env(UT_NETLIST)
link_design ut_rows
read_sdc $::env(UT_SDC)
read_spef $::env(UT_SPEF)
foreach out {y1 y2 y3 k} {
    puts "OUTPUT $out"
    report_checks -to [get_ports $out] -path_delay max -fields {slew cap} -digits 4
}
puts "WORST [sta::format_time [sta::worst_slack_cmd max] 4]"
exit
