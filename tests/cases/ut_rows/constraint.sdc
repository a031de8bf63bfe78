# ut_rows: a virtual clock times the chains from the inputs to the outputs
create_clock -name vclk -period 5.0
set_input_delay 0.5 -clock vclk [get_ports {a b}]
set_output_delay 0.5 -clock vclk [get_ports {y1 y2 y3}]
set_load 0.02 [get_ports {y1 y2 y3}]
