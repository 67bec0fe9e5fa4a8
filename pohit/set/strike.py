"""Strike runs: the deck pohit/decks/set_strike.sp for one struck output and state, run in
ngspice for a list of charges (one process, one alterparam/reset/tran point per charge), each
point judged into a pulse width W.

The current is the double exponential of the specification, section 3.1 (tau_alpha, tau_beta
from pohit.limits); the load is limits.FANOUT copies of the cell (section 3.2); W is the time
between the struck node's two crossings of limits.WIDTH_THRESHOLD * VDD (section 3.3).

Each run ends once the pulse is over (stop_when_recovered, ngspice's `stop when`): at the first
time point past T_STRIKE + T_SETTLE (3 tau_alpha after the strike starts) at which the struck node
is back within STOP_SETTLE_SHARE of LEVEL_FRACTION * VDD of its rail, and before its stop time
T_STRIKE + T_AFTER (1.6 ns), which bounds a run whose node never recovers. The stop adds no time
point (see stop_when_recovered for the order of its conditions), so the crossings before it, and
W, are those of a run to the stop time.

Every point is checked before its W is used:
- vstart: the node sits within LEVEL_FRACTION * VDD of the state's rail before the strike;
- vend: its LAST value (where the run stopped, or at the stop time) is back there: the node has
  recovered;
- tend: the run ended between T_STRIKE + T_SETTLE and its stop time (a run stopped before, as one
  stopped at 0 by a pause left pending, is refused);
- qinj: the integral of the current into the node, from 0 to tend, is +1 (state 0) or -1 (state 1)
  times injected_fC(Q, tend), the integral of the specification's current from the strike to tend,
  within QINJ_REL_TOL of Q (charge unit and direction);
- W: a failed W measure is W = 0 only when the node's peak excursion stays short of the
  crossing level; a failed measure with the peak past the level, or a measured W with the peak
  short of it, raises SetError.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import limits
from ..kit import Kit
from ..spice import SpiceError, deck_template, render, run_deck
from . import SetError

T_STRIKE = 100e-12       # s: strike start; the node sits at its DC level before it
T_AFTER = 10 * limits.TAU_ALPHA   # s: the stop time after the strike start (1.5 ns): the longest a
                         # run goes, when its node has not recovered before (see T_SETTLE)
T_SETTLE = 3 * limits.TAU_ALPHA   # s: a run stops once its node is back at its rail, but not before
# this long after the strike start (450 ps). The current peaks at tau_alpha*tau_beta/(tau_alpha -
# tau_beta) * ln(tau_alpha/tau_beta) = 82 ps after the strike; at 3 tau_alpha it is down to 13 % of
# that peak and falls as exp(-t/tau_alpha) (the tau_beta term is e^-6 = 0.25 % of it), and 92.5 %
# of Q has gone in: the node, back within the stop's band of its rail on a current that only
# falls, does not leave it again, and a pulse's excursion (which follows the current's peak) is
# over. Every run that stops before its stop time stops at the first time point past this time at
# which the node is back (a node that never left its rail, below Qcrit, stops here).
# Measured 2026-12-20 with tests/set_stop_identity.py (with this tree and with a worktree at the
# commit before the stop, each under `taskset -c 2-5` on 4 workers, one shared extraction, then
# `compare`). `run`: sky130A inv_1 Y=0 and Y=1, nor3_2 Y=1, fa_1 COUT=1 and ihp-sg13g2 inv_1 Y=1,
# every strike run of the coarse search (all vectors), the finer bisection and the samples, and the
# playback's reference runs (160 ngspice logs, 442 points), printed every vstart, vpeak, W and
# crossing-time line the same and wrote every set.json and table the same bytes; ngspice summed
# 334.9 s -> 184.2 s (inv_1 24.1 -> 16.3 s, nor3_2 51.5 -> 32.8 s, fa_1 231.8 -> 120.8 s, ihp-sg13g2
# inv_1 27.6 -> 14.3 s). Two more pairs of the same runs, under other loads of the machine's other
# cores: 287.6 -> 204.4 s (separate extractions), and 325.9 -> 216.3 s (the new tree run first).
# `decks`: the strike deck and the reference deck of every cell, output and state of both kits at
# 0.8 Qcrit, Qcrit + 2, + 25 and + 31.2 fC, the same lines too; 232.6 s -> 131.6 s.
STOP_SETTLE_SHARE = 0.99  # the run stops within this share of LEVEL_FRACTION * VDD of the state's
                         # rail: a little inside the end check, so that the last value passes it
STOP_BEFORE_END = 1e-9   # the stop condition holds only before (1 - this) x the stop time: one first
                         # met on the run's last time point leaves a pause pending in ngspice-45, and
                         # the next point's run in the deck would stop at time 0
TSTEP = 1e-12            # s: print step of tran
TMAX_STEP = 1e-12        # s: max time step of the sample and coarse-bisection runs
QINJ_REL_TOL = 0.005     # the integral of the injected current within 0.5 % of Q of its formula's value
LEVEL_FRACTION = 0.1     # vstart and vend within 10 % of VDD of the state's rail
PRINT_REL = 1e-5         # ngspice echoes tend to 6 significant digits: the bounds on it allow this
CHARGE_DECIMALS = 6      # charges are run and reported rounded to 1e-6 fC

MEASURES = ("vstart", "vpeak", "w", "vend", "tend", "qinj")

# ngspice goes on after a control command it does not know, printing this on stdout; the
# runner (pohit.spice) does not take it for an error, so the SET decks' callers look for it.
_IGNORED_COMMAND = re.compile(r"^.*(no such command available|command '\w+' skipped).*$", re.M)


def ignored_commands(log: str) -> list[str]:
    """Lines of an ngspice log saying a control command was not run."""
    return [m.group(0).strip() for m in _IGNORED_COMMAND.finditer(log)]


def round_charge(q_fC: float) -> float:
    return round(float(q_fC), CHARGE_DECIMALS)


def fmt_charge(q_fC: float) -> str:
    return f"{round_charge(q_fC):.{CHARGE_DECIMALS}f}"


def fmt(x: float) -> str:
    return f"{x:.9g}"


@dataclass(frozen=True)
class StrikeSetup:
    """One struck output in one state under one input vector.

    supplies: port -> 'vdd' or 'vss' (from the Liberty pg_pin types); vector: input pin -> 0/1;
    load_side: the load copies' other inputs -> 0/1."""
    kit: Kit
    cell: str                    # full cell name (the subckt)
    ports: tuple                 # subckt port order
    inputs: tuple
    outputs: tuple
    supplies: dict
    out_pin: str
    state: int
    vector: dict
    netlist: Path                # the extracted netlist (Extracted.rc_netlist)
    load_pin: str
    load_side: dict = field(default_factory=dict)
    fanout: int = limits.FANOUT

    def __post_init__(self):
        if self.state not in (0, 1):
            raise SetError(f"state must be 0 or 1, got {self.state!r}")
        if self.out_pin not in self.outputs:
            raise SetError(f"{self.out_pin} is not an output of {self.cell} ({self.outputs})")
        if set(self.vector) != set(self.inputs):
            raise SetError(f"vector {self.vector} does not set exactly the inputs {self.inputs}")
        if self.load_pin not in self.inputs:
            raise SetError(f"load pin {self.load_pin} is not an input of {self.cell}")
        if set(self.load_side) != set(self.inputs) - {self.load_pin}:
            raise SetError(f"load side inputs {self.load_side} do not match {self.inputs} less {self.load_pin}")
        for p in self.ports:
            if p not in self.inputs and p not in self.outputs and p not in self.supplies:
                raise SetError(f"port {p} of {self.cell} is neither a pin nor a supply")

    @property
    def vdd(self) -> float:
        return self.kit.conditions.vdd

    @property
    def struck(self) -> str:
        return f"out_{self.out_pin}".lower()

    @property
    def vector_text(self) -> str:
        return " ".join(f"{p}={self.vector[p]}" for p in self.inputs)


@dataclass(frozen=True)
class StrikePoint:
    q_fC: float
    w_s: float                   # 0.0 when the node does not cross the level
    vpeak_V: float
    vstart_V: float
    vend_V: float                # the node's last value (where the run stopped)
    qinj_fC: float               # integral of the current into the node, from 0 to tend
    tend_s: float = T_STRIKE + T_AFTER   # where the run ended

    @property
    def crossed(self) -> bool:
        return self.w_s > 0.0


def injected_fC(q_fC: float, t_end_s: float) -> float:
    """The integral (fC) of the specification's current (section 3.1) of charge q_fC from the strike
    start T_STRIKE to t_end_s: Q * (1 - (tau_alpha exp(-t/tau_alpha) - tau_beta exp(-t/tau_beta)) /
    (tau_alpha - tau_beta)), t = t_end_s - T_STRIKE; 0 before the strike. It tends to Q."""
    if not (math.isfinite(q_fC) and math.isfinite(t_end_s)):
        raise SetError(f"injected charge of {q_fC} fC to {t_end_s} s: not a number")
    t = t_end_s - T_STRIKE
    if t <= 0:
        return 0.0
    ta, tb = limits.TAU_ALPHA, limits.TAU_BETA
    return q_fC * (1.0 - (ta * math.exp(-t / ta) - tb * math.exp(-t / tb)) / (ta - tb))


_NODE = re.compile(r"^[a-z_][a-z0-9_]*$")


def stop_when_recovered(state: int, vdd: float, node: str, tstop_s: float) -> str:
    """ngspice's stop condition of a strike run (all its `when`s must hold): `node` is within
    STOP_SETTLE_SHARE of LEVEL_FRACTION * VDD of the state's rail, on either side, the time is past
    T_STRIKE + T_SETTLE, and it is before (1 - STOP_BEFORE_END) x the stop time tstop_s. The node's
    conditions come first: ngspice-45 sets a breakpoint (an added time point) at the number of a
    stop condition whose FIRST `when` compares `time` with it, and none for the later ones.
    Measured 2026-12-20 with ngspice-45 on inv_1 Y=1 at 120 fC (build_deck's deck, its stop line
    varied): `stop when time > 5.5e-10 when v(out_y) > 100`, which never fires, gave the run 1611
    time points instead of 1608 and W 5.321204e-10 s instead of 5.321202e-10 s; `stop when v(out_y)
    > 100 when time > 5.5e-10 when time < 1.5999999984e-09` gave 1608 and W as before (tests/
    test_set_stop.py, test_stopped_run_gives_the_full_runs_width, fails on the first order). Holding
    the two times as the voltages of 0 V-tied DC sources instead (`time > v(t_settle)`: no
    breakpoint either) moved round-off: tests/set_stop_identity.py found W of fa_1 COUT=1 near its
    Qcrit off in the 7th digit (2.361127e-11 s against 2.361126e-11 s at 63.5 fC)."""
    if state not in (0, 1):
        raise SetError(f"stop condition of state {state!r}: not 0 or 1")
    for name, x in (("VDD", vdd), ("stop time", tstop_s)):
        if not (isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) and x > 0):
            raise SetError(f"stop condition at {name} {x!r}: not a positive number")
    if not tstop_s > T_STRIKE + T_SETTLE:
        raise SetError(f"stop time {tstop_s} s is not past the earliest stop {T_STRIKE + T_SETTLE} s")
    if not (isinstance(node, str) and _NODE.match(node)):
        raise SetError(f"stop condition on node {node!r}: not a plain lower-case node name")
    rail = 0.0 if state == 0 else float(vdd)
    band = STOP_SETTLE_SHARE * LEVEL_FRACTION * vdd
    return (f"stop when v({node}) > {fmt(rail - band)} when v({node}) < {fmt(rail + band)} "
            f"when time > {fmt(T_STRIKE + T_SETTLE)} when time < {tstop_s * (1 - STOP_BEFORE_END):.12e}")


def _instance(setup: StrikeSetup, nodes: dict) -> str:
    return " ".join(nodes[p] if p in nodes else setup.supplies[p] for p in setup.ports)


def build_deck(setup: StrikeSetup, charges_fC, tmax_step: float = TMAX_STEP) -> str:
    """The strike deck for `charges_fC` (each > 0 fC), max time step `tmax_step` (s)."""
    qs = [round_charge(q) for q in charges_fC]
    if not qs:
        raise SetError("no charges to run")
    for q in qs:
        if not math.isfinite(q) or q <= 0:
            raise SetError(f"charge {q} fC is not a positive number")
    if not (tmax_step > 0 and math.isfinite(tmax_step)):
        raise SetError(f"max time step {tmax_step} is not positive")
    kit, vdd = setup.kit, setup.vdd
    tstop = T_STRIKE + T_AFTER
    # DUT: inputs from sources, the struck output on the struck node, other outputs open.
    nodes = {p: f"in_{p}".lower() for p in setup.inputs}
    for o in setup.outputs:
        nodes[o] = f"out_{o}".lower()
    sources = "\n".join(f"Vin_{p} in_{p.lower()} 0 {fmt(vdd * setup.vector[p])}" for p in setup.inputs)
    loads = []
    for k in range(1, setup.fanout + 1):
        ln = {setup.load_pin: setup.struck}
        for p, v in setup.load_side.items():
            ln[p] = "vdd" if v else "vss"
        for o in setup.outputs:
            ln[o] = f"load{k}_{o}".lower()
        loads.append(f"Xload{k} {_instance(setup, ln)} {setup.cell}")
    if setup.state == 0:
        inj_plus, inj_minus = "0", "strike_src"      # pushes current into the struck node
        direction = "output at logic 0: the current flows INTO the struck node (raises it)"
        peak, away, back = "max", "rise", "fall"
    else:
        inj_plus, inj_minus = "strike_src", "0"      # draws current out of the struck node
        direction = "output at logic 1: the current flows OUT of the struck node (lowers it)"
        peak, away, back = "min", "fall", "rise"
    side_text = " ".join(f"{p}={v}" for p, v in setup.load_side.items()) or "(no other inputs)"
    c = kit.conditions
    return render(
        deck_template("set_strike.sp"),
        cell=setup.cell, out_pin=setup.out_pin, state=setup.state, vector_text=setup.vector_text,
        kit=kit.name, corner=c.corner, section=c.section, temperature=fmt(c.temperature), vdd=fmt(vdd),
        fanout=setup.fanout, load_pin=setup.load_pin, load_side_text=side_text, direction_text=direction,
        peak_kind=peak, w_level=fmt(limits.WIDTH_THRESHOLD * vdd), tmax_step=fmt(tmax_step),
        model_lines="\n".join(kit.model_lines("short")), netlist=str(setup.netlist),
        tau_alpha=fmt(limits.TAU_ALPHA), tau_beta=fmt(limits.TAU_BETA), t_strike=fmt(T_STRIKE),
        input_sources=sources, dut_nodes=_instance(setup, nodes), subckt=setup.cell,
        load_lines="\n".join(loads), inj_plus=inj_plus, inj_minus=inj_minus, struck=setup.struck,
        edge_away=away, edge_back=back, tstop=fmt(tstop), t_settle=fmt(T_STRIKE + T_SETTLE),
        t_before_end=f"{tstop * (1 - STOP_BEFORE_END):.12e}",
        settle_band=fmt(STOP_SETTLE_SHARE * LEVEL_FRACTION * vdd),
        stop_when=stop_when_recovered(setup.state, vdd, setup.struck, tstop),
        tstep=fmt(TSTEP), charges_fC=" ".join(fmt_charge(q) for q in qs))


def judge_point(state: int, vdd: float, q_fC: float, meas: dict) -> StrikePoint:
    """One point's measures (volts, seconds, coulombs) -> StrikePoint; raises SetError on
    anything inconsistent (see the module text)."""
    for k in ("vstart", "vpeak", "vend", "tend", "qinj"):
        if meas.get(k) is None:
            raise SetError(f"measure {k} missing or failed at {q_fC} fC")
    rail = 0.0 if state == 0 else vdd
    level = limits.WIDTH_THRESHOLD * vdd
    vstart, vpeak, vend, tend = meas["vstart"], meas["vpeak"], meas["vend"], meas["tend"]
    tstop, t_settle = T_STRIKE + T_AFTER, T_STRIKE + T_SETTLE
    if not (t_settle * (1 - PRINT_REL) <= tend <= tstop * (1 + PRINT_REL)):
        raise SetError(f"the run at {q_fC} fC ended at {tend:.6g} s, outside [{t_settle:.6g}, {tstop:.6g}] s: "
                       f"it stopped before the node could be judged, or ran past its stop time")
    if abs(vstart - rail) > LEVEL_FRACTION * vdd:
        raise SetError(f"struck node at {vstart:.4g} V before the strike, not at logic {state} ({rail} V)")
    if abs(vend - rail) > LEVEL_FRACTION * vdd:
        raise SetError(f"struck node at {vend:.4g} V at the end of the run ({tend:.6g} s) after {q_fC} fC: "
                       f"not recovered to logic {state} ({rail} V); the run is too short")
    qinj_fC = meas["qinj"] * 1e15
    expected = (1 if state == 0 else -1) * injected_fC(q_fC, tend)
    if abs(qinj_fC - expected) > QINJ_REL_TOL * abs(q_fC):
        raise SetError(f"integral of the current into the node is {qinj_fC:.6g} fC by the run's end at {tend:.6g} s, "
                       f"expected {expected:.6g} fC (state {state}) within {QINJ_REL_TOL:.1%} of {q_fC:.6g} fC")
    crossed = vpeak > level if state == 0 else vpeak < level
    w = meas.get("w")
    if w is None:
        if crossed:
            raise SetError(f"W measure failed at {q_fC} fC although the node reached {vpeak:.4g} V, "
                           f"past the level {level:.4g} V")
        w = 0.0
    else:
        if not crossed:
            raise SetError(f"W = {w:.4g} s measured at {q_fC} fC but the node's peak {vpeak:.4g} V "
                           f"stays short of {level:.4g} V")
        if not (w > 0 and math.isfinite(w)):
            raise SetError(f"W = {w} s at {q_fC} fC is not a positive width")
    return StrikePoint(q_fC=q_fC, w_s=float(w), vpeak_V=vpeak, vstart_V=vstart, vend_V=vend, qinj_fC=qinj_fC,
                       tend_s=tend)


def run_charges(setup: StrikeSetup, charges_fC, run_dir: Path, name: str = "strike",
                tmax_step: float = TMAX_STEP) -> list[StrikePoint]:
    """Run the strike deck for every charge (fC) in one ngspice process; one StrikePoint each,
    in the order given."""
    qs = [round_charge(q) for q in charges_fC]
    if len(set(qs)) != len(qs):
        raise SetError(f"charges repeat after rounding to 1e-{CHARGE_DECIMALS} fC: {qs}")
    deck = build_deck(setup, qs, tmax_step)
    try:
        res = run_deck(deck, Path(run_dir), name, expect=MEASURES, allow_failed=("w",))
    except SpiceError as e:
        raise SetError(f"strike run {name} of {setup.cell} {setup.out_pin}={setup.state}: {e}") from e
    bad = ignored_commands(res.stdout)
    if bad:
        raise SetError(f"strike run {name}: ngspice skipped commands: {bad[:3]}")
    if len(res.points) != len(qs):
        raise SetError(f"strike run {name}: {len(res.points)} points printed for {len(qs)} charges")
    out = []
    for q, (label, meas) in zip(qs, res.points):
        try:
            lq = float(label)
        except ValueError:
            raise SetError(f"strike run {name}: point label {label!r} is not a charge") from None
        if round_charge(lq) != q:
            raise SetError(f"strike run {name}: point {label} out of order, expected {fmt_charge(q)}")
        out.append(judge_point(setup.state, setup.vdd, q, meas))
    return out
