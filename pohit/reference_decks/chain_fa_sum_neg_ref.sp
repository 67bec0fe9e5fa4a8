* Reference deck of the timed path gate (pohit/checks/path.py), path fa_sum_neg: the chain
*   a -> inv_1 -> n1 -> fa_1 pin A (B tied to VGND, CIN tied to VPWR) -> SUM = n2 -> clkbuf_8 -> y
* on the cells' extracted netlists, written apart from Pohit's characterisation decks.
* fa_1 gives SUM = (A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN); its arc A -> SUM is not
* unate. With B = 0 and CIN = 1, SUM = !A: the arc is negative unate here (the library's
* negative_unate timing group of A on SUM). B = 1, CIN = 0 gives SUM = !A too; B = 0, CIN = 1 is
* the slower of the two for a rising input at a in this chain's ngspice runs.
* fa_1's other output COUT (= A under these ties) is left open (node cout_open, nothing else on
* it). inv_1 and fa_1 (so tied) invert, clkbuf_8 does not, so the chain follows its input: a
* rising input at a gives a rising output at y, and a falling input a falling output.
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

Vrail rail 0 {{vdd}}
* a: 0 V until t_rise, up to VDD over ramp_ns, VDD until t_fall, down to 0 V over ramp_ns
Va a 0 PWL(0 0 {{t_rise_ns}}n 0 '{{t_rise_ns}}n+{{ramp_ns}}n' {{vdd}}
+ {{t_fall_ns}}n {{vdd}} '{{t_fall_ns}}n+{{ramp_ns}}n' 0)

* u1 inv_1; ports A VGND VNB VPB VPWR Y
Xu1 a 0 0 rail rail n1 sky130_fd_sc_hd__inv_1
* u2 fa_1; ports A B CIN VGND VNB VPB VPWR COUT SUM   (B = 0, CIN = 1: SUM = !A; COUT open)
Xu2 n1 0 rail 0 0 rail rail cout_open n2 sky130_fd_sc_hd__fa_1
* u3 clkbuf_8; ports A VGND VNB VPB VPWR X
Xu3 n2 0 0 rail rail y sky130_fd_sc_hd__clkbuf_8

Cl y 0 {{load_pF}}p

.tran {{step_ns}}n {{t_stop_ns}}n 0 {{step_ns}}n

* y low before the rising input, high between the edges, low again at the end
.meas tran y_start find v(y) at={{t_rise_ns}}n
.meas tran y_between find v(y) at={{t_fall_ns}}n
.meas tran y_end find v(y) at={{t_end_ns}}n
* a rising gives y rising; a falling gives y falling
.meas tran path_rise trig v(a) val={{v_in_mid}} rise=1 targ v(y) val={{v_out_mid}} rise=1
.meas tran path_fall trig v(a) val={{v_in_mid}} fall=1 targ v(y) val={{v_out_mid}} fall=1

.end
