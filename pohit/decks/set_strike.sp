* Pohit SET strike deck: {{cell}}, struck output {{out_pin}} at logic {{state}}, inputs {{vector_text}}
* Kit {{kit}}, corner {{corner}}: model section {{section}}, {{temperature}} C, {{vdd}} V.
*
* The struck cell is the netlist extracted from the kit's layout (ad/as/pd/ps and parasitic
* capacitance). Its output {{out_pin}} carries a load of {{fanout}} extracted copies of the same
* cell (the specification, section 3.2), each with input {{load_pin}} on the struck node and its
* other inputs held at: {{load_side_text}}.
*
* Strike current (the specification, section 3.1):
*   i(t) = Q/(tau_alpha - tau_beta) * (exp(-t/tau_alpha) - exp(-t/tau_beta)), t from t_strike,
* written as ngspice's EXP source with both delays equal to t_strike, rise constant tau_beta and
* fall constant tau_alpha: EXP(0 Ipk td tau_beta td tau_alpha) = Ipk*(exp(-t/tau_alpha) - exp(-t/tau_beta))
* for t > td, with Ipk = Q/(tau_alpha - tau_beta). q_fC is the charge in fC.
* Direction: {{direction_text}}.
* vsense is a 0 V source in series; i(vsense) is the current INTO the struck node.
*
* Measures of every point (meas commands after its tran, so a failed one prints in order):
*   vstart  node level just before the strike (the state the vector gives)
*   vpeak   the node's {{peak_kind}} after the strike (its excursion towards the other rail)
*   w       time between the node's two crossings of {{w_level}} V (section 3.3); it fails when the
*           node never crosses, and the caller tells that (W = 0, vpeak short of the level) from a
*           failed measure (vpeak past the level) and raises on the latter
*   vend    the node's LAST value (echoed): it must have recovered to its rail
*   tend    the run's end time (echoed): where it stopped, or its stop time {{tstop}} s
*   qinj    the integral of the current into the node from 0 to the end: it must be +-Q times
*           the share of the current's integral reached by then (its formula to tend)
* Stop: each run ends once the pulse is over, at the first time point after {{t_settle}} s (the
* strike plus 3 tau_alpha) at which the node is back within {{settle_band}} V of its rail (a little
* inside the reader's own end check), and before {{t_before_end}} s, just before its stop time (a
* condition first met on a run's last time point leaves a pause pending that would stop the next
* point's run at 0); a node that never recovers runs to {{tstop}} s. The node's conditions come
* first: ngspice-45 sets a breakpoint, an added time point that moves later crossings in their 7th
* digit, at the number of a stop condition whose first `when` compares `time` with it, and none
* for the later `when`s, so a stopped run has the time points, and the crossings, of a run to its
* stop time.
* Max time step: {{tmax_step}} s. Points: one alterparam/reset/tran per charge, each after an
* @@POINT marker naming its charge in fC; each ends with `delete all` (its stop condition) and
* `destroy all` (its vectors).
{{model_lines}}
.include "{{netlist}}"
.temp {{temperature}}
.param vdd={{vdd}}
.param q_fC=0
.param tau_alpha={{tau_alpha}} tau_beta={{tau_beta}} t_strike={{t_strike}}

Vvdd vdd 0 {vdd}
Vvss vss 0 0
{{input_sources}}
* struck cell
Xdut {{dut_nodes}} {{subckt}}
* load
{{load_lines}}
* strike
Istrike {{inj_plus}} {{inj_minus}} EXP(0 {q_fC*1e-15/(tau_alpha-tau_beta)} {t_strike} {tau_beta} {t_strike} {tau_alpha})
Vsense strike_src {{struck}} 0

.control
foreach qv {{charges_fC}}
  alterparam q_fC = $qv
  reset
  echo "@@POINT $qv"
  {{stop_when}}
  tran {{tstep}} {{tstop}} 0 {{tmax_step}}
  meas tran vstart find v({{struck}}) at={{t_strike}}
  meas tran vpeak {{peak_kind}} v({{struck}}) from={{t_strike}}
  meas tran w trig v({{struck}}) val={{w_level}} {{edge_away}}=1 targ v({{struck}}) val={{w_level}} {{edge_back}}=1
  let v_last = v({{struck}})[length(v({{struck}}))-1]
  echo "vend = $&v_last"
  let t_last = time[length(time)-1]
  echo "tend = $&t_last"
  meas tran qinj integ i(Vsense) from=0
  delete all
  destroy all
end
quit
.endc
.end
