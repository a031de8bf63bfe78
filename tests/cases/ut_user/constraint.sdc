# ut_user: one clock; the macro's arc comes from its Liberty.
create_clock -name clk -period 10.0 [get_ports clk]
set_input_delay 1.0 -clock clk [get_ports d]
set_output_delay 1.0 -clock clk [get_ports q]
set_load 0.01 [get_ports q]
# keep the resizer off the macro's load net (README)
if {[info commands set_dont_touch] ne ""} { set_dont_touch [get_nets y] }
