# ut_rows: the flop's clock; the chains timed from the inputs and the flop
# to the outputs
create_clock -name clk -period 5.0 [get_ports clk]
set_input_delay 0.5 -clock clk [get_ports {a b}]
set_output_delay 0.5 -clock clk [get_ports {y1 y2 y3 k}]
set_load 0.02 [get_ports {y1 y2 y3 k}]
