"""Unseen-points gate (the specification, section 9: unseen_rel 5 %, unseen_abs 2 ps, the larger
bound applies; limits.within_unseen).

For each timing group of a written cell (a non-unate pin has a positive_unate and a negative_unate
group), the written tables are looked up (bilinear, pohit.checks.interp) at a fixed list of
(input slew, output load) points that lie off the table's grid in both axes, including the last
interval of each axis, and, on a refined grid (the specification, section 5), at the middle of every
interval that the refinement made. Each is compared with the worst, per table type, of ngspice runs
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
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from .. import libread, limits, spice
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
RAIL_FRACTION = 0.02      # an output counts as settled within 2 % of VDD of its rail
# Time the output is given to settle after each input ramp ends: floor + a share of the ramp + a
# time per pF of load (an RC of 10 kohm four times over is 40 ns/pF). A run that has not settled
# within 2 % of a rail by the next edge or the end is refused as undecided (edges_from_measures),
# never read. Each was 2 ns, 3 ramps and 60 ns/pF before fa_1 and mux2i_4 came in, whose runs
# took 2 s each at that length.
SETTLE_FLOOR_NS = 0.5
SETTLE_PER_RAMP = 1.0
SETTLE_NS_PER_PF = 40.0
REF_STEPS = 20000         # the reference run's time step is its stop time / REF_STEPS (at least 1 ps)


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


# --- the reference run ------------------------------------------------------------------------

def subckt_ports(netlist: Path, subckt: str) -> list:
    m = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s+(.*)$", Path(netlist).read_text(), re.M | re.I)
    if not m:
        raise CheckError(f"{netlist}: no subckt {subckt}")
    return m.group(1).split()


@dataclass(frozen=True)
class ArcRun:
    """One reference run: the measured delays and transitions (s) by table type."""
    slew_s: float
    load_F: float
    values: dict            # table type -> seconds
    sense: str              # the unateness the run shows


def reference_run(netlist, subckt: str, related: str, out_pin: str, side: dict, slew_s: float, load_F: float,
                  fig: LibFigures, run_dir, kit=None, deck_path=REF_DECK, open_pins=()) -> ArcRun:
    """Run the reference deck for one arc at one point, once with the input rising first and once
    falling first (first_edges); open_pins: the cell's other outputs, left open."""
    from ..kit import load_kit
    kit = kit or load_kit()
    netlist = existing_file(netlist, "extracted netlist")
    template = existing_file(deck_path, "reference deck").read_text()
    vdd = kit.conditions.vdd
    if fig.vdd is not None and abs(fig.vdd - vdd) > 1e-9:
        raise CheckError(f"library nom_voltage {fig.vdd} V is not the kit corner's {vdd} V")
    nodes = []
    for p in subckt_ports(netlist, subckt):
        if p == related:
            nodes.append("in")
        elif p == out_pin:
            nodes.append("out")
        elif p in side:
            nodes.append("vdd" if side[p] else "0")
        elif p in POWER_PORTS:
            nodes.append(POWER_PORTS[p])
        elif p in open_pins:
            nodes.append(f"open_{p.lower()}")        # another output of the cell, left open
        else:
            raise CheckError(f"{subckt}: port {p} is neither an arc pin, a side input, another output nor a supply")
    ramp_ns = ramp_s(slew_s, fig) * 1e9
    load_pF = load_F * 1e12
    settle_ns = SETTLE_FLOOR_NS + SETTLE_PER_RAMP * ramp_ns + SETTLE_NS_PER_PF * load_pF
    t_rise = 0.2
    t_fall = t_rise + ramp_ns + settle_ns
    t_end = t_fall + ramp_ns + settle_ns
    t_stop = t_end + 0.1
    step_ns = max(0.001, t_stop / REF_STEPS)
    runs = []
    for first, second in ((0.0, vdd), (vdd, 0.0)):
        deck = spice.render(template, models="\n".join(kit.model_lines("short")), netlist=str(netlist.resolve()),
                            dut_nodes=" ".join(nodes), subckt=subckt, vdd=f"{vdd:g}",
                            temp_C=f"{kit.conditions.temperature:g}", ramp_ns=f"{ramp_ns:.9g}",
                            load_pF=f"{load_pF:.9g}", t_rise_ns=f"{t_rise:.9g}", t_fall_ns=f"{t_fall:.9g}",
                            t_end_ns=f"{t_end:.9g}", t_stop_ns=f"{t_stop:.9g}", step_ns=f"{step_ns:.6g}",
                            v_first=f"{first:g}", v_second=f"{second:g}",
                            v_in_mid=f"{vdd * fig.input_pct / 100:.9g}", v_out_mid=f"{vdd * fig.output_pct / 100:.9g}",
                            v_lo=f"{vdd * fig.slew_lo_pct / 100:.9g}", v_hi=f"{vdd * fig.slew_hi_pct / 100:.9g}")
        name = "unseen_ref" if first == 0.0 else "unseen_ref_falling_first"
        try:
            runs.append(spice.run_deck(deck, run_dir, name, expect=MEASURES).only())
        except spice.SpiceError as e:
            raise CheckError(f"reference run of {subckt} {related}->{out_pin}: {e}") from None
    return ArcRun(slew_s=slew_s, load_F=load_F, values=first_edges(runs[0], runs[1], vdd, fig),
                  sense=_sense(runs[0], vdd))


def first_edges(m_rising: dict, m_falling: dict, vdd: float, fig: LibFigures) -> dict:
    """Delays and transitions (s) by table type, each output edge from the run whose FIRST input
    edge gave it: the rising input from the run that starts low, the falling input from the run
    that starts high (each edge from the operating point). Each run must settle at its rails
    (edges_from_measures) and the two must agree on the sense; CheckError otherwise."""
    a = edges_from_measures(m_rising, vdd, fig)
    b = edges_from_measures(m_falling, vdd, fig)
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
    """Delays and transitions (s) by table type from the deck's crossing times; CheckError when
    the output did not settle at a rail before, between and after the input edges."""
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


def refined_points(index_1, index_2, kit_1, kit_2) -> list[tuple[float, float]]:
    """The middle of every refined interval: an interval of the written axis whose two ends are not
    both index values of the kit's grid. A refined slew interval is taken at the middle of the first
    load interval, a refined load interval at the middle of the first slew interval (the light load
    and the fast input, where the written tables' interpolation misses by most against its bound,
    as the refinement probes of sky130_fd_sc_hd measured). [] when the written grid is the kit's.
    CheckError when the written axis does not hold every kit value (it is then no refinement)."""
    def refined(axis, kit_axis):
        axis = [float(x) for x in axis]
        for k in kit_axis:
            if not any(abs(a - float(k)) <= 1e-6 * abs(float(k)) for a in axis):
                raise CheckError(f"written index {axis} does not hold the kit's value {k}: not a refined kit grid")
        kit = [float(k) for k in kit_axis]

        def is_kit(a):
            return any(abs(a - k) <= 1e-6 * abs(k) for k in kit)
        return [0.5 * (axis[k] + axis[k + 1]) for k in range(len(axis) - 1)
                if not (is_kit(axis[k]) and is_kit(axis[k + 1]))]
    mid1 = 0.5 * (float(index_1[0]) + float(index_1[1]))
    mid2 = 0.5 * (float(index_2[0]) + float(index_2[1]))
    return [(x, mid2) for x in refined(index_1, kit_1)] + [(mid1, y) for y in refined(index_2, kit_2)]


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


def _pool(tasks: list, workers: int) -> list:
    """Run the callables on `workers` threads (each drives one ngspice process at a time); results
    in order; the first task's error (in task order) is raised after all have run."""
    from concurrent.futures import ThreadPoolExecutor
    if workers <= 1:
        return [t() for t in tasks]
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = [ex.submit(t) for t in tasks]
    out = []
    for f in futs:
        out.append(f.result())
    return out


def compare_arc(liberty_path, cell: str, out_pin: str, related: str, netlist, run_dir, kit=None,
                deck_path=REF_DECK, sense: str | None = None, kit_axes=None, workers: int = 1) -> list[UnseenPoint]:
    """UnseenPoints of one timing group (related -> out_pin, of `sense` when the pin has two): its
    written tables at the fixed points (and, with kit_axes = (kit index_1, kit index_2), at the
    middle of every refined interval) against the worst, per table type, of reference runs under
    every side vector of the group's sense that the function gives. The written senses of the pin
    must be the function's; each run must show its vector's sense."""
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
        pts += refined_points(grid.index_1, grid.index_2, *kit_axes)
    mine = [v for v, s in vectors if s == sense]
    others = [p.name for p in group.sub("pin") if p.attrs.get("direction") == "output" and p.name != out_pin]
    tag = f"{related}_{out_pin}_{sense[:3]}"
    tasks = []
    for k, (x1, x2) in enumerate(pts):
        for m, v in enumerate(mine):
            tasks.append(lambda x1=x1, x2=x2, v=v, k=k, m=m: reference_run(
                netlist, cell, related, out_pin, v, x1 * fig.time_s, x2 * fig.cap_F, fig,
                Path(run_dir) / f"{tag}_p{k}_v{m}", kit=kit, deck_path=deck_path, open_pins=others))
    runs = _pool(tasks, workers)
    out = []
    for k, (x1, x2) in enumerate(pts):
        mine_runs = runs[k * len(mine):(k + 1) * len(mine)]
        for v, run in zip(mine, mine_runs):
            if run.sense != sense:
                raise GateFailed(f"{cell} {related}->{out_pin}: the reference run under {_vtext(v)} is {run.sense}, "
                                 f"the function gives {sense}")
        for t in TABLE_TYPES:
            m = max(range(len(mine)), key=lambda i: mine_runs[i].values[t])
            model = bilinear(tables[t], x1, x2) * fig.time_s
            out.append(UnseenPoint(cell, f"{related}->{out_pin}", t, x1 * fig.time_s, x2 * fig.cap_F, model,
                                   mine_runs[m].values[t], sense, _vtext(mine[m])))
    return out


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
    the middle of every refined interval against the kit's grid, which needs `kit`)."""
    group = libread.read_cell(existing_file(liberty_path, "written Liberty"), cell)
    pts = []
    for pin in group.sub("pin"):
        for t in pin.sub("timing"):
            rel = t.attrs.get("related_pin", "")
            axes = kit_axes_of(kit, cell, pin.name, rel) if refined else None
            pts += compare_arc(liberty_path, cell, pin.name, rel, netlist, run_dir, kit=kit, deck_path=deck_path,
                               sense=t.attrs.get("timing_sense", ""), kit_axes=axes, workers=workers)
    if not pts:
        raise CheckError(f"{cell}: no timing arc in the written library")
    return pts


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
