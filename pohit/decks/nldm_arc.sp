* Pohit NLDM arc deck: {{cell}}, arc {{related_pin}} -> {{out_pin}} ({{timing_sense}}), input {{input_edge}}
* Side inputs held at: {{side_text}}
* Kit {{kit}}, corner {{corner}}: model section {{section}}, {{temperature}} C, {{vdd}} V.
*
* Driver: an ideal linear ramp over the full rail. Its slew_lower..slew_upper threshold time is
* the table's input_net_transition (slew_ns), so the full ramp lasts slew_ns / {{slew_span}}.
* Load: one capacitor of total_output_net_capacitance (load_pF) at the output.
* The points (one grid point each) follow in the .control block, each after an @@POINT marker:
* alterparam sets slew_ns and load_pF, reset re-reads the circuit, tran runs, meas measures.
{{model_lines}}
.include "{{netlist}}"
.temp {{temperature}}
.param vdd={{vdd}}
.param slew_ns=0.1 load_pF=0.01 t0_ns={{t0_ns}}
.param v_from={{v_from}} v_to={{v_to}}
.param tramp_ns={slew_ns/{{slew_span}}}

Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vdrv in 0 PWL(0 {v_from} {t0_ns*1e-9} {v_from} {(t0_ns+tramp_ns)*1e-9} {v_to})
Xdut {{dut_nodes}} {{subckt}}
Cload out 0 {load_pF*1e-12}

.control
{{points}}
.endc
.end
