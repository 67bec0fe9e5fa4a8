# Constraints of the timed path gate (pohit/checks/path.py), in the library's units (ns, pF),
# shared by every path of its list (each runs from inv_1 to clkbuf_8).
# No clock: each path is reported unconstrained, from the input port a to the output port y.
set_input_transition 0.08 [get_ports a]
set_load 0.025 [get_ports y]
