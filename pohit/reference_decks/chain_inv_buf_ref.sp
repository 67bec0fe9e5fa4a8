* Reference deck of the timed path gate (pohit/checks/path.py), path inv_buf: the chain
*   a -> inv_1 -> n1 -> clkbuf_8 -> y
* on the cells' extracted netlists, written apart from Pohit's characterisation decks.
* No cell has a side input, so nothing is tied. inv_1 inverts (A -> Y negative unate) and
* clkbuf_8 does not (A -> X positive unate), so the chain inverts: a rising input at a gives a
* falling output at y, and a falling input a rising output.
* The input ramp rises, then falls; its 0 to 100 % time is the SDC's input transition over the
* library's slew threshold span (20-80 %: transition / 0.6); the SDC's load hangs on y.
*
* Fields: models, inv_netlist, buf_netlist (paths of the extracted netlists), vdd, temp_C,
* ramp_ns, load_pF, t_rise_ns, t_fall_ns (input edges start), t_end_ns (output read back,
* settled), t_stop_ns, step_ns, v_in_mid, v_out_mid (delay thresholds, V).

{{models}}
.include "{{inv_netlist}}"
.include "{{buf_netlist}}"

.temp {{temp_C}}
.option temp={{temp_C}}

Vdd_rail vdd_rail 0 {{vdd}}
* a: 0 V until t_rise, ramp to VDD, VDD until t_fall, ramp to 0 V, 0 V to the end
Va a 0 PWL(0 0 {{t_rise_ns}}n 0
+ '{{t_rise_ns}}n+{{ramp_ns}}n' {{vdd}} {{t_fall_ns}}n {{vdd}}
+ '{{t_fall_ns}}n+{{ramp_ns}}n' 0)

* inv_1, ports: A VGND VNB VPB VPWR Y
Xu1 a 0 0 vdd_rail vdd_rail n1 sky130_fd_sc_hd__inv_1
* clkbuf_8, ports: A VGND VNB VPB VPWR X
Xu2 n1 0 0 vdd_rail vdd_rail y sky130_fd_sc_hd__clkbuf_8

Cy y 0 {{load_pF}}p

.tran {{step_ns}}n {{t_stop_ns}}n 0 {{step_ns}}n

* y high before the rising input, low between the edges, high again at the end
.meas tran y_start find v(y) at={{t_rise_ns}}n
.meas tran y_between find v(y) at={{t_fall_ns}}n
.meas tran y_end find v(y) at={{t_end_ns}}n
* a rising gives y falling; a falling gives y rising
.meas tran path_rise trig v(a) val={{v_in_mid}} rise=1 targ v(y) val={{v_out_mid}} fall=1
.meas tran path_fall trig v(a) val={{v_in_mid}} fall=1 targ v(y) val={{v_out_mid}} rise=1

.end
