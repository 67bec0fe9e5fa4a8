# Constraints of the timed path gate (pohit/checks/path.py), in the library's units (ns, pF).
# No clock: the path is reported unconstrained, from the input port a to the output port y.
set_input_transition 0.08 [get_ports a]
set_load 0.025 [get_ports y]
