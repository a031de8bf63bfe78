# sta.tcl -- OpenSTA on the routed demonstrator block at one corner: the
# kit's and our Liberty files, the flow's netlist, its SPEF and SDC; one
# path through each macro.  Env: UT_LIBS (Liberty files), UT_NETLIST,
# UT_SPEF, UT_SDC.  Run by tests/demo/sta_check.tcl.
foreach lib $::env(UT_LIBS) { read_liberty $lib }
read_verilog $::env(UT_NETLIST)
link_design ut_demo
read_sdc $::env(UT_SDC)
if {[file exists $::env(UT_SPEF)]} { read_spef $::env(UT_SPEF) }
foreach {inst out} {u_buf225 Y u_buf3p Y u_sampler Y} {
    puts "MACRO $inst"
    report_checks -through [get_pins $inst/$out] -path_delay max -fields {slew cap} -digits 4
}
puts "WORST [sta::format_time [sta::worst_slack_cmd max] 4]"
exit
