* Reference deck of the timed path gate (pohit/checks/path.py): the chain
*   a -> inv_1 -> n1 -> nand2_1 (B tied to VDD) -> n2 -> clkbuf_8 -> y
* on the cells' extracted netlists, written apart from Pohit's characterisation decks.
* The input ramp rises, then falls; its 0 to 100 % time is the SDC's input transition over the
* library's slew threshold span (20-80 %: transition / 0.6); the SDC's load hangs on y.
* The chain is non-inverting: a rising input gives a rising output.
*
* Fields: models, inv_netlist, nand_netlist, buf_netlist (paths of the extracted netlists),
* vdd, temp_C, ramp_ns, load_pF, t_rise_ns, t_fall_ns (input edges start), t_end_ns (output
* read back, settled), t_stop_ns, step_ns, v_in_mid, v_out_mid (delay thresholds, V).

{{models}}
.include "{{inv_netlist}}"
.include "{{nand_netlist}}"
.include "{{buf_netlist}}"

.temp {{temp_C}}
.option temp={{temp_C}}

Vsupply vdd 0 {{vdd}}
Vramp a 0 PWL(0 0 {{t_rise_ns}}n 0 '{{t_rise_ns}}n+{{ramp_ns}}n' {{vdd}} {{t_fall_ns}}n {{vdd}} '{{t_fall_ns}}n+{{ramp_ns}}n' 0)

* ports: A VGND VNB VPB VPWR Y
Xu1 a 0 0 vdd vdd n1 sky130_fd_sc_hd__inv_1
* ports: A B VGND VNB VPB VPWR Y
Xu2 n1 vdd 0 0 vdd vdd n2 sky130_fd_sc_hd__nand2_1
* ports: A VGND VNB VPB VPWR X
Xu3 n2 0 0 vdd vdd y sky130_fd_sc_hd__clkbuf_8

Cload y 0 {{load_pF}}p

.tran {{step_ns}}n {{t_stop_ns}}n 0 {{step_ns}}n

.meas tran y_start find v(y) at={{t_rise_ns}}n
.meas tran y_between find v(y) at={{t_fall_ns}}n
.meas tran y_end find v(y) at={{t_end_ns}}n
.meas tran path_rise trig v(a) val={{v_in_mid}} rise=1 targ v(y) val={{v_out_mid}} rise=1
.meas tran path_fall trig v(a) val={{v_in_mid}} fall=1 targ v(y) val={{v_out_mid}} fall=1

.end
