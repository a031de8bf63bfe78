# sta.tcl -- OpenSTA on the routed ut_spine at one corner (run by
# tests/sta/block.tcl's sta_block: UT_LIBS, UT_NETLIST, UT_SPEF, UT_SDC).
# The driver's input takes the sizer bench's edge (100 ps, 20-80 %: the
# SDC sets input transitions on ports only); then for every load pin of
# net y and each edge there, the worst path through u_drv/A and that pin
# is reported after a line "PATH pin edge"; last, "DCALC" and OpenSTA's
# delay calculation of u_buf's arc A -> Y on the net (its Pi model, C_eff).
foreach l $::env(UT_LIBS) { read_liberty $l }
read_verilog $::env(UT_NETLIST)
link_design ut_spine
read_sdc $::env(UT_SDC)
read_spef $::env(UT_SPEF)
set_assigned_transition 0.1 [get_pins u_drv/A]
set loads [get_pins -of_objects [get_nets y] -filter "direction == input"]
puts "LOADS [llength $loads]"
foreach pin $loads {
    foreach edge {rise fall} {
        puts "PATH [get_full_name $pin] $edge"
        report_checks -through [get_pins u_drv/A] -${edge}_through $pin -format full -fields {input_pin slew} -digits 5 -path_delay max
    }
}
puts DCALC
report_dcalc -from [get_pins u_buf/A] -to [get_pins u_buf/Y] -digits 5
puts END
