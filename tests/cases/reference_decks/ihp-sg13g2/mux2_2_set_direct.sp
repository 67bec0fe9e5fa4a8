* pohit-reference: cell=sg13g2_mux2_2 pins=X corner=typ_1p20V_25C
* Direct SET runs of sg13g2_mux2_2 (ihp-sg13g2, sg13g2_stdcell), output X, for playback (the
* specification, section 6.4). Written apart from pohit/decks/set_strike.sp and not generated
* from it: its own current source (a B source of the formula of the specification, section 3.1),
* its own circuit text and its own width measure (two `when` crossings of 0.6 V = VDD/2, the
* specification, section 3.3; the reader takes W as their difference).
* Fields filled by pohit.checks.playback: model_lines (the kit's model lines: the PSP 103 OSDI
* modules and the MOS model library), netlist (the extracted netlist of the cell), out_pin (the
* struck output, X), out_state (0 or 1: the level of X before the strike), in_A0, in_A1, in_S
* (0 or 1 each: the input vector), charges_fC (the charges to run, in fC).
* Conditions are this deck's own: typical models (the model lines' section), 25 C, 1.2 V, the
* conditions of the kit's sg13g2_stdcell_typ_1p20V_25C Liberty (the specification, section 2.4).
*
* Load (the specification, section 3.2): four copies of the cell on X. The cell has no pin A, so
* each copy takes X on its first input in the kit's port order (X A0 A1 S VDD VSS), A0. Their
* other inputs A1, S sit at the first vector (binary order over A1 S, A1 most significant) under
* which the Liberty function X = (!S*A0)+(S*A1) depends on A0. It does only when S = 0 (with
* S = 1, X = A1 whatever A0):
*   A1=0 S=0: X = A0 -> taken (the first vector). So each copy has A1 = 0, S = 0.
* The copies' outputs are left open (nodes ld1..ld4).
{{model_lines}}
.include "{{netlist}}"
.temp 25

.param outlvl = {{out_state}}
.param qfc = 1
* the input vector (a vector that does not give out_state leaves X at the other rail, which the
* reader refuses)
.param va0 = {1.2 * {{in_A0}}}
.param va1 = {1.2 * {{in_A1}}}
.param vs = {1.2 * {{in_S}}}
* sign of the injected current: +1 into X (X at 0 is pulled up), -1 out of X (X at 1 is pulled down)
.param injdir = {outlvl == 0 ? 1 : -1}

vsup nvdd 0 1.2
vina0 na0 0 {va0}
vina1 na1 0 {va1}
vins ns 0 {vs}
* port order of the cell in the kit's netlist: X A0 A1 S VDD VSS
xdut {{out_pin}} na0 na1 ns nvdd 0 sg13g2_mux2_2
* four copies on X: A0 = X, A1 = 0, S = 0
xld1 ld1 {{out_pin}} 0 0 nvdd 0 sg13g2_mux2_2
xld2 ld2 {{out_pin}} 0 0 nvdd 0 sg13g2_mux2_2
xld3 ld3 {{out_pin}} 0 0 nvdd 0 sg13g2_mux2_2
xld4 ld4 {{out_pin}} 0 0 nvdd 0 sg13g2_mux2_2

* Injected current, from t0 = 50 ps: i = Q/(ta - tb) * (exp(-(t-t0)/ta) - exp(-(t-t0)/tb)),
* ta = 150 ps, tb = 50 ps, ta - tb = 100 ps; zero before t0. A B source "I = x" from node n+ to
* node n- carries x from n+ through itself to n-: with n+ = 0, a positive x enters node ninj,
* and vq carries it on into the struck node, so i(vq) is the current into the node.
binj 0 ninj I = injdir * qfc * 1e-15 / 100e-12 * (time > 50e-12 ? exp(-(time - 50e-12) / 150e-12) - exp(-(time - 50e-12) / 50e-12) : 0)
vq ninj {{out_pin}} 0

* Stop time 1.4 ns, the strike starting at 50 ps; time step 0.5 ps at most. Measured with
* this deck under every input vector of both states at Qcrit + 31.2 fC (Qcrit the product's coarse
* figure under that vector; Qmax of the specification, section 3.7, is about Qcrit + 6.775 fC *
* ln(100) = Qcrit + 31.2 fC): the node's level at 1.39 ns (vlast then) was farthest from its rail for
* mux2_2 X=1 under A0=1 A1=1 S=1 at 146.825 fC (Qcrit 115.625 fC): 1.19982 V, within the reader's
* 10 % of VDD. The slowest of the six ihp-sg13g2 decks, xor2_1 X=1 under A=0 B=1 at 81.25 fC, is
* back within 10 % of VDD of its rail by 0.91 ns and at 1.1977 V at 1.39 ns, with W the same to
* four digits (501.4 ps) as with 2 ns. By 1.4 ns the injected current's integral is within 2e-4 of
* Q. With this step W agrees with the product's strike deck (time step 1 ps at most) within 0.03
* of the unseen bound of the specification, section 9, at Qcrit + 2 fC, Qcrit + 25 fC and Qcrit +
* 31.2 fC under every vector of the six decks.
* Since 2026-12-20 each run stops once the pulse is over (the `stop when` in .control, its band
* picked by out_state): at the first time point past 0.5 ns (the strike at 50 ps plus 3 x 150 ps:
* the current is past its peak, at 13 % of it and falling) at which the struck node is within
* 0.1188 V of its rail (0.99 of the reader's 10 % of 1.2 V, so that the last value passes the reader),
* and before 1.4 ns (a condition first met on a run's last time point leaves a pause pending that
* stops the next run at 0). The node's conditions come first: ngspice-45 adds a time point at the
* number of a stop condition whose FIRST `when` compares `time` with it, and none for the later
* ones, so a stopped run keeps the time points, the crossings and W of a run to 1.4 ns. vlast is
* the node's last value and tlast the run's end time; qin, the current's integral from 0 to tlast,
* is compared by the reader with its own formula's integral from 50 ps to tlast.
* Measured 2026-12-20 with tests/set_stop_identity.py (`decks` with this tree and with a worktree
* at the commit before the stop, one shared extraction, then `compare`): this deck under both
* states' vectors of tests/test_set_reference_decks_sg13g2.py at 0.8 Qcrit, Qcrit + 2, + 25 and
* + 31.2 fC printed every tc1, tc2, tc3, vhi and vlo line (value and time) as the runs to 1.4 ns
* did; its ngspice time 15.0 s -> 8.6 s.
.control
foreach qv {{charges_fC}}
  alterparam qfc = $qv
  reset
  echo "@@POINT $qv"
  if {{out_state}} = 0
    stop when v({{out_pin}}) > -0.1188 when v({{out_pin}}) < 0.1188 when time > 500e-12 when time < 1.3999999986e-9
  else
    stop when v({{out_pin}}) > 1.0812 when v({{out_pin}}) < 1.3188 when time > 500e-12 when time < 1.3999999986e-9
  end
  tran 0.5p 1.4n 0 0.5p
  meas tran tc1 when v({{out_pin}})=0.6 cross=1
  meas tran tc2 when v({{out_pin}})=0.6 cross=2
  meas tran tc3 when v({{out_pin}})=0.6 cross=3
  meas tran vhi max v({{out_pin}})
  meas tran vlo min v({{out_pin}})
  let lastv = v({{out_pin}})[length(v({{out_pin}}))-1]
  echo "vlast = $&lastv"
  let lastt = time[length(time)-1]
  echo "tlast = $&lastt"
  meas tran qin integ i(vq) from=0
  delete all
  destroy all
end
quit
.endc
.end
