* Reference deck of the unseen-points gate (pohit/checks/unseen.py): one cell arc at one
* (input slew, output load) point, written apart from Pohit's characterisation decks.
* An ideal input ramp moves from v_first to v_second, then back; the load is one capacitor on the
* output. The measures print the crossing times of the input and output; pohit/checks/unseen.py
* turns them into delays (input threshold to output threshold) and transitions (lower to upper
* slew threshold). The gate runs the deck twice, v_first at 0 and at VDD, and takes each input
* edge from the run where it comes first, so that each edge starts from the circuit's operating
* point (the second edge of a run starts from what the first left on the cell's internal nodes).
*
* Fields: models (model lines of the kit), netlist (path of the extracted cell netlist),
* dut_nodes (the cell's ports in its subckt order, tied to in, out, vdd, 0), subckt, vdd, temp_C,
* v_first, v_second (the input's levels before the first edge and after it, V),
* ramp_ns (0 to 100 % time of the input ramp), load_pF, t_rise_ns, t_fall_ns (input edges start),
* t_end_ns (output read back, settled), t_stop_ns,
* step_ns, v_in_mid, v_out_mid, v_lo, v_hi (threshold voltages).

{{models}}
.include "{{netlist}}"

.temp {{temp_C}}
.option temp={{temp_C}}

Vsupply vdd 0 {{vdd}}
Vramp in 0 PWL(0 {{v_first}} {{t_rise_ns}}n {{v_first}} '{{t_rise_ns}}n+{{ramp_ns}}n' {{v_second}} {{t_fall_ns}}n {{v_second}} '{{t_fall_ns}}n+{{ramp_ns}}n' {{v_first}})
Cload out 0 {{load_pF}}p

Xdut {{dut_nodes}} {{subckt}}

.tran {{step_ns}}n {{t_stop_ns}}n 0 {{step_ns}}n

.meas tran v_out_start find v(out) at={{t_rise_ns}}n
.meas tran v_out_between find v(out) at={{t_fall_ns}}n
.meas tran v_out_stop find v(out) at={{t_end_ns}}n
.meas tran t_in_1 when v(in)={{v_in_mid}} cross=1
.meas tran t_in_2 when v(in)={{v_in_mid}} cross=2
.meas tran t_out_1 when v(out)={{v_out_mid}} cross=1
.meas tran t_out_2 when v(out)={{v_out_mid}} cross=2
.meas tran t_lo_1 when v(out)={{v_lo}} cross=1
.meas tran t_hi_1 when v(out)={{v_hi}} cross=1
.meas tran t_lo_2 when v(out)={{v_lo}} cross=2
.meas tran t_hi_2 when v(out)={{v_hi}} cross=2

.end
