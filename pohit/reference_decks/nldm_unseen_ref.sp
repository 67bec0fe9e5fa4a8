* Reference deck of the unseen-points gate (pohit/checks/unseen.py): points of one cell arc (one
* related input, one output) in one ngspice process, written apart from Pohit's characterisation
* decks (pohit/decks/): its own ramp source, load and measures.
*
* Each point is one transient run, after an `echo "@@POINT <label>"` line, that sets its
* parameters (alterparam), re-reads the circuit (reset) and runs. An ideal input ramp moves from
* v_first to v_second at t_rise; at t_back_ns it moves back to v_first, which a point that carries
* no second edge sets after its stop time. The load is one capacitor on the output; the other
* inputs are tied to the supply or ground (one side vector a deck). The measures print the
* crossing times of the input and output and the output's settled values; pohit/checks/unseen.py
* turns them into delays (input threshold to output threshold) and transitions (lower to upper
* slew threshold). The gate runs each (slew, load, side vector) twice, v_first at 0 and at VDD,
* and takes each input edge from the run where it comes first, so that each edge starts from the
* circuit's operating point.
*
* Fields: models (model lines of the kit), netlist (path of the extracted cell netlist),
* dut_nodes (the cell's ports in its subckt order, tied to in, out, vdd, 0 or an open node),
* subckt, vdd, temp_C, t_rise_ns (the first edge's start), points (the .control lines of the
* points, pohit.checks.unseen.point_lines).

{{models}}
.include "{{netlist}}"

.temp {{temp_C}}
.option temp={{temp_C}}

.param ramp_ns=0.1 load_pF=0.001 v_first=0 v_second={{vdd}} t_back_ns=10

Vsupply vdd 0 {{vdd}}
Vramp in 0 PWL(0 {v_first} {{t_rise_ns}}n {v_first} '{{t_rise_ns}}n+ramp_ns*1n' {v_second} 't_back_ns*1n' {v_second} 't_back_ns*1n+ramp_ns*1n' {v_first})
Cload out 0 'load_pF*1p'

Xdut {{dut_nodes}} {{subckt}}

.control
{{points}}
.endc

.end
