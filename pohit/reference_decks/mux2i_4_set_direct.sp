* pohit-reference: cell=sky130_fd_sc_hd__mux2i_4 pins=Y corner=tt_025C_1v80
* Direct SET runs of sky130_fd_sc_hd__mux2i_4, output Y, for playback (the specification, section 6.4).
* Written separately from pohit/decks/set_strike.sp and not generated from it: its own current
* source (a B source of the formula of section 3.1), its own circuit text and its own width
* measure (two `when` crossings of 0.9 V, the width taken as their difference by the reader).
* Fields filled by pohit.checks.playback: model_lines (the kit's model include lines), netlist
* (the extracted netlist of the cell), out_pin (the struck output, Y), out_state (0 or 1: the
* logic level of Y before the strike), in_A0, in_A1, in_S (0 or 1 each: the input vector),
* charges_fC (the charges to run, in fC).
* Conditions are this deck's own: tt models, 25 C, 1.8 V (the kit's tt_025C_1v80 corner).
*
* Load (the specification, section 3.2): four copies of the cell on Y. The cell has no pin A, so
* each copy takes Y on its first input in the kit's port order, A0. Their other inputs A1 and S
* sit at the first vector (binary order over A1 S, A1 most significant) under which the Liberty
* function Y = (!A0&!S) | (!A1&S) (Y = !A0 when S = 0, !A1 when S = 1) depends on A0:
*   A1=0 S=0: Y = !A0, depends on A0 -> taken. So each copy has A1 = 0, S = 0 (tied to ground).
* The copies' outputs are left open (nodes f1..f4).
{{model_lines}}
.include "{{netlist}}"
.temp 25

.param ystate = {{out_state}}
.param qf = 1
* the input vector (a vector that does not give out_state leaves Y at the other rail, which the
* reader refuses)
.param lva0 = {1.8 * {{in_A0}}}
.param lva1 = {1.8 * {{in_A1}}}
.param lvs = {1.8 * {{in_S}}}
* +1: charge pushed into Y (Y at 0 is raised); -1: charge drawn out of Y (Y at 1 is lowered)
.param hitdir = {ystate == 0 ? 1 : -1}

vpwr pwr 0 1.8
va0 a0 0 {lva0}
va1 a1 0 {lva1}
vs s 0 {lvs}
* port order of the cell: A0 A1 S VGND VNB VPB VPWR Y
xhit a0 a1 s 0 0 pwr pwr y sky130_fd_sc_hd__mux2i_4
* fanout of four copies of the cell on Y: A0 = y, A1 = 0, S = 0
xf1 y 0 0 0 0 pwr pwr f1 sky130_fd_sc_hd__mux2i_4
xf2 y 0 0 0 0 pwr pwr f2 sky130_fd_sc_hd__mux2i_4
xf3 y 0 0 0 0 pwr pwr f3 sky130_fd_sc_hd__mux2i_4
xf4 y 0 0 0 0 pwr pwr f4 sky130_fd_sc_hd__mux2i_4

* i(t) = Q/(150p - 50p) * (exp(-t/150p) - exp(-t/50p)) from t = 50 ps.
* A B source "I = x" between n+ and n- drives x from n+ to n- through itself, so with n+ = 0
* a positive x enters node hitnode; vmeter passes it on to y and reads it as i(vmeter).
bhit 0 hitnode I = hitdir * qf * 1e-15 / 100e-12 * (time > 50e-12 ? exp(-(time - 50e-12) / 150e-12) - exp(-(time - 50e-12) / 50e-12) : 0)
vmeter hitnode {{out_pin}} 0

* Stop time 1.4 ns (2 ns before 2026-12-18): the widest pulse of the six cells' playback ends
* by 0.8 ns, and W is the same to every printed digit as with 2 ns (measured on a2bb2oi_1 Y=1 and
* nor3_2 Y=1 at their Qmax, and inv_1 at 120 and 200 fC); the slowest recovery, nor3_2 Y=1 at its
* Qmax, was at 1.767 V by 1.39 ns (where vlast was read then), within the reader's 10 % of VDD.
* Since 2026-12-20 each run stops once the pulse is over (the `stop when` in .control, its band
* picked by out_state): at the first time point past 0.5 ns (the strike at 50 ps plus 3 x 150 ps:
* the current is past its peak, at 13 % of it and falling) at which the struck node is within
* 0.1782 V of its rail (0.99 of the reader's 10 % of 1.8 V, so that the last value passes the reader),
* and before 1.4 ns (a condition first met on a run's last time point leaves a pause pending that
* stops the next run at 0). The node's conditions come first: ngspice-45 adds a time point at the
* number of a stop condition whose FIRST `when` compares `time` with it, and none for the later
* ones, so a stopped run keeps the time points, the crossings and W of a run to 1.4 ns. vlast is
* the node's last value and tlast the run's end time; qin, the current's integral from 0 to tlast,
* is compared by the reader with its own formula's integral from 50 ps to tlast.
* Measured 2026-12-20 with tests/set_stop_identity.py (`decks` with this tree and with a worktree
* at the commit before the stop, one shared extraction, then `compare`): this deck under both
* states' vectors of tests/test_set_reference_decks.py at 0.8 Qcrit, Qcrit + 2, + 25 and
* + 31.2 fC printed every tc1, tc2, tc3, vhi and vlo line (value and time) as the runs to 1.4 ns
* did; its ngspice time 16.6 s -> 9.3 s.
.control
foreach qv {{charges_fC}}
  alterparam qf = $qv
  reset
  echo "@@POINT $qv"
  if {{out_state}} = 0
    stop when v({{out_pin}}) > -0.1782 when v({{out_pin}}) < 0.1782 when time > 500e-12 when time < 1.3999999986e-9
  else
    stop when v({{out_pin}}) > 1.6218 when v({{out_pin}}) < 1.9782 when time > 500e-12 when time < 1.3999999986e-9
  end
  tran 0.5p 1.4n 0 0.5p
  meas tran tc1 when v({{out_pin}})=0.9 cross=1
  meas tran tc2 when v({{out_pin}})=0.9 cross=2
  meas tran tc3 when v({{out_pin}})=0.9 cross=3
  meas tran vhi max v({{out_pin}})
  meas tran vlo min v({{out_pin}})
  let lastv = v({{out_pin}})[length(v({{out_pin}}))-1]
  echo "vlast = $&lastv"
  let lastt = time[length(time)-1]
  echo "tlast = $&lastt"
  meas tran qin integ i(vmeter) from=0
  delete all
  destroy all
end
quit
.endc
.end
