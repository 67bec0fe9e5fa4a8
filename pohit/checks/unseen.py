"""Unseen-points gate (the specification, section 9: unseen_rel 5 %, unseen_abs 2 ps, the larger
bound applies; limits.within_unseen).

For each timing group of a written cell (a non-unate pin has a positive_unate and a negative_unate
group), the written tables are looked up (bilinear, pohit.checks.interp) at a fixed list of
(input slew, output load) points that lie off the table's grid in both axes, including the last
interval of each axis, and, on a refined grid (the specification, section 5), at the centre of every
cell of the written grid that the refinement made (a cell with an added value at one of its ends,
refined_cell_centres). Each is compared with the worst, per table type, of ngspice runs
under every side vector of the group's sense that the cell's function gives (this module's own
reading of the function, apart from pohit.timing.arcs). The runs use a reference deck written apart
from Pohit's characterisation decks (pohit/reference_decks/nldm_unseen_ref.sp: its own ramp source and
measures) on the cell's extracted netlist. Per table type the worst point (largest error over its
bound) must be within bound. The written senses of each pin must be the function's, and each run
must show its vector's sense.

Input slew: a table's slew (index_1 and the transition values) times slew_derate_from_library is
the time between the library's slew thresholds; the ramp's 0-100 % time is that divided by the
thresholds' span (20-80 % with derate 1: slew / 0.6). Delays run from the input threshold to the output
threshold, transitions between the slew thresholds, all as the written library states them.

Reference runs, many to an ngspice process: every run of one wiring (related input, output pin and
side vector), whatever its slew, load and first input edge, is a point of one deck (an alterparam /
reset loop, each point after an `echo "@@POINT <label>"` line, read by pohit.spice), at most
POINTS_PER_DECK points a deck; a cell's decks are split further until each worker has one, and they
run on pohit.pool.run_jobs, the costliest deck first. compare_cell runs all its groups' points
together. `reset` re-reads the circuit before each point, so a point's figures do not depend on the
deck it shares: tests/test_unseen_batch.py runs the same fa_1 points in one deck and in decks of one
point each, in reverse order, and finds them equal to the last digit. The side inputs stay tied to
the rails, one side vector a deck: held by sources of their own (so that one deck could take every
vector) they moved fa_1's delays by up to 0.17 ps (ngspice's step control sees the sources'
branches), tied they give the figures recorded before this change.

The second input edge: before, every run had two input edges (the input went back), the second only
a settling check that the output comes back to the rail it started at; its figures were never read.
It is now kept on a fixed few runs only, those at the first fixed point (SETTLE_CHECK_POINTS) under
each side vector, both first edges: whether the output comes back is a property of the cell under
that vector, not of the slew and load. Every other run has one input edge and stops 0.1 ns after
the time the two-edge run gave its second edge; it must start at one rail and end at the other
(within RAIL_FRACTION of VDD) and cross no output threshold a second time; else it is refused as
undecided, never read. Up to the end of its first edge a one-edge run is the two-edge run (the same
source, step and circuit), so its figures are those the two-edge run gave.

Time step: max(1 ps, the two-edge run's stop time / REF_STEPS), for one-edge runs too. REF_STEPS is
kept: it acts, for the step is above its 1 ps floor at clkbuf_8's heavy loads (on the kit's grid 2 of
its 5 fixed points, 2.4 and 3.0 ps at 0.58 and 0.65 pF; every other cell's fixed points sit at the
floor), and defined so, no point's step moves.

Measured (compare_cell with refined=True on the committed sample library, 2 workers, this machine):
fa_1 141.2 s in 228 ngspice processes before, 64.0 s in 18 after; nand2_1 6.7 s in 60, 2.4 s in 3.
The time left is the transient runs themselves (1 ps step, the settle times above). At the
recorded points (tests/cases/unseen_reference_points.json) and at those two cells' 348 gate points
no reference value moved by more than 0.25 % of its bound.

rejudge looks the gate's points up again in another (the written) Liberty file, keeping their
reference values: the written library is judged as written, not its candidate.
"""
from __future__ import annotations

import dataclasses
import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import libread, limits, pool, spice
from ..libread import TABLE_TYPES
from . import REFERENCE_DECKS, CheckError, GateFailed, existing_file
from .interp import bilinear

REF_DECK = REFERENCE_DECKS / "nldm_unseen_ref.sp"

# The fixed unseen points: (interval on index_1, fraction of it, interval on index_2, fraction).
# Interval -1 is the last one. Each point is off the grid on both axes; the third to fifth lie
# in the last interval of index_1, of index_2 and of both.
POINTS = (
    (1, 0.5, 1, 0.5),
    (3, 0.37, 4, 0.61),
    (-1, 0.5, 2, 0.45),
    (2, 0.55, -1, 0.5),
    (-1, 0.4, -1, 0.6),
)

POWER_PORTS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
MEASURES = ("v_out_start", "v_out_between", "v_out_stop", "t_in_1", "t_in_2", "t_out_1", "t_out_2",
            "t_lo_1", "t_hi_1", "t_lo_2", "t_hi_2")
# the measures of the second input edge: failed (no crossing, past the stop) in a one-edge run
SECOND_EDGE = ("v_out_stop", "t_in_2", "t_out_2", "t_lo_2", "t_hi_2")
RAIL_FRACTION = 0.02      # an output counts as settled within 2 % of VDD of its rail
# Time the output is given to settle after each input ramp ends: floor + a share of the ramp + a
# time per pF of load (an RC of 10 kohm four times over is 40 ns/pF). A run that has not settled
# within 2 % of a rail by the next edge or the end is refused as undecided (edges_from_measures,
# first_edge_from_measures), never read. Each was 2 ns, 3 ramps and 60 ns/pF before fa_1 and
# mux2i_4 came in, whose runs took 2 s each at that length.
SETTLE_FLOOR_NS = 0.5
SETTLE_PER_RAMP = 1.0
SETTLE_NS_PER_PF = 40.0
REF_STEPS = 20000         # time step: the two-edge run's stop time / REF_STEPS, at least MIN_STEP_NS
MIN_STEP_NS = 0.001
T_RISE_NS = 0.2           # the first input edge starts here
STOP_AFTER_NS = 0.1       # a run stops this long after its last settle time
POINTS_PER_DECK = 28      # transient runs (points) of one ngspice process, at most
SETTLE_CHECK_POINTS = (0,)  # indices into POINTS whose runs keep the second input edge
IN_END_FRACTION = 1e-6    # a one-edge run's stop: the input within this fraction of VDD of its end
STOP_SETTLE_SHARE = 0.99  # ... and the output within this share of RAIL_FRACTION of its end rail (a
                          # little inside the reader's bound, so that the last value passes it)
STOP_BEFORE_END = 1e-9    # ... and the time before (1 - this) x the stop time


# --- library figures ------------------------------------------------------------------------

_TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
_CAP_UNITS = {"ff": 1e-15, "pf": 1e-12}


@dataclass(frozen=True)
class LibFigures:
    time_s: float                   # seconds per Liberty time unit
    cap_F: float                    # farads per Liberty capacitance unit
    input_pct: float                # input threshold, % of VDD
    output_pct: float               # output threshold, % of VDD
    slew_lo_pct: float
    slew_hi_pct: float
    slew_derate: float
    vdd: float | None               # nom_voltage, if the library gives it
    name: str


def _required(a: dict, key: str, path) -> str:
    if key not in a:
        raise CheckError(f"{path}: no {key}")
    return a[key]


def _same(a: dict, k1: str, k2: str) -> float:
    for k in (k1, k2):
        if k not in a:
            raise CheckError(f"the written library has no {k}")
    v1, v2 = float(a[k1]), float(a[k2])
    if v1 != v2:
        raise CheckError(f"{k1} {v1} differs from {k2} {v2}; the reference decks take one threshold per kind")
    return v1


def library_figures(path) -> LibFigures:
    """Units and thresholds of a written library (its header)."""
    text = existing_file(path, "Liberty file").read_text()
    end = re.search(r"^\s*cell\s*\(", text, re.M)
    try:
        head = libread.parse(text[:end.start()] + "}\n" if end else text)
    except libread.LibertyParseError as e:
        raise CheckError(f"{path}: {e}") from None
    a = head.attrs
    tu = a.get("time_unit", "").replace(" ", "").lower()
    if tu not in _TIME_UNITS:
        raise CheckError(f"{path}: time_unit {a.get('time_unit')!r} is not one of {sorted(_TIME_UNITS)}")
    cl = head.complex.get("capacitive_load_unit")
    if not cl or len(cl[0]) != 2 or cl[0][1].strip().lower() not in _CAP_UNITS:
        raise CheckError(f"{path}: capacitive_load_unit {cl!r} not understood")
    cap = float(cl[0][0]) * _CAP_UNITS[cl[0][1].strip().lower()]
    return LibFigures(
        time_s=_TIME_UNITS[tu], cap_F=cap,
        input_pct=_same(a, "input_threshold_pct_rise", "input_threshold_pct_fall"),
        output_pct=_same(a, "output_threshold_pct_rise", "output_threshold_pct_fall"),
        slew_lo_pct=_same(a, "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
        slew_hi_pct=_same(a, "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"),
        slew_derate=float(_required(a, "slew_derate_from_library", path)),
        vdd=float(a["nom_voltage"]) if "nom_voltage" in a else None,
        name=head.name)


def ramp_s(slew_s: float, fig: LibFigures) -> float:
    """0-100 % time of an ideal ramp whose slew (as the library's index measures it) is slew_s."""
    return slew_s * fig.slew_derate / ((fig.slew_hi_pct - fig.slew_lo_pct) / 100.0)


# --- Liberty functions ------------------------------------------------------------------------

_FTOK = re.compile(r"\s*([A-Za-z_][\w\[\]]*|[01]|[!'&*|+^()])")


def eval_function(expr: str, values: dict) -> int:
    """Value (0/1) of a Liberty `function` string; operators by precedence: ' and !, ^,
    & * and a space (AND), | + (OR)."""
    toks, pos, s = [], 0, expr.strip()
    while pos < len(s):
        m = _FTOK.match(s, pos)
        if not m:
            raise CheckError(f"cannot read the function {expr!r} at {s[pos:]!r}")
        toks.append(m.group(1))
        pos = m.end()
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def primary():
        nonlocal i
        t = peek()
        if t is None:
            raise CheckError(f"function {expr!r} ends early")
        i += 1
        if t == "!":
            v = 1 - primary()
        elif t == "(":
            v = or_expr()
            if peek() != ")":
                raise CheckError(f"function {expr!r}: no ')'")
            i += 1
        elif t in ("0", "1"):
            v = int(t)
        elif t[0].isalpha() or t[0] == "_":
            if t not in values:
                raise CheckError(f"function {expr!r}: no value for {t}")
            v = int(values[t])
        else:
            raise CheckError(f"function {expr!r}: unexpected {t!r}")
        while peek() == "'":
            i += 1
            v = 1 - v
        return v

    def xor_expr():
        nonlocal i
        v = primary()
        while peek() == "^":
            i += 1
            v ^= primary()
        return v

    def and_expr():
        nonlocal i
        v = xor_expr()
        while peek() is not None and peek() not in ("|", "+", ")"):
            if peek() in ("&", "*"):
                i += 1
            v &= xor_expr()
        return v

    def or_expr():
        nonlocal i
        v = and_expr()
        while peek() in ("|", "+"):
            i += 1
            v |= and_expr()
        return v

    v = or_expr()
    if i != len(toks):
        raise CheckError(f"function {expr!r}: unexpected {toks[i]!r}")
    return v


def sensitize_all(function: str, inputs: list, related: str) -> list[tuple[dict, str]]:
    """Every assignment of the other inputs (counting in binary, first input the most significant)
    under which the output follows `related`, each with 'positive_unate' or 'negative_unate'."""
    others = [p for p in inputs if p != related]
    out = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        lo = eval_function(function, {**side, related: 0})
        hi = eval_function(function, {**side, related: 1})
        if lo != hi:
            out.append((side, "positive_unate" if hi > lo else "negative_unate"))
    if not out:
        raise CheckError(f"no input values make {function!r} follow {related}")
    return out


def sensitize(function: str, inputs: list, related: str) -> tuple[dict, str]:
    """(values of the other inputs, 'positive_unate' or 'negative_unate'): the first assignment
    of the other inputs (counting in binary, first input the most significant) under which the
    output follows `related`."""
    others = [p for p in inputs if p != related]
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        lo = eval_function(function, {**side, related: 0})
        hi = eval_function(function, {**side, related: 1})
        if lo != hi:
            return side, ("positive_unate" if hi > lo else "negative_unate")
    raise CheckError(f"no input values make {function!r} follow {related}")


# --- the reference runs -----------------------------------------------------------------------

def subckt_ports(netlist: Path, subckt: str) -> list:
    m = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s+(.*)$", Path(netlist).read_text(), re.M | re.I)
    if not m:
        raise CheckError(f"{netlist}: no subckt {subckt}")
    return m.group(1).split()


@dataclass(frozen=True)
class ArcRun:
    """One reference (slew, load, side vector): the measured delays and transitions (s) by table type."""
    slew_s: float
    load_F: float
    values: dict            # table type -> seconds
    sense: str              # the unateness the run shows


@dataclass(frozen=True)
class RunRequest:
    """One reference (slew, load, side vector) of an arc, run twice: the input rising first and
    falling first. second_edge: the runs carry the input's way back (the settling check)."""
    related: str
    out_pin: str
    side: tuple                 # ((pin, 0 or 1), ...)
    slew_s: float
    load_F: float
    open_pins: tuple = ()       # the cell's other outputs, left open
    second_edge: bool = True
    sense: str = ""             # the sense the function gives: where a one-edge run's output must end
                                # (its stop once settled there); "" runs to the stop time

    @property
    def wiring(self) -> tuple:
        """What a deck's circuit holds fixed: the arc's pins, the open outputs, the side vector."""
        return (self.related, self.out_pin, self.open_pins, self.side)

    def where(self, subckt: str) -> str:
        return (f"reference run of {subckt} {self.related}->{self.out_pin} under {_vtext(dict(self.side))} at slew "
                f"{self.slew_s * 1e12:.2f} ps, load {self.load_F * 1e15:.3f} fF")


def run_times(ramp_ns: float, load_pF: float, second_edge: bool) -> dict:
    """Times (ns) of one run: the first edge at T_RISE_NS, read settled at t_settled; the second
    (the way back) at t_back, read settled at t_end; the run stops STOP_AFTER_NS after the last
    settle time it reads. The step is the two-edge run's stop time / REF_STEPS, at least
    MIN_STEP_NS, in both kinds of run."""
    settle = SETTLE_FLOOR_NS + SETTLE_PER_RAMP * ramp_ns + SETTLE_NS_PER_PF * load_pF
    t_back = T_RISE_NS + ramp_ns + settle
    t_end = t_back + ramp_ns + settle
    step = max(MIN_STEP_NS, (t_end + STOP_AFTER_NS) / REF_STEPS)
    if second_edge:
        return {"t_settled": t_back, "t_back": t_back, "t_end": t_end, "t_stop": t_end + STOP_AFTER_NS, "step": step}
    # one edge: the way back lies past the stop (at t_end), so v_out_stop and the second
    # crossings fail; up to t_settled the run is the two-edge one
    return {"t_settled": t_back, "t_back": t_end, "t_end": t_end, "t_stop": t_back + STOP_AFTER_NS, "step": step}


def _g(x: float) -> str:
    return f"{x:.9g}"


def end_rail(sense: str, input_rises_first: bool) -> int:
    """The rail (0 or 1) a one-edge run's output ends at, by the sense the function gives."""
    if sense not in ("positive_unate", "negative_unate"):
        raise CheckError(f"timing sense {sense!r}")
    return int(input_rises_first) if sense == "positive_unate" else int(not input_rises_first)


def stop_when_settled(t_stop_ns: float, v_second: float, vdd: float, rail: int) -> str:
    """ngspice's stop condition of a one-edge run (its `when`s must all hold): the input has reached
    v_second (within IN_END_FRACTION of VDD), the output is within STOP_SETTLE_SHARE of
    RAIL_FRACTION of VDD of `rail`, and the time is before the stop time (a condition first met on
    a run's last time point leaves a pause pending in ngspice, which stops the next run at 0)."""
    if rail not in (0, 1) or not (t_stop_ns > 0 and math.isfinite(t_stop_ns)):
        raise CheckError(f"stop condition of rail {rail!r}, stop time {t_stop_ns!r} ns")
    tin, tout = IN_END_FRACTION * vdd, STOP_SETTLE_SHARE * RAIL_FRACTION * vdd
    vin = f"v(in) > {_g(vdd - tin)}" if v_second > 0.5 * vdd else f"v(in) < {_g(tin)}"
    vout = f"v(out) > {_g(vdd - tout)}" if rail == 1 else f"v(out) < {_g(tout)}"
    return f"stop when time < {t_stop_ns * (1 - STOP_BEFORE_END):.12e}n when {vin} when {vout}"


def point_lines(label: str, ramp_ns: float, load_pF: float, v_first: float, v_second: float, times: dict,
                levels: tuple, stop: str = "") -> str:
    """The .control lines of one run of the reference deck: marker, parameters, run, measures.
    stop: a one-edge run's stop condition (stop_when_settled); its output's settled value is then
    its last one (the run stops there), else the value at t_settled."""
    v_in, v_out, v_lo, v_hi = levels
    settled = (["let v_last = v(out)[length(v(out))-1]", 'echo "v_out_between = $&v_last"'] if stop else
               [f"meas tran v_out_between find v(out) at={_g(times['t_settled'])}n"])
    lines = [f'echo "@@POINT {label}"',
             f"alterparam ramp_ns={_g(ramp_ns)}",
             f"alterparam load_pF={_g(load_pF)}",
             f"alterparam v_first={v_first:g}",
             f"alterparam v_second={v_second:g}",
             f"alterparam t_back_ns={_g(times['t_back'])}",
             "reset"] + ([stop] if stop else []) + [
              f"tran {times['step']:.6g}n {_g(times['t_stop'])}n 0 {times['step']:.6g}n",
              f"meas tran v_out_start find v(out) at={_g(T_RISE_NS)}n"] + settled + [
              f"meas tran v_out_stop find v(out) at={_g(times['t_end'])}n",
              f"meas tran t_in_1 when v(in)={_g(v_in)} cross=1",
              f"meas tran t_in_2 when v(in)={_g(v_in)} cross=2",
              f"meas tran t_out_1 when v(out)={_g(v_out)} cross=1",
              f"meas tran t_out_2 when v(out)={_g(v_out)} cross=2",
              f"meas tran t_lo_1 when v(out)={_g(v_lo)} cross=1",
              f"meas tran t_hi_1 when v(out)={_g(v_hi)} cross=1",
              f"meas tran t_lo_2 when v(out)={_g(v_lo)} cross=2",
              f"meas tran t_hi_2 when v(out)={_g(v_hi)} cross=2",
              "delete all", "destroy all"]
    return "\n".join(lines)


@dataclass(frozen=True)
class _Deck:
    name: str
    requests: tuple             # indices into the requests
    cost: float                 # time steps of its runs


def split_decks(requests: list, workers: int, tag: str = "ref", steps=None) -> list:
    """The decks of `requests`: one wiring (arc pins, open outputs, side vector) a deck, at most
    POINTS_PER_DECK runs (two a request) a deck in the requests' order, and a wiring's decks split
    further (the one with most requests a deck first) until there are `workers` decks or one
    request a deck. steps(request): its runs' time steps, the deck's cost."""
    if workers < 1:
        raise CheckError(f"workers={workers}")
    groups: dict = {}
    for i, r in enumerate(requests):
        groups.setdefault(r.wiring, []).append(i)
    per = max(1, POINTS_PER_DECK // 2)
    count = {w: math.ceil(len(ix) / per) for w, ix in groups.items()}
    while sum(count.values()) < workers:
        w = max(groups, key=lambda w: len(groups[w]) / count[w])     # the first such wiring on a tie
        if len(groups[w]) <= count[w]:
            break
        count[w] += 1
    decks = []
    for w, ix in groups.items():
        k = count[w]
        size, extra = divmod(len(ix), k)
        at = 0
        for n in range(k):
            part = ix[at:at + size + (1 if n < extra else 0)]
            at += len(part)
            vec = "".join(str(v) for _, v in w[3]) or "x"
            decks.append(_Deck(f"{tag}_{w[0]}_{w[1]}_{vec}_{n}", tuple(part),
                               float(sum(steps(requests[i]) for i in part)) if steps else 0.0))
    return decks


def reference_runs(netlist, subckt: str, requests, fig: LibFigures, run_dir, kit=None, deck_path=REF_DECK,
                   workers: int = 1, tag: str = "ref") -> list[ArcRun]:
    """ArcRuns of `requests` (RunRequest), in their order: each request's two runs (input rising
    first, falling first) from the reference deck, many runs to an ngspice process (split_decks),
    each deck in its own folder run_dir/<deck name>, on `workers` threads (pohit.pool.run_jobs).
    CheckError when a deck cannot run or a run cannot be read (not settled, a measure failed or
    missing, a second crossing on one edge, both runs giving the same first output edge)."""
    from ..kit import load_kit
    kit = kit or load_kit()
    requests = list(requests)
    netlist = existing_file(netlist, "extracted netlist")
    template = existing_file(deck_path, "reference deck").read_text()
    vdd = kit.conditions.vdd
    if fig.vdd is not None and abs(fig.vdd - vdd) > 1e-9:
        raise CheckError(f"library nom_voltage {fig.vdd} V is not the kit corner's {vdd} V")
    if not requests:
        return []
    ports = subckt_ports(netlist, subckt)
    levels = (vdd * fig.input_pct / 100, vdd * fig.output_pct / 100, vdd * fig.slew_lo_pct / 100,
              vdd * fig.slew_hi_pct / 100)
    models = "\n".join(kit.model_lines("short"))

    def ramp_load(r):
        return ramp_s(r.slew_s, fig) * 1e9, r.load_F * 1e12

    def steps(r):
        t = run_times(*ramp_load(r), r.second_edge)
        return 2 * t["t_stop"] / t["step"]

    def render(deck: _Deck) -> str:
        first = requests[deck.requests[0]]
        side = dict(first.side)
        nodes = []
        for p in ports:
            if p == first.related:
                nodes.append("in")
            elif p == first.out_pin:
                nodes.append("out")
            elif p in side:
                nodes.append("vdd" if side[p] else "0")
            elif p in POWER_PORTS:
                nodes.append(POWER_PORTS[p])
            elif p in first.open_pins:
                nodes.append(f"open_{p.lower()}")        # another output of the cell, left open
            else:
                raise CheckError(f"{subckt}: port {p} is neither an arc pin, a side input, another output nor a supply")
        missing = [p for p in list(side) + [first.related, first.out_pin] if p not in ports]
        if missing:
            raise CheckError(f"{subckt}: no port {', '.join(missing)} in {netlist}")
        blocks = []
        for i in deck.requests:
            r = requests[i]
            ramp_ns, load_pF = ramp_load(r)
            times = run_times(ramp_ns, load_pF, r.second_edge)
            for label, first_v, second_v in ((f"r{i}_up", 0.0, vdd), (f"r{i}_down", vdd, 0.0)):
                stop = ""
                if not r.second_edge and r.sense:
                    stop = stop_when_settled(times["t_stop"], second_v, vdd, end_rail(r.sense, first_v == 0.0))
                blocks.append(point_lines(label, ramp_ns, load_pF, first_v, second_v, times, levels, stop))
        try:
            return spice.render(
                template, models=models, netlist=str(netlist.resolve()), dut_nodes=" ".join(nodes), subckt=subckt,
                vdd=f"{vdd:g}", temp_C=f"{kit.conditions.temperature:g}", t_rise_ns=_g(T_RISE_NS),
                points="\n".join(blocks))
        except spice.SpiceError as e:
            raise CheckError(f"reference deck {deck_path}: {e}") from None

    def run(deck: _Deck) -> dict:
        text = render(deck)
        first = requests[deck.requests[0]]
        try:
            got = dict(spice.run_deck(text, Path(run_dir) / deck.name, "unseen_ref", expect=MEASURES,
                                      allow_failed=SECOND_EDGE).points)
        except spice.SpiceError as e:
            raise CheckError(f"reference run of {subckt} {first.related}->{first.out_pin}: {e}") from None
        for i in deck.requests:
            for label in (f"r{i}_up", f"r{i}_down"):
                if label not in got:
                    raise CheckError(f"{requests[i].where(subckt)}: point {label} printed nothing "
                                     f"(deck {Path(run_dir) / deck.name})")
        return got

    decks = split_decks(requests, workers, tag, steps)
    got: dict = {}
    for part in pool.run_jobs(decks, workers, run, cost=lambda d: d.cost, error=CheckError):
        got.update(part)
    out = []
    for i, r in enumerate(requests):
        up, down = got[f"r{i}_up"], got[f"r{i}_down"]
        try:
            values = first_edges(up, down, vdd, fig, second_edge=r.second_edge)
            sense = _sense(up, vdd)
        except CheckError as e:
            raise CheckError(f"{r.where(subckt)}: {e}") from None
        out.append(ArcRun(slew_s=r.slew_s, load_F=r.load_F, values=values, sense=sense))
    return out


def reference_run(netlist, subckt: str, related: str, out_pin: str, side: dict, slew_s: float, load_F: float,
                  fig: LibFigures, run_dir, kit=None, deck_path=REF_DECK, open_pins=()) -> ArcRun:
    """One reference (slew, load, side vector) of an arc, its two runs (input rising first and
    falling first) with the second input edge (the settling check), in one ngspice process;
    open_pins: the cell's other outputs, left open."""
    req = RunRequest(related, out_pin, tuple(side.items()), slew_s, load_F, tuple(open_pins), True)
    return reference_runs(netlist, subckt, [req], fig, run_dir, kit=kit, deck_path=deck_path)[0]


def first_edges(m_rising: dict, m_falling: dict, vdd: float, fig: LibFigures, second_edge: bool = True) -> dict:
    """Delays and transitions (s) by table type, each output edge from the run whose FIRST input
    edge gave it: the rising input from the run that starts low, the falling input from the run
    that starts high (each edge from the operating point). Each run must settle at its rails
    (edges_from_measures, or first_edge_from_measures for runs of one input edge) and the two must
    agree on the sense; CheckError otherwise."""
    read = edges_from_measures if second_edge else first_edge_from_measures
    if second_edge:
        for m in (m_rising, m_falling):
            failed = [k for k in SECOND_EDGE if m.get(k) is None]
            if failed:
                raise CheckError(f"measure {', '.join(failed)} of the second input edge failed: undecided")
    a = read(m_rising, vdd, fig)
    b = read(m_falling, vdd, fig)
    first_a = "fall" if _rail(m_rising["v_out_start"], vdd) == 1 else "rise"
    first_b = "fall" if _rail(m_falling["v_out_start"], vdd) == 1 else "rise"
    if first_a == first_b:
        raise CheckError(f"the output's first edge is {first_a} whether the input first rises or falls: "
                         f"undecided")
    return {f"cell_{first_a}": a[f"cell_{first_a}"], f"{first_a}_transition": a[f"{first_a}_transition"],
            f"cell_{first_b}": b[f"cell_{first_b}"], f"{first_b}_transition": b[f"{first_b}_transition"]}


def _rail(v: float, vdd: float) -> int | None:
    if abs(v) <= RAIL_FRACTION * vdd:
        return 0
    if abs(v - vdd) <= RAIL_FRACTION * vdd:
        return 1
    return None


def _sense(m: dict, vdd: float) -> str:
    """The unateness a run shows from its output before the first input edge (the input is low
    then): high for negative_unate, low for positive_unate; CheckError (undecided) when that
    value is at neither rail (within RAIL_FRACTION of VDD of it)."""
    start = _rail(m["v_out_start"], vdd)
    if start is None:
        raise CheckError(f"output at {m['v_out_start']:.4g} V before the first input edge, at neither rail "
                         f"(within {RAIL_FRACTION:.0%} of {vdd:g} V): sense undecided")
    return "negative_unate" if start == 1 else "positive_unate"


def edges_from_measures(m: dict, vdd: float, fig: LibFigures) -> dict:
    """Delays and transitions (s) by table type from a two-edge run's crossing times; CheckError
    when the output did not settle at a rail before, between and after the input edges."""
    start, mid, stop = (_rail(m[k], vdd) for k in ("v_out_start", "v_out_between", "v_out_stop"))
    if start is None or mid is None or stop is None or start == mid or stop != start:
        raise CheckError(f"output not settled at the rails (start {m['v_out_start']:.4g} V, between "
                         f"{m['v_out_between']:.4g} V, stop {m['v_out_stop']:.4g} V): undecided")
    first = "fall" if start == 1 else "rise"
    second = "rise" if first == "fall" else "fall"
    d1, d2 = m["t_out_1"] - m["t_in_1"], m["t_out_2"] - m["t_in_2"]
    tr1, tr2 = abs(m["t_hi_1"] - m["t_lo_1"]), abs(m["t_hi_2"] - m["t_lo_2"])
    return {f"cell_{first}": d1, f"{first}_transition": tr1 / fig.slew_derate,
            f"cell_{second}": d2, f"{second}_transition": tr2 / fig.slew_derate}


def first_edge_from_measures(m: dict, vdd: float, fig: LibFigures) -> dict:
    """Delay and transition (s) of a one-edge run's output edge, by table type; CheckError
    (undecided) when the output did not start at a rail and end at the other (v_out_start,
    v_out_between), when it crossed an output threshold a second time, or when the run shows a
    second edge at all (v_out_stop or t_in_2 measured)."""
    start, end = _rail(m["v_out_start"], vdd), _rail(m["v_out_between"], vdd)
    if start is None or end is None or start == end:
        raise CheckError(f"output not settled at the rails (start {m['v_out_start']:.4g} V, end "
                         f"{m['v_out_between']:.4g} V): undecided")
    again = [k for k in ("t_out_2", "t_lo_2", "t_hi_2") if m.get(k) is not None]
    if again:
        raise CheckError(f"output crossed a threshold a second time on one input edge ({', '.join(again)}): "
                         f"undecided")
    if m.get("v_out_stop") is not None or m.get("t_in_2") is not None:
        raise CheckError("a one-edge run shows a second input edge: undecided")
    first = "fall" if start == 1 else "rise"
    return {f"cell_{first}": m["t_out_1"] - m["t_in_1"],
            f"{first}_transition": abs(m["t_hi_1"] - m["t_lo_1"]) / fig.slew_derate}


# --- points and judging -----------------------------------------------------------------------

def unseen_points(index_1, index_2) -> list[tuple[float, float]]:
    """The fixed unseen points (index_1 value, index_2 value) on a table's grid."""
    def at(axis, k, f):
        if len(axis) < 3:
            raise CheckError(f"an axis of {len(axis)} values has no interior interval for unseen points")
        k = len(axis) - 2 if k < 0 else k
        if k > len(axis) - 2:
            raise CheckError(f"unseen point interval {k} not on an axis of {len(axis)} values")
        return float(axis[k] + f * (axis[k + 1] - axis[k]))
    return [(at(index_1, a, fa), at(index_2, b, fb)) for a, fa, b, fb in POINTS]


def refined_cell_centres(index_1, index_2, kit_1, kit_2) -> list[tuple[float, float]]:
    """The centre of every cell of the written grid that the refinement made: a cell whose slew
    interval or load interval is not an interval of the kit's grid (one of its two ends is an added
    value), in the grid's row-major order. This is where the refinement's splits left bilinear
    interpolation between points the kit's grid does not have, and where, before the refinement
    probed the cells its splits made, a written table missed the bound unseen (inv_1 A->Y cell_fall
    at the centre of the cell 1.0753715..1.5 ns x 0.00133517..0.00356533 pF). The centre is where
    bilinear interpolation of a table curved on both axes errs most. [] when the written grid is
    the kit's. CheckError when the written axis does not hold every kit value (it is then no
    refinement)."""
    def kit_flags(axis, kit_axis):
        axis = [float(x) for x in axis]
        kit = [float(k) for k in kit_axis]
        for k in kit:
            if not any(abs(a - k) <= 1e-6 * abs(k) for a in axis):
                raise CheckError(f"written index {axis} does not hold the kit's value {k}: not a refined kit grid")
        is_kit = [any(abs(a - k) <= 1e-6 * abs(k) for k in kit) for a in axis]
        # an interval of the kit's grid: both ends are kit values (every kit value is in the axis,
        # so no kit value lies between them)
        return axis, [is_kit[k] and is_kit[k + 1] for k in range(len(axis) - 1)]
    a1, kit_i = kit_flags(index_1, kit_1)
    a2, kit_j = kit_flags(index_2, kit_2)
    return [(0.5 * (a1[i] + a1[i + 1]), 0.5 * (a2[j] + a2[j + 1]))
            for i in range(len(a1) - 1) for j in range(len(a2) - 1) if not (kit_i[i] and kit_j[j])]


@dataclass(frozen=True)
class UnseenPoint:
    cell: str
    arc: str                # related->out
    table: str
    slew_s: float
    load_F: float
    model_s: float
    reference_s: float
    sense: str = ""         # the arc's timing_sense: it selects a wider bound's class, if any
    vector: str = ""        # the side vector whose run gave the reference (the worst over the sense's vectors)

    @property
    def error_s(self) -> float:
        return abs(self.model_s - self.reference_s)

    @property
    def base_bound_s(self) -> float:
        """The specification's own bound, without a class's wider bound."""
        return limits.unseen_bound(self.reference_s)

    @property
    def base_ok(self) -> bool:
        return self.error_s <= self.base_bound_s

    @property
    def bound_s(self) -> float:
        return limits.unseen_bound(self.reference_s, self.table, self.sense)

    @property
    def ratio(self) -> float:
        return self.error_s / self.bound_s

    @property
    def ok(self) -> bool:
        return limits.within_unseen(self.model_s, self.reference_s, self.table, self.sense)

    def where(self) -> str:
        s = f" {self.sense}" if self.sense else ""
        return (f"{self.cell} {self.arc}{s} {self.table} at slew {self.slew_s * 1e12:.2f} ps, "
                f"load {self.load_F * 1e15:.3f} fF")


def worst_per_table(points) -> dict:
    """{table type: the point with the largest error over its bound}."""
    out = {}
    for p in points:
        if p.table not in out or p.ratio > out[p.table].ratio:
            out[p.table] = p
    return out


def judge(points) -> list[str]:
    """Failures (each naming the point, its error and bound); [] passes. No points fails."""
    points = list(points)
    if not points:
        return ["no unseen point was compared"]
    fails = []
    worst = worst_per_table(points)
    for t, p in worst.items():
        if not p.ok:
            fails.append(f"{t}: worst {p.where()}: model {p.model_s * 1e12:.3f} ps, reference "
                         f"{p.reference_s * 1e12:.3f} ps, error {p.error_s * 1e12:.3f} ps > bound "
                         f"{p.bound_s * 1e12:.3f} ps")
    for p in points:
        if not p.ok and worst[p.table] is not p:
            fails.append(f"{p.table}: also {p.where()}: error {p.error_s * 1e12:.3f} ps > bound {p.bound_s * 1e12:.3f} ps")
    return fails


def markdown(points) -> str:
    lines = ["| table | worst at | model ps | reference ps | error ps | bound ps | verdict |",
             "|---|---|---|---|---|---|---|"]
    for t, p in worst_per_table(points).items():
        lines.append(f"| {t} | {p.where()} | {p.model_s * 1e12:.3f} | {p.reference_s * 1e12:.3f} | "
                     f"{p.error_s * 1e12:.3f} | {p.bound_s * 1e12:.3f} | {'pass' if p.ok else 'FAIL'} |")
    return "\n".join(lines) + "\n"


# --- the gate ----------------------------------------------------------------------------------

def _vtext(v: dict) -> str:
    return " ".join(f"{k}={x}" for k, x in v.items()) or "(none)"


@dataclass
class _Group:
    """One timing group as compare_arc plans it: its written tables, points and side vectors."""
    cell: str
    out_pin: str
    related: str
    sense: str
    fig: LibFigures
    tables: dict
    pts: list               # [(index_1 value, index_2 value)]
    mine: list              # the side vectors of the sense
    others: list            # the cell's other outputs

    def requests(self) -> list:
        n_fixed = len(POINTS)
        return [RunRequest(self.related, self.out_pin, tuple(v.items()), x1 * self.fig.time_s, x2 * self.fig.cap_F,
                           tuple(self.others), second_edge=(k < n_fixed and k in SETTLE_CHECK_POINTS),
                           sense=self.sense)
                for k, (x1, x2) in enumerate(self.pts) for v in self.mine]

    def points(self, runs: list) -> list:
        """UnseenPoints from the runs of requests(), in its order."""
        fig, n = self.fig, len(self.mine)
        arc = f"{self.related}->{self.out_pin}"
        out = []
        for k, (x1, x2) in enumerate(self.pts):
            mine_runs = runs[k * n:(k + 1) * n]
            for v, run in zip(self.mine, mine_runs):
                if run.sense != self.sense:
                    raise GateFailed(f"{self.cell} {arc}: the reference run under {_vtext(v)} is {run.sense}, "
                                     f"the function gives {self.sense}")
            for t in TABLE_TYPES:
                m = max(range(n), key=lambda i: mine_runs[i].values[t])
                model = bilinear(self.tables[t], x1, x2) * fig.time_s
                out.append(UnseenPoint(self.cell, arc, t, x1 * fig.time_s, x2 * fig.cap_F, model,
                                       mine_runs[m].values[t], self.sense, _vtext(self.mine[m])))
        return out


def _plan(liberty_path, cell: str, out_pin: str, related: str, sense: str | None, kit_axes) -> _Group:
    liberty_path = existing_file(liberty_path, "written Liberty")
    fig = library_figures(liberty_path)
    try:
        group = libread.read_cell(liberty_path, cell)
        written = libread.arc_groups(group, out_pin, related)
    except libread.LibertyParseError as e:
        raise GateFailed(f"{cell} {related}->{out_pin}: {e}") from None
    inputs = [p.name for p in group.sub("pin") if p.attrs.get("direction") == "input"]
    function = group.one("pin", out_pin).attrs.get("function")
    if not function:
        raise CheckError(f"{cell} pin {out_pin} has no function")
    vectors = sensitize_all(function, inputs, related)
    f_senses = sorted({s for _, s in vectors})
    w_senses = sorted(g["timing_sense"] for g in written)
    if w_senses != f_senses:
        raise GateFailed(f"{cell} {related}->{out_pin}: timing_sense {', '.join(map(repr, w_senses))}, its function "
                         f"{function!r} gives {', '.join(map(repr, f_senses))}")
    if sense is None:
        if len(written) != 1:
            raise CheckError(f"{cell} {related}->{out_pin} has {len(written)} timing groups: name the sense")
        sense = written[0]["timing_sense"]
    tables = libread.arc_tables(group, out_pin, related, sense)
    grid = tables["cell_rise"]
    for t in TABLE_TYPES:
        if (list(tables[t].index_1), list(tables[t].index_2)) != (list(grid.index_1), list(grid.index_2)):
            raise CheckError(f"{cell} {related}->{out_pin}: {t} has another grid than cell_rise")
    pts = unseen_points(grid.index_1, grid.index_2)
    if kit_axes is not None:
        pts += refined_cell_centres(grid.index_1, grid.index_2, *kit_axes)
    mine = [v for v, s in vectors if s == sense]
    others = [p.name for p in group.sub("pin") if p.attrs.get("direction") == "output" and p.name != out_pin]
    return _Group(cell, out_pin, related, sense, fig, tables, pts, mine, others)


def _compare(liberty_path, groups: list, netlist, run_dir, kit, deck_path, workers: int, tag: str) -> list:
    """Every group's points, their runs together (reference_runs), in the groups' order."""
    reqs = [g.requests() for g in groups]
    runs = reference_runs(netlist, groups[0].cell, [r for rs in reqs for r in rs], groups[0].fig, run_dir, kit=kit,
                          deck_path=deck_path, workers=workers, tag=tag)
    out, at = [], 0
    for g, rs in zip(groups, reqs):
        out += g.points(runs[at:at + len(rs)])
        at += len(rs)
    return out


def compare_arc(liberty_path, cell: str, out_pin: str, related: str, netlist, run_dir, kit=None,
                deck_path=REF_DECK, sense: str | None = None, kit_axes=None, workers: int = 1) -> list[UnseenPoint]:
    """UnseenPoints of one timing group (related -> out_pin, of `sense` when the pin has two): its
    written tables at the fixed points (and, with kit_axes = (kit index_1, kit index_2), at the
    centre of every cell the refinement made) against the worst, per table type, of reference runs under
    every side vector of the group's sense that the function gives. The written senses of the pin
    must be the function's; each run must show its vector's sense."""
    g = _plan(liberty_path, cell, out_pin, related, sense, kit_axes)
    return _compare(liberty_path, [g], netlist, run_dir, kit, deck_path, workers, f"ref_{g.sense[:3]}")


def kit_axes_of(kit, cell: str, out_pin: str, related: str):
    """(index_1, index_2) of the kit's own tables of an arc (its grid only, never its values)."""
    g = libread.read_cell(kit.reference_liberty, cell)
    groups = libread.arc_groups(g, out_pin, related)
    if not groups:
        raise CheckError(f"{cell} {related}->{out_pin}: not an arc of the kit's Liberty")
    return groups[0]["cell_rise"].index_1, groups[0]["cell_rise"].index_2


def compare_cell(liberty_path, cell: str, netlist, run_dir, kit=None, deck_path=REF_DECK,
                 refined: bool = False, workers: int = 1) -> list[UnseenPoint]:
    """UnseenPoints of every timing group of `cell` in the written library (refined=True: also at
    the centre of every cell the refinement made, against the kit's grid, which needs `kit`); the runs of
    all its groups share their ngspice processes (reference_runs)."""
    group = libread.read_cell(existing_file(liberty_path, "written Liberty"), cell)
    plans = []
    for pin in group.sub("pin"):
        for t in pin.sub("timing"):
            rel = t.attrs.get("related_pin", "")
            axes = kit_axes_of(kit, cell, pin.name, rel) if refined else None
            plans.append(_plan(liberty_path, cell, pin.name, rel, t.attrs.get("timing_sense", ""), axes))
    if not plans:
        raise CheckError(f"{cell}: no timing arc in the written library")
    return _compare(liberty_path, plans, netlist, run_dir, kit, deck_path, workers, "ref")


def rejudge(liberty_path, points, candidate=None) -> list[UnseenPoint]:
    """The gate's points with their model looked up again (bilinear, pohit.checks.interp) in the
    Liberty file at liberty_path (the library as written): the same cell, arc, timing_sense, table
    type, slew and load; each point's reference value is kept (no ngspice run). candidate: the
    library the points were judged on; its units and thresholds must then be the written file's.
    CheckError when the file lacks a point's cell, timing group or table, or cannot be read."""
    liberty_path = existing_file(liberty_path, "written Liberty")
    fig = library_figures(liberty_path)
    if candidate is not None:
        cf = library_figures(candidate)
        if dataclasses.replace(cf, name=fig.name) != fig:
            raise CheckError(f"{liberty_path}: units or thresholds differ from the candidate {candidate}'s: "
                             f"the reference runs do not apply to it")
    cells: dict = {}
    out = []
    for p in points:
        where = f"{liberty_path}: {p.cell} {p.arc}{' ' + p.sense if p.sense else ''} {p.table}"
        pins = p.arc.split("->")
        if len(pins) != 2 or not all(pins):
            raise CheckError(f"{where}: the arc is not related->out")
        related, out_pin = pins
        try:
            if p.cell not in cells:
                cells[p.cell] = libread.read_cell(liberty_path, p.cell)
            tables = libread.arc_tables(cells[p.cell], out_pin, related, p.sense or None)
        except libread.LibertyParseError as e:
            raise CheckError(f"{where}: {e}") from None
        if p.table not in tables:
            raise CheckError(f"{where}: no such table in the written library")
        model = bilinear(tables[p.table], p.slew_s / fig.time_s, p.load_F / fig.cap_F) * fig.time_s
        out.append(dataclasses.replace(p, model_s=model))
    return out


def check(liberty_path, cells, run_dir, kit=None, netlists: dict | None = None, deck_path=REF_DECK,
          refined: bool = False, workers: int = 1) -> list[UnseenPoint]:
    """The gate over `cells` (names as in the library); netlists maps a cell to its extracted
    netlist, else the cell is extracted (and LVS-checked) into run_dir. GateFailed on a miss."""
    from ..extract import extract_and_lvs
    from ..kit import load_kit
    kit = kit or load_kit()
    pts = []
    for c in cells:
        net = (netlists or {}).get(c)
        if net is None:
            net = extract_and_lvs(kit, c, Path(run_dir) / c / "extract").rc_netlist
        pts += compare_cell(liberty_path, c, net, Path(run_dir) / c, kit=kit, deck_path=deck_path,
                            refined=refined, workers=workers)
    fails = judge(pts)
    if fails:
        raise GateFailed("unseen-points gate failed:\n  " + "\n  ".join(fails))
    return pts
