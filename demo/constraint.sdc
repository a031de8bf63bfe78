# ut_demo: one clock; the macros' arcs come from their Liberty files.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay 1.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 1.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
# the buffers' loads stay on the macros: no repair buffer may split them
# (OpenROAD's resizer honours dont_touch nets)
if {[info commands set_dont_touch] ne ""} { set_dont_touch [get_nets {y225 y3p ys}] }
