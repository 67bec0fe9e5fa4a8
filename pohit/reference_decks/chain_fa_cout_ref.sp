* Reference deck of the timed path gate (pohit/checks/path.py), path fa_cout: the chain
*   a -> inv_1 -> n1 -> fa_1 pin A (B tied to VGND, CIN tied to VPWR) -> COUT = n2 -> clkbuf_8 -> y
* on the cells' extracted netlists, written apart from Pohit's characterisation decks.
* fa_1 gives COUT = (A&B) | (A&CIN) | (B&CIN): with B = 0 and CIN = 1, COUT = A (A -> COUT is
* positive unate). B != CIN sensitises A -> COUT either way; B = 0, CIN = 1 is the slower of the
* two for a rising input at a in this chain's ngspice runs (the library's A -> COUT group is the
* worst over both). fa_1's other output SUM is left open (node sum_open, nothing else on it).
* inv_1 inverts, fa_1 (so tied) and clkbuf_8 do not, so the chain inverts: a rising input at a
* gives a falling output at y, and a falling input a rising output.
* The input ramp rises, then falls; its 0 to 100 % time is the SDC's input transition over the
* library's slew threshold span (20-80 %: transition / 0.6); the SDC's load hangs on y.
*
* Fields: models, inv_netlist, fa_netlist, buf_netlist (paths of the extracted netlists),
* vdd, temp_C, ramp_ns, load_pF, t_rise_ns, t_fall_ns (input edges start), t_end_ns (output
* read back, settled), t_stop_ns, step_ns, v_in_mid, v_out_mid (delay thresholds, V).

{{models}}
.include "{{inv_netlist}}"
.include "{{fa_netlist}}"
.include "{{buf_netlist}}"

.temp {{temp_C}}
.option temp={{temp_C}}

Vhi hi 0 {{vdd}}
* a: 0 V, ramp up from t_rise, VDD, ramp down from t_fall, 0 V
Vdrive a 0 PWL(0 0 {{t_rise_ns}}n 0 '{{t_rise_ns}}n+{{ramp_ns}}n' {{vdd}}
+ {{t_fall_ns}}n {{vdd}} '{{t_fall_ns}}n+{{ramp_ns}}n' 0)

* ports: A VGND VNB VPB VPWR Y
Xu1 a 0 0 hi hi n1 sky130_fd_sc_hd__inv_1
* ports: A B CIN VGND VNB VPB VPWR COUT SUM   (B = 0, CIN = 1: COUT = A; SUM open)
Xu2 n1 0 hi 0 0 hi hi n2 sum_open sky130_fd_sc_hd__fa_1
* ports: A VGND VNB VPB VPWR X
Xu3 n2 0 0 hi hi y sky130_fd_sc_hd__clkbuf_8

Cout_load y 0 {{load_pF}}p

.tran {{step_ns}}n {{t_stop_ns}}n 0 {{step_ns}}n

* y: high before the rising input, low between the edges, high at the end
.meas tran y_start find v(y) at={{t_rise_ns}}n
.meas tran y_between find v(y) at={{t_fall_ns}}n
.meas tran y_end find v(y) at={{t_end_ns}}n
* input rise -> y fall, input fall -> y rise
.meas tran path_rise trig v(a) val={{v_in_mid}} rise=1 targ v(y) val={{v_out_mid}} fall=1
.meas tran path_fall trig v(a) val={{v_in_mid}} fall=1 targ v(y) val={{v_out_mid}} rise=1

.end
