"""Strike runs: the deck pohit/decks/set_strike.sp for one struck output and state, run in
ngspice for a list of charges (one process, one alterparam/reset/tran point per charge), each
point judged into a pulse width W.

The current is the double exponential of the specification, section 3.1 (tau_alpha, tau_beta
from pohit.limits); the load is limits.FANOUT copies of the cell (section 3.2); W is the time
between the struck node's two crossings of limits.WIDTH_THRESHOLD * VDD (section 3.3).

Every point is checked before its W is used:
- vstart: the node sits within LEVEL_FRACTION * VDD of the state's rail before the strike;
- vend: it is back there at the end of the run (the run is long enough for it to recover);
- qinj: the integral of the current into the node is +Q (state 0) or -Q (state 1) within
  QINJ_REL_TOL (charge unit and direction);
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
T_AFTER = 10 * limits.TAU_ALPHA   # s: simulated time after the strike start (1.5 ns)
# After 10 tau_alpha the current's integral reaches Q to within
# tau_alpha/(tau_alpha-tau_beta) * exp(-10) = 7e-5 of Q, well inside QINJ_REL_TOL; every point
# also checks that the node is back at its rail by then (vend).
TSTEP = 1e-12            # s: print step of tran
TMAX_STEP = 1e-12        # s: max time step of the sample and coarse-bisection runs
T_END_MARGIN = 10e-12    # s: vend is read this long before the end of the run
QINJ_REL_TOL = 0.005     # the integral of the injected current within 0.5 % of Q
LEVEL_FRACTION = 0.1     # vstart and vend within 10 % of VDD of the state's rail
CHARGE_DECIMALS = 6      # charges are run and reported rounded to 1e-6 fC

MEASURES = ("vstart", "vpeak", "w", "vend", "qinj")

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
    vend_V: float
    qinj_fC: float               # integral of the current into the node

    @property
    def crossed(self) -> bool:
        return self.w_s > 0.0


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
        edge_away=away, edge_back=back, t_end_check=fmt(tstop - T_END_MARGIN), tstop=fmt(tstop),
        tstep=fmt(TSTEP), charges_fC=" ".join(fmt_charge(q) for q in qs))


def judge_point(state: int, vdd: float, q_fC: float, meas: dict) -> StrikePoint:
    """One point's measures (volts, seconds, coulombs) -> StrikePoint; raises SetError on
    anything inconsistent (see the module text)."""
    for k in ("vstart", "vpeak", "vend", "qinj"):
        if meas.get(k) is None:
            raise SetError(f"measure {k} missing or failed at {q_fC} fC")
    rail = 0.0 if state == 0 else vdd
    level = limits.WIDTH_THRESHOLD * vdd
    vstart, vpeak, vend = meas["vstart"], meas["vpeak"], meas["vend"]
    if abs(vstart - rail) > LEVEL_FRACTION * vdd:
        raise SetError(f"struck node at {vstart:.4g} V before the strike, not at logic {state} ({rail} V)")
    if abs(vend - rail) > LEVEL_FRACTION * vdd:
        raise SetError(f"struck node at {vend:.4g} V at the end of the run after {q_fC} fC: "
                       f"not recovered to logic {state} ({rail} V); the run is too short")
    qinj_fC = meas["qinj"] * 1e15
    expected = q_fC if state == 0 else -q_fC
    if abs(qinj_fC - expected) > QINJ_REL_TOL * abs(q_fC):
        raise SetError(f"integral of the current into the node is {qinj_fC:.6g} fC, expected {expected:.6g} fC "
                       f"(state {state}) within {QINJ_REL_TOL:.1%}")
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
    return StrikePoint(q_fC=q_fC, w_s=float(w), vpeak_V=vpeak, vstart_V=vstart, vend_V=vend, qinj_fC=qinj_fC)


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
