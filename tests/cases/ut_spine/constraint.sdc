# ut_spine: one clock; the macro's arc comes from its Liberty.  The values
# below are the ones README "Large load nets" states (tests/spine/sdc.tcl
# compares them).
create_clock -name clk -period 10.0 [get_ports clk]
set_input_delay 1.0 -clock clk [get_ports d]
set_input_transition 0.1 [get_ports {d clk}]
set_output_delay 1.0 -clock clk [get_ports o*]
set_load 0.01 [get_ports o*]
# keep the resizer off the macro's nets (README)
if {[info commands set_dont_touch] ne ""} { set_dont_touch [get_nets {a y}] }
