# the constraints of tests/cases/opensta_read_order.v (times in ns)
create_clock -name clk -period 5.0 [get_ports clk]
set_input_transition 0.1 [all_inputs]
