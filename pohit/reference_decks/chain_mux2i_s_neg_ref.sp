* Reference deck of the timed path gate (pohit/checks/path.py), path mux2i_s_neg: the chain
*   a -> inv_1 -> n1 -> mux2i_4 pin S (A0 tied to VGND, A1 tied to VPWR) -> n2 -> clkbuf_8 -> y
* on the cells' extracted netlists, written apart from Pohit's characterisation decks.
* mux2i_4 gives Y = (!A0&!S) | (!A1&S); its arc S -> Y is not unate. With A0 = 0 and A1 = 1,
* Y = !S: the arc is negative unate here (the library's negative_unate timing group of S).
* inv_1 inverts and clkbuf_8 does not, so the chain does not invert: a rising input at a gives a
* rising output at y, and a falling input a falling output.
* The input ramp rises, then falls; its 0 to 100 % time is the SDC's input transition over the
* library's slew threshold span (20-80 %: transition / 0.6); the SDC's load hangs on y.
*
* Fields: models, inv_netlist, mux_netlist, buf_netlist (paths of the extracted netlists),
* vdd, temp_C, ramp_ns, load_pF, t_rise_ns, t_fall_ns (input edges start), t_end_ns (output
* read back, settled), t_stop_ns, step_ns, v_in_mid, v_out_mid (delay thresholds, V).

{{models}}
.include "{{inv_netlist}}"
.include "{{mux_netlist}}"
.include "{{buf_netlist}}"

.temp {{temp_C}}
.option temp={{temp_C}}

Vdd_rail vdd 0 {{vdd}}
* the input: low, a ramp up at t_rise, high, a ramp down at t_fall, low to the end
Va_in a 0 PWL(0 0 {{t_rise_ns}}n 0 '{{t_rise_ns}}n+{{ramp_ns}}n' {{vdd}} {{t_fall_ns}}n {{vdd}} '{{t_fall_ns}}n+{{ramp_ns}}n' 0)

* ports: A VGND VNB VPB VPWR Y
Xu1 a 0 0 vdd vdd n1 sky130_fd_sc_hd__inv_1
* ports: A0 A1 S VGND VNB VPB VPWR Y   (A0 = 0, A1 = 1: Y = !S)
Xu2 0 vdd n1 0 0 vdd vdd n2 sky130_fd_sc_hd__mux2i_4
* ports: A VGND VNB VPB VPWR X
Xu3 n2 0 0 vdd vdd y sky130_fd_sc_hd__clkbuf_8

Cy y 0 {{load_pF}}p

.tran {{step_ns}}n {{t_stop_ns}}n 0 {{step_ns}}n

* y low before the rising input, high between the edges, low again at the end
.meas tran y_start find v(y) at={{t_rise_ns}}n
.meas tran y_between find v(y) at={{t_fall_ns}}n
.meas tran y_end find v(y) at={{t_end_ns}}n
* a rising gives y rising; a falling gives y falling
.meas tran path_rise trig v(a) val={{v_in_mid}} rise=1 targ v(y) val={{v_out_mid}} rise=1
.meas tran path_fall trig v(a) val={{v_in_mid}} fall=1 targ v(y) val={{v_out_mid}} fall=1

.end
