* pohit-reference: cell=sg13g2_a22oi_1 pins=Y corner=typ_1p20V_25C
* Direct SET runs of sg13g2_a22oi_1 (ihp-sg13g2, sg13g2_stdcell), output Y, for playback (the
* specification, section 6.4). Written apart from pohit/decks/set_strike.sp and not generated
* from it: its own current source (a B source of the formula of the specification, section 3.1),
* its own circuit text and its own width measure (two `when` crossings of 0.6 V = VDD/2, the
* specification, section 3.3; the reader takes W as their difference).
* Fields filled by pohit.checks.playback: model_lines (the kit's model lines: the PSP 103 OSDI
* modules and the MOS model library), netlist (the extracted netlist of the cell), out_pin (the
* struck output, Y), out_state (0 or 1: the level of Y before the strike), in_A1, in_A2, in_B1,
* in_B2 (0 or 1 each: the input vector), charges_fC (the charges to run, in fC).
* Conditions are this deck's own: typical models (the model lines' section), 25 C, 1.2 V, the
* conditions of the kit's sg13g2_stdcell_typ_1p20V_25C Liberty (the specification, section 2.4).
*
* Load (the specification, section 3.2): four copies of the cell on Y. The cell has no pin A, so
* each copy takes Y on its first input in the kit's port order (Y A1 A2 B1 B2 VDD VSS), A1.
* Their other inputs A2, B1, B2 sit at the first vector (binary order over A2 B1 B2, A2 most
* significant) under which the Liberty function Y = !((A1*A2)+(B1*B2)) depends on A1. It does
* when A2 = 1 (else A1*A2 = 0 whatever A1) and B1*B2 = 0 (else Y = 0 whatever A1):
*   A2=0 B1=0 B2=0, A2=0 B1=0 B2=1, A2=0 B1=1 B2=0, A2=0 B1=1 B2=1: A2 = 0, Y does not depend on A1;
*   A2=1 B1=0 B2=0: Y = !A1 -> taken (the first vector). So each copy has A2 = 1, B1 = 0, B2 = 0.
* The copies' outputs are left open (nodes ld1..ld4).
{{model_lines}}
.include "{{netlist}}"
.temp 25

.param outlvl = {{out_state}}
.param qfc = 1
* the input vector (a vector that does not give out_state leaves Y at the other rail, which the
* reader refuses)
.param va1 = {1.2 * {{in_A1}}}
.param va2 = {1.2 * {{in_A2}}}
.param vb1 = {1.2 * {{in_B1}}}
.param vb2 = {1.2 * {{in_B2}}}
* sign of the injected current: +1 into Y (Y at 0 is pulled up), -1 out of Y (Y at 1 is pulled down)
.param injdir = {outlvl == 0 ? 1 : -1}

vsup nvdd 0 1.2
vina1 na1 0 {va1}
vina2 na2 0 {va2}
vinb1 nb1 0 {vb1}
vinb2 nb2 0 {vb2}
* port order of the cell in the kit's netlist: Y A1 A2 B1 B2 VDD VSS
xdut {{out_pin}} na1 na2 nb1 nb2 nvdd 0 sg13g2_a22oi_1
* four copies on Y: A1 = Y, A2 = 1 (VDD), B1 = 0, B2 = 0
xld1 ld1 {{out_pin}} nvdd 0 0 nvdd 0 sg13g2_a22oi_1
xld2 ld2 {{out_pin}} nvdd 0 0 nvdd 0 sg13g2_a22oi_1
xld3 ld3 {{out_pin}} nvdd 0 0 nvdd 0 sg13g2_a22oi_1
xld4 ld4 {{out_pin}} nvdd 0 0 nvdd 0 sg13g2_a22oi_1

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
* a22oi_1 Y=1 under A1=1 A2=0 B1=0 B2=1 at 75.825 fC (Qcrit 44.625 fC): 1.19831 V, within the
* reader's 10 % of VDD. The slowest of the six ihp-sg13g2 decks, xor2_1 X=1 under A=0 B=1 at 81.25
* fC, is back within 10 % of VDD of its rail by 0.91 ns and at 1.1977 V at 1.39 ns, with W the
* same to four digits (501.4 ps) as with 2 ns. By 1.4 ns the injected current's integral is within
* 2e-4 of Q. With this step W agrees with the product's strike deck (time step 1 ps at most)
* within 0.03 of the unseen bound of the specification, section 9, at Qcrit + 2 fC, Qcrit + 25 fC
* and Qcrit + 31.2 fC under every vector of the six decks.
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
* did; its ngspice time 9.3 s -> 5.3 s.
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
