* Reference deck of the timed path gate (pohit/checks/path.py), path fa_sum_pos: the chain
*   a -> inv_1 -> n1 -> fa_1 pin A (B tied to VGND, CIN tied to VGND) -> SUM = n2 -> clkbuf_8 -> y
* on the cells' extracted netlists, written apart from Pohit's characterisation decks.
* fa_1 gives SUM = (A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN); its arc A -> SUM is not
* unate. With B = 0 and CIN = 0, SUM = A: the arc is positive unate here (the library's
* positive_unate timing group of A on SUM). B = CIN = 1 gives SUM = A too; B = CIN = 0 is the
* slower of the two for a rising input at a in this chain's ngspice runs.
* fa_1's other output COUT (0 under these ties) is left open (node cout_open, nothing else on it).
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

Vsupply vp 0 {{vdd}}
* input a: held at 0 V, ramped to VDD from t_rise, held, ramped back to 0 V from t_fall
Vramp a 0 PWL(0 0 {{t_rise_ns}}n 0
+ '{{t_rise_ns}}n+{{ramp_ns}}n' {{vdd}} {{t_fall_ns}}n {{vdd}}
+ '{{t_fall_ns}}n+{{ramp_ns}}n' 0)

* inv_1 (A VGND VNB VPB VPWR Y)
Xu1 a 0 0 vp vp n1 sky130_fd_sc_hd__inv_1
* fa_1 (A B CIN VGND VNB VPB VPWR COUT SUM): B = 0, CIN = 0, so SUM = A; COUT open
Xu2 n1 0 0 0 0 vp vp cout_open n2 sky130_fd_sc_hd__fa_1
* clkbuf_8 (A VGND VNB VPB VPWR X)
Xu3 n2 0 0 vp vp y sky130_fd_sc_hd__clkbuf_8

Cy y 0 {{load_pF}}p

.tran {{step_ns}}n {{t_stop_ns}}n 0 {{step_ns}}n

* settled levels of y: high before the rising input, low between the edges, high at the end
.meas tran y_start find v(y) at={{t_rise_ns}}n
.meas tran y_between find v(y) at={{t_fall_ns}}n
.meas tran y_end find v(y) at={{t_end_ns}}n
* delays, a at v_in_mid to y at v_out_mid: a rising gives y falling, a falling gives y rising
.meas tran path_rise trig v(a) val={{v_in_mid}} rise=1 targ v(y) val={{v_out_mid}} fall=1
.meas tran path_fall trig v(a) val={{v_in_mid}} fall=1 targ v(y) val={{v_out_mid}} rise=1

.end
