"""NLDM timing of a cell by ngspice: cell_rise, cell_fall, rise_transition, fall_transition of every
timing group on the kit's own index grid (refined where bilinear interpolation on it misses the
unseen bound, pohit.timing.grid), and the input pins' capacitance (the specification, section 5).

Timing groups (pohit.timing.arcs): one per unate arc; a non-unate pin gets a positive_unate and a
negative_unate group, as the kit writes them. Every sensitising side vector of a group's sense is
run at every grid point, and the group's tables are the entry-wise worst over them
(WORST_OVER_VECTORS, "max"); each group keeps every vector's own tables, the vector that gave each
table's worst entries and the largest spread between vectors.

Method (the kit Liberty's own conventions, read from its header; see kit_thresholds()):
- driver: an ideal linear ramp over the full rail whose slew_lower..slew_upper threshold time
  (20 %..80 %) is the table's input_net_transition, so the full ramp lasts slew / 0.6
  (the kit's driver_waveform "ramp");
- load: one capacitor of the table's total_output_net_capacitance at the output;
- delay: input crossing input_threshold_pct (50 %) to output crossing output_threshold_pct (50 %);
- transition: the output's slew_lower..slew_upper time (20 %..80 %), written as is
  (slew_derate_from_library 1.0);
- cell_rise and rise_transition belong to the output's rising edge.

Only the kit Liberty's GRID (index_1 in ns, index_2 in pF of each arc's table), its thresholds,
pin directions and output functions are read; no value of its tables is used here.

Input pin capacitance: the ramp drives the pin at the mid-grid slew (index_1[3]) with the
output loaded by the mid-grid load (index_2[3]) and the side inputs at the first sensitising vector
of the first timing group the pin drives;
the driver's current integrated over the whole ramp (0 %..100 %), divided by the full swing VDD,
gives rise_capacitance (rising input) and fall_capacitance (falling input); capacitance is their
mean.

Each run stops as soon as the input ramp has ended and the output is within STOP_SETTLE_SHARE of
SETTLE_FRACTION of its end rail (settle_stop: ngspice's `stop when`); its stop time, at first
STOP_HEADROOM times the guessed settling, only bounds a run that does not settle, and the end
check reads the output's last value. Stopped so, the sweeps of inv_1 and fa_1 wrote the same
tables, float for float, as runs to the stop time (the measurement at STOP_HEADROOM).

Every point is checked: the output must start and end within SETTLE_FRACTION of its rails (the
run settled and the arc switched the way its timing sense says), and the largest time step must
be at most 1/STEP_DIVISOR_CHECK of both the input ramp and the measured output transition. A
point that fails a check is run again with twice the stop time or a finer step, at most
MAX_ATTEMPTS times in all (a count, not seconds); a point still failing leaves its arc marked
failed with NaN in its tables, never a default value.
"""
from __future__ import annotations

import math
import re
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import libread
from ..errors import PohitError
from ..kit import Kit, KitError
from ..pool import default_workers, run_jobs
from ..spice import SpiceError, deck_template, render, run_deck
from .arcs import Arc, CellLogic, cell_logic

TABLE_TYPES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# --- run-control constants (method settings, not specification limits) ------------------------
T0_NS = 0.05                 # input ramp starts here; the operating point holds before it
R_WEAK_KOHM = 3.0            # drive guessed for the first stop time (checked by settling; a point
                             # that has not settled runs again with twice the stop time)
R_STRONG_KOHM = 0.3          # drive guessed strong, for the first step (checked against the edge)
TAU_FLOOR_NS = 0.02          # added to the guessed RC so tiny loads still get a settling tail
EDGE_FLOOR_NS = 0.02         # least output edge guessed for the first step (checked against the
                             # measured edge: a faster edge runs again with a finer step)
STOP_TAUS = 4.0              # guessed settling: ramp end + STOP_TAUS weak RC + STOP_MARGIN_NS
STOP_MARGIN_NS = 0.2
STOP_HEADROOM = 4.0          # first stop time = STOP_HEADROOM x the guessed settling. A run stops
                             # once the ramp has ended and the output has settled (settle_stop), so a
                             # point pays for the time it takes to settle, not for its stop time; one
                             # not settled by its stop time still runs again with twice it. Measured
                             # 2026-12-20, characterise_cell(..., workers=4, refine=True) on the
                             # extracted netlists, under `taskset -c 2-5`, against 6b0cf5b (runs to
                             # the guessed settling, no stop condition): fa_1 (2622 points) reruns
                             # 1384 -> 129, none of them now for settling, ngspice 614 s -> 340 s
                             # summed, wall 157 s -> 88 s; inv_1 (290 points) reruns 59 -> 13,
                             # ngspice 6.2 s -> 4.3 s; every table entry of every group and side
                             # vector, every index and pin capacitance the same float, and the
                             # written Liberty the same bytes.
IN_END_FRACTION = 1e-6       # the ramp has ended when the input is within this fraction of VDD of
                             # its end rail (the PWL's corner is a time point of every run)
STOP_BEFORE_END = 1e-9       # the stop condition holds only before (1 - this) x the stop time
STOP_SETTLE_SHARE = 0.99     # the run stops within this share of SETTLE_FRACTION of the end rail: a
                             # little inside the check's bound, so that the last value, printed to
                             # six digits, passes the check it stopped for
STEP_DIVISOR = 20            # first step = shortest guessed edge / STEP_DIVISOR. Earlier settings (a
                             # 5 ps edge floor, STEP_DIVISOR 40) took 69 s for nor3_2's 7x7 grid on
                             # 2 workers; a 20 ps floor and 30 took 31 s, its tables within 0.16 %
                             # (0.12 ps) of the earlier ones. At 400 instead of 40, the 7x7 tables of
                             # inv_1 and clkbuf_8 moved by at most 0.08 %. (A weak drive of 8 kohm
                             # saved reruns on nor3_2 but made mux2i_4's large loads run far longer;
                             # a stop time learned from each group's first vector saved fa_1's
                             # reruns but took longer in all, 560 s against 399 s: neither is kept.)
STEP_RERUN_DIVISOR = 30      # a point whose step was too coarse runs again at its edge / this
RAMP_EDGE_DIVISOR = 30       # the output edge guessed no faster than the input ramp / this (a slow
                             # ramp drives a slow edge): nor3_2's 7x7 grid 26.3 s -> 23.5 s on 2
                             # workers, its tables within 0.11 %
STEP_DIVISOR_CHECK = 20      # a point passes when step <= shortest edge / STEP_DIVISOR_CHECK
MIN_STEP_NS = 1e-5           # 0.01 ps
SETTLE_FRACTION = 0.02       # output within 2 % of VDD of its rail at the start and the end
MAX_ATTEMPTS = 4             # runs of one point in all
POINTS_PER_DECK = 28         # grid points per ngspice process (each loads the models once, about 0.25 s)
CAP_INDEX = 3                # the mid-grid index (of 7) for the pin capacitance run


class TimingError(PohitError):
    """A cell or arc Pohit cannot characterise as asked."""


# ---------------------------------------------------------------------------------------------
# data model
# ---------------------------------------------------------------------------------------------
@dataclass
class ArcTiming:
    """One timing group: an arc of one sense (a non-unate pin has a positive_unate and a
    negative_unate group), its tables the entry-wise worst over that sense's side vectors."""
    related_pin: str
    out_pin: str
    timing_sense: str                       # positive_unate or negative_unate
    side_inputs: dict                       # the first sensitising vector of the group's sense
    index_1_ns: np.ndarray                  # input_net_transition (the kit's, plus added points)
    index_2_pF: np.ndarray                  # total_output_net_capacitance
    tables: dict                            # {cell_rise, cell_fall, rise_transition, fall_transition: ndarray ns}
    failed: str = ""                        # why the group has no complete tables ("" when it has)
    vectors: list = field(default_factory=list)       # every side vector run ({pin: 0/1}, binary order)
    per_vector: dict = field(default_factory=dict)    # {vector text: {table type: ndarray ns}}
    worst_from: dict = field(default_factory=dict)    # {table type: {vector text: entries it gave}}
    spread_ns: dict = field(default_factory=dict)     # {table type: (largest spread ns, slew ns, load pF)}
    kit_index: tuple = ()                   # (rows, cols) of the kit's own index values in this grid
    refinement: dict = field(default_factory=dict)    # what the grid refinement ran and added

    @property
    def key(self) -> tuple:
        return (self.related_pin, self.out_pin, self.timing_sense)

    @property
    def pair(self) -> tuple:
        return (self.related_pin, self.out_pin)


@dataclass
class CellTiming:
    cell: str                               # full cell name, e.g. sky130_fd_sc_hd__inv_1
    area_um2: float
    pins: dict                              # {input pin: {capacitance, rise_capacitance, fall_capacitance} pF}
    outputs: dict                           # {output pin: function (Liberty syntax)}
    arcs: list                              # [ArcTiming], one per timing group
    pg_pins: dict = field(default_factory=dict)   # {pin: pg_type} of the kit's cell
    failed: list = field(default_factory=list)    # reasons for anything not measured
    info: dict = field(default_factory=dict)      # run facts: workers, wall time, points, reruns

    def arc(self, related_pin: str, out_pin: str, timing_sense: str | None = None) -> ArcTiming:
        """The timing group related_pin -> out_pin (of that sense, when the pin has two)."""
        got = [a for a in self.arcs if a.pair == (related_pin, out_pin)
               and (timing_sense is None or a.timing_sense == timing_sense)]
        if len(got) != 1:
            raise TimingError(f"{self.cell}: {len(got)} timing groups {related_pin}->{out_pin}"
                              + (f" {timing_sense}" if timing_sense else ""))
        return got[0]


# ---------------------------------------------------------------------------------------------
# the worst over side vectors
# ---------------------------------------------------------------------------------------------
# A group's table is made from its vectors' tables by one named criterion, as CharLib passes
# "max" or "average": here the entry-wise greatest (the worst, the specification, section 5).
WORST_OVER_VECTORS = "max"
CRITERIA = ("max", "average")


def vector_text(v: dict) -> str:
    return " ".join(f"{k}={x}" for k, x in v.items()) or "(none)"


def worst_over_vectors(tables: dict, criterion: str = WORST_OVER_VECTORS) -> tuple[np.ndarray, list]:
    """(table, which) from {vector text: table} of one table type, all of one shape.

    criterion "max": each entry the greatest over the vectors, `which` the vector text that gave
    it (the first of equal ones, in the given order); "average": their mean, `which` all None."""
    if criterion not in CRITERIA:
        raise TimingError(f"criterion {criterion!r}: use one of {CRITERIA}")
    if not tables:
        raise TimingError("no vector's table to take the worst of")
    names = list(tables)
    stack = np.stack([np.asarray(tables[n], dtype=float) for n in names])
    if criterion == "average":
        return stack.mean(axis=0), [[None] * stack.shape[2] for _ in range(stack.shape[1])]
    k = np.argmax(stack, axis=0)
    return np.take_along_axis(stack, k[None], axis=0)[0], [[names[x] for x in row] for row in k]


# ---------------------------------------------------------------------------------------------
# what is read from the kit
# ---------------------------------------------------------------------------------------------
def kit_lef(kit: Kit) -> Path:
    return kit.root / "libs.ref" / kit.library / "lef" / f"{kit.library}.lef"


def cell_area_um2(kit: Kit, cell: str) -> float:
    """Area of the cell's layout: the SIZE of its macro in the kit's LEF (um x um)."""
    lef = kit_lef(kit)
    if not lef.is_file():
        raise KitError(f"kit {kit.name}: no LEF {lef}")
    name = kit.cell_name(cell)
    text = lef.read_text()
    m = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.M | re.S)
    if not m:
        raise KitError(f"kit {kit.name}: no MACRO {name} in {lef.name}")
    s = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(1), re.M)
    if not s:
        raise KitError(f"kit {kit.name}: MACRO {name} has no SIZE")
    return float(s.group(1)) * float(s.group(2))


_HEADER_CACHE: dict = {}


def kit_header(kit: Kit) -> libread.Group:
    """The kit Liberty's library group without its cells."""
    p = kit.reference_liberty
    if p not in _HEADER_CACHE:
        text = p.read_text()
        m = re.search(r"^\s*cell\s*\(", text, re.M)
        if not m:
            raise libread.LibertyParseError(f"{p.name}: no cell group")
        _HEADER_CACHE[p] = libread.parse(text[:m.start()] + "\n}\n")
    return _HEADER_CACHE[p]


THRESHOLD_ATTRS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                   "output_threshold_pct_rise", "output_threshold_pct_fall",
                   "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                   "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                   "slew_derate_from_library")


def kit_thresholds(kit: Kit) -> dict:
    """The kit Liberty's measurement thresholds (percent of VDD; slew_derate_from_library as is).

    This module handles one delay threshold and one slew band for both edges, with a slew
    derate of 1; a kit whose Liberty says otherwise raises TimingError."""
    h = kit_header(kit)
    missing = [a for a in THRESHOLD_ATTRS if a not in h.attrs]
    if missing:
        raise TimingError(f"{kit.reference_liberty.name}: no {', '.join(missing)}")
    t = {a: float(h.attrs[a]) for a in THRESHOLD_ATTRS}
    same = (t["input_threshold_pct_rise"] == t["input_threshold_pct_fall"] == t["output_threshold_pct_rise"]
            == t["output_threshold_pct_fall"]
            and t["slew_lower_threshold_pct_rise"] == t["slew_lower_threshold_pct_fall"]
            and t["slew_upper_threshold_pct_rise"] == t["slew_upper_threshold_pct_fall"])
    if not same or t["slew_derate_from_library"] != 1.0:
        raise TimingError(f"{kit.reference_liberty.name}: thresholds {t} are not one delay level, one slew band "
                          f"and a slew derate of 1, which is all this module handles")
    if not 0 < t["slew_lower_threshold_pct_rise"] < t["slew_upper_threshold_pct_rise"] < 100:
        raise TimingError(f"slew thresholds {t} out of order")
    return t


def pg_pins(kit: Kit, cell: str) -> dict:
    """{pin: pg_type} of the cell's power and ground pins in the kit Liberty."""
    g = libread.read_cell(kit.reference_liberty, kit.cell_name(cell))
    out = {p.name: p.attrs.get("pg_type", "") for p in g.sub("pg_pin")}
    if not out:
        raise TimingError(f"{cell}: the kit Liberty names no pg_pin, so supply pins cannot be told apart")
    return out


def kit_grid(kit: Kit, cell: str, related_pin: str, out_pin: str) -> tuple[np.ndarray, np.ndarray]:
    """(index_1 ns, index_2 pF) of the kit's tables of one arc; the tables of all its timing groups
    must share them. Only the grid is taken, never the values."""
    g = libread.read_cell(kit.reference_liberty, kit.cell_name(cell))
    groups = libread.arc_groups(g, out_pin, related_pin)
    if not groups:
        raise TimingError(f"{cell}: the kit's Liberty has no timing group {related_pin}->{out_pin}")
    i1, i2 = groups[0]["cell_rise"].index_1, groups[0]["cell_rise"].index_2
    for tabs in groups:
        for k in TABLE_TYPES:
            if not (np.array_equal(tabs[k].index_1, i1) and np.array_equal(tabs[k].index_2, i2)):
                raise TimingError(f"{cell} {related_pin}->{out_pin}: the kit's {k} has another grid than cell_rise")
    return i1.copy(), i2.copy()


# ---------------------------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------------------------
@dataclass
class Point:
    label: str
    i: int
    j: int
    slew_ns: float
    load_pF: float
    tstop_ns: float
    step_ns: float
    cap_window: bool = False                # also measure the driver's charge over the ramp
    attempt: int = 1


@dataclass
class Job:
    arc: Arc
    edge: str                               # input edge: rise or fall
    points: list
    name: str


def _fmt(x: float) -> str:
    return repr(float(x))


def _ramp_ns(slew_ns: float, th: dict) -> float:
    return slew_ns / ((th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"]) / 100.0)


def first_point(label, i, j, slew_ns, load_pF, th, cap_window=False) -> Point:
    """A point with its first stop time and step (see the constants above)."""
    ramp = _ramp_ns(slew_ns, th)
    tau_weak = R_WEAK_KOHM * load_pF + TAU_FLOOR_NS
    tr_strong = max(R_STRONG_KOHM * load_pF * math.log(4.0) + EDGE_FLOOR_NS, ramp / RAMP_EDGE_DIVISOR)
    tstop = STOP_HEADROOM * (T0_NS + ramp + STOP_TAUS * tau_weak + STOP_MARGIN_NS)
    step = max(min(ramp, tr_strong) / STEP_DIVISOR, MIN_STEP_NS)
    return Point(label, i, j, slew_ns, load_pF, tstop, step, cap_window)


def _node_map(kit: Kit, cell: str, arc: Arc, pg: dict, inputs: list, outputs: list) -> list:
    nodes = []
    for p in kit.cell_ports(cell):
        if p == arc.related_pin:
            nodes.append("in")
        elif p in arc.side_inputs:
            nodes.append("vdd" if arc.side_inputs[p] else "vss")
        elif p == arc.out_pin:
            nodes.append("out")
        elif p in outputs:
            nodes.append(f"open_{p.lower()}")
        elif p in pg:
            t = pg[p]
            if t in ("primary_power", "nwell"):
                nodes.append("vdd")
            elif t in ("primary_ground", "pwell"):
                nodes.append("vss")
            else:
                raise TimingError(f"{cell}: pg_pin {p} of type {t!r} is not handled")
        elif p in inputs:
            raise TimingError(f"{cell}: input {p} has no value in arc {arc.related_pin}->{arc.out_pin}")
        else:
            raise TimingError(f"{cell}: port {p} is neither a pin nor a pg_pin of the kit Liberty")
    return nodes


def _levels(th: dict, vdd: float) -> tuple[float, float, float, float]:
    """(input delay level, output delay level, slew lower level, slew upper level) in V."""
    return (th["input_threshold_pct_rise"] / 100.0 * vdd, th["output_threshold_pct_rise"] / 100.0 * vdd,
            th["slew_lower_threshold_pct_rise"] / 100.0 * vdd, th["slew_upper_threshold_pct_rise"] / 100.0 * vdd)


def table_names(out_edge: str) -> tuple[str, str]:
    """(delay table, transition table) of an output edge: cell_rise/rise_transition belong to the
    output's rising edge."""
    if out_edge == "rise":
        return "cell_rise", "rise_transition"
    if out_edge == "fall":
        return "cell_fall", "fall_transition"
    raise TimingError(f"output edge {out_edge!r}")


def point_block(p: Point, in_edge: str, out_edge: str, th: dict, vdd: float) -> str:
    """The .control lines of one point: marker, parameters, run and measures."""
    d, t = table_names(out_edge)
    vin, vout, lo, hi = _levels(th, vdd)
    if out_edge == "rise":
        tr = f"meas tran {t} trig v(out) val={_fmt(lo)} rise=1 targ v(out) val={_fmt(hi)} rise=1"
    else:
        tr = f"meas tran {t} trig v(out) val={_fmt(hi)} fall=1 targ v(out) val={_fmt(lo)} fall=1"
    tstop = p.tstop_ns * 1e-9
    step = p.step_ns * 1e-9
    lines = [f'echo "@@POINT {p.label}"',
             f"alterparam slew_ns={_fmt(p.slew_ns)}",
             f"alterparam load_pF={_fmt(p.load_pF)}",
             "reset",
             settle_stop(in_edge, out_edge, vdd, tstop),
             f"tran {step:.6e} {tstop:.6e} 0 {step:.6e}",
             f"meas tran {d} trig v(in) val={_fmt(vin)} {in_edge}=1 targ v(out) val={_fmt(vout)} {out_edge}=1",
             tr,
             "meas tran v_start find v(out) at=0",
             # the output's last value: at the settled stop, or at the stop time when it never settled
             "let v_last = v(out)[length(v(out))-1]",
             'echo "v_end = $&v_last"']
    if p.cap_window:
        t0 = T0_NS * 1e-9
        t1 = (T0_NS + _ramp_ns(p.slew_ns, th)) * 1e-9
        lines.append(f"meas tran q_drv integ i(Vdrv) from={t0:.9e} to={t1:.9e}")
    # the stop condition, then the point's vectors. (ngspice-45 drops the condition by itself: with
    # `delete all` left out, `status` before the next point's tran listed only that point's, run of
    # 2026-12-20 on inv_1. It stays so that no condition can outlive its point.)
    lines += ["delete all", "destroy all"]
    return "\n".join(lines)


def settle_stop(in_edge: str, out_edge: str, vdd: float, tstop_s: float) -> str:
    """ngspice's stop condition of a point (its `when`s must all hold): the input ramp has ended,
    the output is within STOP_SETTLE_SHARE of SETTLE_FRACTION of VDD of its end rail, and the
    time is before the stop time. The last: a condition first met on the run's last time point
    (the stop time) leaves its pause pending, and ngspice would stop the next point's run at 0
    with it; a run that settles only there ends at its stop time, read as before."""
    if in_edge not in ("rise", "fall") or out_edge not in ("rise", "fall"):
        raise TimingError(f"edges {in_edge!r} -> {out_edge!r}")
    if not (tstop_s > 0 and math.isfinite(tstop_s)):
        raise TimingError(f"stop time {tstop_s!r} s")
    tin, tout = IN_END_FRACTION * vdd, STOP_SETTLE_SHARE * SETTLE_FRACTION * vdd
    vin = f"v(in) > {_fmt(vdd - tin)}" if in_edge == "rise" else f"v(in) < {_fmt(tin)}"
    vout = f"v(out) > {_fmt(vdd - tout)}" if out_edge == "rise" else f"v(out) < {_fmt(tout)}"
    return f"stop when time < {tstop_s * (1 - STOP_BEFORE_END):.12e} when {vin} when {vout}"


def render_deck(kit: Kit, cell: str, netlist: Path, arc: Arc, in_edge: str, points: list, th: dict,
                pg: dict, inputs: list, outputs: list) -> str:
    vdd = kit.conditions.vdd
    out_edge = arc.output_edge(in_edge)
    span = (th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"]) / 100.0
    v_from, v_to = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
    side = ", ".join(f"{k}={v}" for k, v in arc.side_inputs.items()) or "(none)"
    return render(deck_template("nldm_arc.sp"),
                  cell=kit.cell_name(cell), related_pin=arc.related_pin, out_pin=arc.out_pin,
                  timing_sense=arc.timing_sense, input_edge=in_edge, side_text=side,
                  kit=kit.name, corner=kit.conditions.corner, section=kit.conditions.section,
                  temperature=_fmt(kit.conditions.temperature), vdd=_fmt(vdd), slew_span=_fmt(span),
                  model_lines="\n".join(kit.model_lines("short")), netlist=str(Path(netlist).resolve()),
                  t0_ns=_fmt(T0_NS), v_from=_fmt(v_from), v_to=_fmt(v_to),
                  dut_nodes=" ".join(_node_map(kit, cell, arc, pg, inputs, outputs)),
                  subckt=kit.cell_name(cell),
                  points="\n".join(point_block(p, in_edge, out_edge, th, vdd) for p in points))


def check_point(p: Point, meas: dict, out_edge: str, th: dict, vdd: float) -> tuple[str, Point | None]:
    """('' , None) when the point passes; else (reason, the point to run next or None when its
    attempts are used up)."""
    d, t = table_names(out_edge)
    start_rail, end_rail = (0.0, vdd) if out_edge == "rise" else (vdd, 0.0)
    tol = SETTLE_FRACTION * vdd
    vs, ve = meas.get("v_start"), meas.get("v_end")
    if vs is None:
        # v(out) at time 0 is there whenever the run started at all
        raise SpiceError(f"point {p.label}: no output value at time 0, the simulation did not run")
    if abs(vs - start_rail) > tol:
        reason = f"output starts at {vs} V, not at {start_rail} V: the arc does not switch as its sense says"
        return reason, None                              # a longer run cannot mend the start state
    nxt = None
    if meas.get(d) is None or meas.get(t) is None or ve is None or abs(ve - end_rail) > tol:
        reason = f"not settled by {p.tstop_ns:.4g} ns (v_end={ve}, {d}={meas.get(d)}, {t}={meas.get(t)})"
        nxt = Point(p.label, p.i, p.j, p.slew_ns, p.load_pF, 2 * p.tstop_ns, p.step_ns, p.cap_window,
                    p.attempt + 1)
    elif meas[t] <= 0:
        # a delay may be negative (a slow input and a light load: the output crosses its
        # threshold before the input does), a transition may not
        return f"{t}={meas[t]} s: not positive", None
    else:
        edge_ns = min(_ramp_ns(p.slew_ns, th), meas[t] * 1e9)
        if p.step_ns > edge_ns / STEP_DIVISOR_CHECK:
            reason = f"step {p.step_ns:.3g} ns > 1/{STEP_DIVISOR_CHECK} of the shortest edge {edge_ns:.3g} ns"
            nxt = Point(p.label, p.i, p.j, p.slew_ns, p.load_pF, p.tstop_ns,
                        max(edge_ns / STEP_RERUN_DIVISOR, MIN_STEP_NS), p.cap_window, p.attempt + 1)
        else:
            return "", None
    if nxt.attempt > MAX_ATTEMPTS:
        return reason + f" after {MAX_ATTEMPTS} attempts", None
    return reason, nxt


def run_job(kit: Kit, cell: str, netlist: Path, job: Job, th: dict, pg: dict, inputs: list, outputs: list,
            run_dir: Path, log: list) -> dict:
    """Run one job's points (rerunning failing ones) in run_dir.
    Returns {label: (meas dict or None, reason, attempts)}; reruns and their reasons go to `log`."""
    vdd = kit.conditions.vdd
    out_edge = job.arc.output_edge(job.edge)
    d, t = table_names(out_edge)
    expect = [d, t, "v_start", "v_end"] + (["q_drv"] if any(p.cap_window for p in job.points) else [])
    results, todo, attempt = {}, list(job.points), 1
    while todo:
        deck = render_deck(kit, cell, netlist, job.arc, job.edge, todo, th, pg, inputs, outputs)
        res = run_deck(deck, run_dir, name=f"{job.name}_a{attempt}", expect=expect, allow_failed=expect)
        got = dict(res.points)
        nxt = []
        for p in todo:
            if p.label not in got:
                raise SpiceError(f"{job.name}: point {p.label} printed nothing (deck in {run_dir})")
            reason, again = check_point(p, got[p.label], out_edge, th, vdd)
            if not reason:
                results[p.label] = (got[p.label], "", p.attempt)
            elif again is not None:
                nxt.append(again)
                log.append(f"{job.name} {p.label} attempt {p.attempt}: {reason}")
            else:
                results[p.label] = (None, reason, p.attempt)
        todo, attempt = nxt, attempt + 1
    return results


# ---------------------------------------------------------------------------------------------
# the cell
# ---------------------------------------------------------------------------------------------
def job_cost(job) -> float:
    """A job's expected cost: its points' stop time / step, summed (a bound on the time steps they
    take, as a run stops once settled; it orders the jobs, costliest first)."""
    return sum(p.tstop_ns / p.step_ns for p in getattr(job, "points", ()))


def _grid_selection(i1, i2, rows, cols) -> tuple[list, list]:
    ri = list(range(len(i1))) if rows is None else list(rows)
    cj = list(range(len(i2))) if cols is None else list(cols)
    if (not ri or not cj or max(ri) >= len(i1) or max(cj) >= len(i2) or min(ri + cj) < 0
            or ri != sorted(set(ri)) or cj != sorted(set(cj))):
        raise TimingError(f"grid selection rows={rows} cols={cols}: not increasing indices inside the "
                          f"{len(i1)}x{len(i2)} grid")
    return ri, cj


class _Sweeper:
    """Runs (group, vector, input edge, [(slew ns, load pF)]) requests on the worker pool and keeps
    every point's result, so that no point runs twice."""

    def __init__(self, kit, cell, netlist, th, pg, inputs, outputs, run_dir, workers, points_per_deck):
        self.kit, self.cell, self.netlist, self.th, self.pg = kit, cell, netlist, th, pg
        self.inputs, self.outputs, self.run_dir, self.workers = inputs, outputs, run_dir, workers
        self.points_per_deck = points_per_deck
        self.store: dict = {}          # (group key, vector text, edge) -> {(slew, load): (meas, reason, attempts)}
        self.log: list = []
        self.points = self.reruns = self.decks = 0
        self.rounds = 0

    def run(self, requests: list) -> int:
        """Run the points not yet run; returns how many ran."""
        self.rounds += 1
        jobs, n = [], 0
        for group, vector, edge, pts in requests:
            have = self.store.setdefault((group.key, vector_text(vector), edge), {})
            todo = [p for p in dict.fromkeys((float(x), float(y)) for x, y in pts) if p not in have]
            if not todo:
                continue
            varc = replace(group, side_inputs=dict(vector))
            made = [first_point(f"p{k}", k, 0, x, y, self.th) for k, (x, y) in enumerate(todo)]
            tag = f"r{self.rounds}_{group.related_pin}_{group.out_pin}_{group.timing_sense[:3]}_" \
                  + ("".join(str(b) for b in vector.values()) or "x") + f"_{edge}"
            for c in range(0, len(made), self.points_per_deck):
                jobs.append((Job(varc, edge, made[c:c + self.points_per_deck], f"{tag}_{c // self.points_per_deck}"),
                             (group.key, vector_text(vector), edge), todo))
            n += len(todo)
        if not jobs:
            return 0
        # each worker in its own run folder run_dir/w<k>, the costliest job first (job_cost)
        results = run_jobs([j for j, _, _ in jobs], self.workers,
                           lambda job, d: run_job(self.kit, self.cell, self.netlist, job, self.th, self.pg,
                                                  self.inputs, self.outputs, d, self.log),
                           folder=self.run_dir, cost=job_cost, error=TimingError)
        for (job, key, todo), res in zip(jobs, results):
            for p in job.points:
                self.store[key][todo[p.i]] = res[p.label]
                self.reruns += res[p.label][2] - 1
        self.points += n
        self.decks += len(jobs)
        return n

    def edge_values(self, group, vector, edge: str, slew: float, load: float) -> tuple[dict, str]:
        """({table type: ns} of the two tables one input edge gives, at one point; '' or why the run
        did not complete)."""
        meas, reason, _ = self.store[(group.key, vector_text(vector), edge)][(float(slew), float(load))]
        if reason:
            return {}, f"{vector_text(vector)} input {edge} at slew {slew:.6g} ns, load {load:.6g} pF: {reason}"
        d, t = table_names(group.output_edge(edge))
        return {d: meas[d] * 1e9, t: meas[t] * 1e9}, ""

    def values(self, group, vector, slew: float, load: float) -> tuple[dict, list]:
        """({table type: ns}, reasons) of one point, both input edges."""
        out, reasons = {}, []
        for edge in ("rise", "fall"):
            got, why = self.edge_values(group, vector, edge, slew, load)
            out.update(got)
            reasons += [why] if why else []
        return out, reasons

    def tables(self, group, vector, i1, i2) -> tuple[dict, list]:
        tabs = {k: np.full((len(i1), len(i2)), np.nan) for k in TABLE_TYPES}
        reasons = []
        for r, x in enumerate(i1):
            for c, y in enumerate(i2):
                v, why = self.values(group, vector, x, y)
                reasons += why
                for k, val in v.items():
                    tabs[k][r, c] = val
        return tabs, reasons


def _combine(group, vectors, per_vector: dict, i1, i2) -> tuple[dict, dict, dict]:
    """(tables, worst_from, spread_ns) of a group from its vectors' tables."""
    tables, worst_from, spread = {}, {}, {}
    for k in TABLE_TYPES:
        by = {vector_text(v): per_vector[vector_text(v)][k] for v in vectors}
        tables[k], which = worst_over_vectors(by)
        counts: dict = {}
        for row in which:
            for w in row:
                counts[w] = counts.get(w, 0) + 1
        worst_from[k] = dict(sorted(counts.items(), key=lambda kv: -kv[1]))
        stack = np.stack(list(by.values()))
        sp = stack.max(axis=0) - stack.min(axis=0)
        r, c = np.unravel_index(int(np.nanargmax(sp)) if np.isfinite(sp).any() else 0, sp.shape)
        spread[k] = (float(sp[r, c]), float(i1[r]), float(i2[c]))
    return tables, worst_from, spread


def _group_tables(sw, group, i1, i2) -> tuple[dict, dict, list]:
    """(the group's tables on i1 x i2: the worst over its vectors; {table type: [[the vector text
    that gave each entry]]}; reasons a point did not complete)."""
    per, reasons = {}, []
    for v in group.vectors():
        per[vector_text(v)], why = sw.tables(group, v, i1, i2)
        reasons += why
    if reasons:
        return {}, {}, reasons
    tables, which = {}, {}
    for k in TABLE_TYPES:
        tables[k], which[k] = worst_over_vectors({vt: per[vt][k] for vt in per})
    return tables, which, []


def corner_vectors(group, which: dict, i: int, j: int) -> dict:
    """{table type: the group's vectors (in its order) that give the written table's entry at one of
    the four corners of cell (i, j)}: the runs the worst over the vectors takes there. (With the
    criterion "average", every vector for every table type.)"""
    vs = group.vectors()
    if WORST_OVER_VECTORS != "max":
        return {k: vs for k in TABLE_TYPES}
    out = {}
    for k in TABLE_TYPES:
        got = {which[k][r][c] for r in (i, i + 1) for c in (j, j + 1)}
        out[k] = [v for v in vs if vector_text(v) in got]
    return out


def input_edge_of(group, table: str) -> str:
    """The input edge whose run gives `table` of a unate group: cell_rise and rise_transition
    belong to the output's rising edge."""
    out_edge = "rise" if table in ("cell_rise", "rise_transition") else "fall"
    return next(e for e in ("rise", "fall") if group.output_edge(e) == out_edge)


def probe_runs(group, need: dict) -> list:
    """The (vector, input edge) runs that `need` ({table type: vectors}) takes, each once, in the
    group's vector order: a table of the output's rising edge needs its vectors' runs of that input
    edge only."""
    runs = {(vector_text(v), input_edge_of(group, k)) for k, vs in need.items() for v in vs}
    return [(v, e) for v in group.vectors() for e in ("rise", "fall") if (vector_text(v), e) in runs]


def _worst_point(sw, group, need: dict, slew: float, load: float) -> tuple[dict, list]:
    """({table type: ns} of one point: per table type the worst over its vectors in `need`
    ({table type: vectors}), as the group's tables take it, each from the input edge that gives
    it; reasons a run did not complete)."""
    out, reasons = {}, []
    for k in TABLE_TYPES:
        vs = need.get(k) or []
        if not vs:
            reasons.append(f"no vector to run for {k}")
            continue
        e = input_edge_of(group, k)
        per = {}
        for v in vs:
            got, why = sw.edge_values(group, v, e, slew, load)
            if why:
                reasons.append(why)
                continue
            per[vector_text(v)] = np.array([[got[k]]])
        if per and not reasons:
            out[k] = float(worst_over_vectors(per)[0][0, 0])
    if reasons:
        return {}, reasons
    return out, []


def characterise_cell(kit: Kit, cell: str, netlist: Path, run_dir: Path, workers: int | None = None,
                      rows: list | None = None, cols: list | None = None,
                      points_per_deck: int = POINTS_PER_DECK, pins_capacitance: bool = True,
                      refine: bool = False) -> CellTiming:
    """NLDM tables of every timing group of `cell` and its input pins' capacitance, from ngspice
    runs on `netlist` (a file holding the cell's subckt with the kit's name and port order, e.g.
    pohit.extract.extract_and_lvs(...).rc_netlist).

    Every sensitising side vector of each group's sense is run on the kit's grid; the group's
    tables are their entry-wise worst (WORST_OVER_VECTORS). rows / cols select grid indices of
    index_1 / index_2 (default: the whole kit grid); the tables then hold just those. refine=True
    refines the whole kit grid by pohit.timing.grid's rule (not with rows / cols)."""
    from . import grid as gridmod
    t_start = time.monotonic()
    workers = workers or default_workers()
    if workers < 1:
        raise TimingError(f"workers={workers}")
    if refine and (rows is not None or cols is not None):
        raise TimingError("grid refinement runs on the whole kit grid: give no rows or cols with refine=True")
    run_dir = Path(run_dir)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise TimingError(f"no netlist {netlist}")
    name = kit.cell_name(cell)
    th = kit_thresholds(kit)
    logic: CellLogic = cell_logic(kit.reference_liberty, name)
    pg = pg_pins(kit, cell)
    outputs = list(logic.outputs)
    groups = logic.groups
    sw = _Sweeper(kit, cell, netlist, th, pg, logic.inputs, outputs, run_dir, workers, points_per_deck)

    # 1. every vector of every group on the kit's grid (or the selected part of it)
    kit_axes, reqs = {}, []
    for g in groups:
        i1, i2 = kit_grid(kit, cell, g.related_pin, g.out_pin)
        ri, cj = _grid_selection(i1, i2, rows, cols)
        kit_axes[g.key] = (i1, i2, i1[ri].copy(), i2[cj].copy())
        pts = [(x, y) for x in i1[ri] for y in i2[cj]]
        reqs.append((g, pts))
    sw.run([(g, v, e, pts) for g, pts in reqs for v in g.vectors() for e in ("rise", "fall")])
    kit_points = sw.points

    # 2. grid refinement (pohit.timing.grid), in rounds: at the centre of every cell not probed
    # before, per table type the vectors that give the written table (the worst over the vectors)
    # at the cell's corners, run on the input edge that gives that table, and compared as the
    # written table is made; edge probes where a centre misses; then every vector at the added
    # points; the next round probes the cells the splits made
    axes = {g.key: (kit_axes[g.key][2], kit_axes[g.key][3]) for g in groups}
    refinement = {}
    if refine:
        probed, live = {}, []
        for g in groups:
            i1, i2 = axes[g.key]
            if _group_tables(sw, g, i1, i2)[2]:
                continue                                     # the sweep failed: no refinement to plan
            live.append(g)
            probed[g.key] = set()
            refinement[g.key] = {"probe_runs": 0, "centre_probes": 0,
                                 "edge_probes": 0, "flagged": [], "split_slew": [], "split_load": [], "rounds": 0,
                                 "unprobed_cells": 0, "kit_size": [len(i1), len(i2)], "size": [len(i1), len(i2)]}

        def run_probes(jobs):
            """jobs: [(group, probe, {table type: vectors})]: the runs each probe's tables take."""
            reqs: dict = {}
            for g, q, need in jobs:
                runs = probe_runs(g, need)
                for v, e in runs:
                    reqs.setdefault((g.key, vector_text(v), e), (g, v, e, []))[3].append((q.slew, q.load))
                refinement[g.key]["probe_runs"] += len(runs)
            sw.run(list(reqs.values()))

        def direct(g, vs, slew, load, rnd):
            got, why = _worst_point(sw, g, vs, slew, load)
            if why:
                raise TimingError(f"{name} {g.related_pin}->{g.out_pin} {g.timing_sense}: refinement probe in "
                                  f"round {rnd} did not complete: {'; '.join(why)}")
            return got

        for rnd in range(1, gridmod.MAX_ROUNDS + 1):
            probes = {g.key: gridmod.new_centre_probes(*axes[g.key], probed[g.key]) for g in live}
            live = [g for g in live if probes[g.key]]
            if not live:
                break
            tabs, which, cvs = {}, {}, {}
            for g in list(live):
                tabs[g.key], which[g.key], why = _group_tables(sw, g, *axes[g.key])
                if why:                  # an added point failed: step 4 marks the group failed with it
                    refinement[g.key]["flagged"].append(f"round {rnd}: stopped, a grid point did not complete")
                    live.remove(g)
                    continue
                cvs[g.key] = {(p.i, p.j): corner_vectors(g, which[g.key], p.i, p.j) for p in probes[g.key]}
            run_probes([(g, p, cvs[g.key][(p.i, p.j)]) for g in live for p in probes[g.key]])
            flagged = {}
            for g in live:
                i1, i2 = axes[g.key]
                flagged[g.key] = []
                for p in probes[g.key]:
                    m = gridmod.misses(tabs[g.key], i1, i2, p, direct(g, cvs[g.key][(p.i, p.j)], p.slew, p.load, rnd))
                    if m:
                        flagged[g.key].append((p, m))
                    probed[g.key].add(gridmod.cell_key(i1, i2, p.i, p.j))
                refinement[g.key]["centre_probes"] += len(probes[g.key])
                refinement[g.key]["rounds"] = rnd
            run_probes([(g, q, cvs[g.key][(p.i, p.j)]) for g in live for p, _ in flagged[g.key]
                        for q in gridmod.edge_probes(*axes[g.key], [(p.i, p.j)])])
            split_any = []
            for g in live:
                i1, i2 = axes[g.key]
                split_i, split_j, notes = set(), set(), []
                for p, m in flagged[g.key]:
                    vs = cvs[g.key][(p.i, p.j)]
                    edge_miss = {q.kind: gridmod.worst_ratio(gridmod.errors(tabs[g.key], i1, i2, q,
                                                                             direct(g, vs, q.slew, q.load, rnd)))
                                 for q in gridmod.edge_probes(i1, i2, [(p.i, p.j)])}
                    si, sj = gridmod.split_axes(True, edge_miss["slew_edge"], edge_miss["load_edge"])
                    if si:
                        split_i.add(p.i)
                    if sj:
                        split_j.add(p.j)
                    worst = max(m, key=lambda x: x[3] / x[4])
                    notes.append(f"round {rnd} cell centre slew {p.slew:.6g} ns, load {p.load:.6g} pF: {worst[0]} "
                                 f"error {worst[3] * 1e3:.2f} ps > {worst[4] * 1e3:.2f} ps: split "
                                 f"{'slew' if si else ''}{' and ' if si and sj else ''}{'load' if sj else ''}")
                n1, n2 = gridmod.refined_axis(i1, split_i), gridmod.refined_axis(i2, split_j)
                r = refinement[g.key]
                r["edge_probes"] += 2 * len(flagged[g.key])
                r["flagged"] += notes
                # the kit-grid intervals the first round split (their index on the kit's axis), then
                # the index_1 / index_2 value each later round added
                if rnd == 1:
                    r["split_slew"] += sorted(split_i)
                    r["split_load"] += sorted(split_j)
                else:
                    r["split_slew"] += [f"r{rnd}:{gridmod.mid(i1, k):.6g}" for k in sorted(split_i)]
                    r["split_load"] += [f"r{rnd}:{gridmod.mid(i2, k):.6g}" for k in sorted(split_j)]
                r["size"] = [len(n1), len(n2)]
                axes[g.key] = (n1, n2)
                if split_i or split_j:
                    split_any.append(g)
            # every vector at the added points (the next round's tables and the written ones)
            sw.run([(g, v, e, [(x, y) for x in axes[g.key][0] for y in axes[g.key][1]])
                    for g in split_any for v in g.vectors() for e in ("rise", "fall")])
            live = split_any
        for g in live:                                       # still split in the last round allowed
            refinement[g.key]["unprobed_cells"] = len(gridmod.new_centre_probes(*axes[g.key], probed[g.key]))
        for g in groups:
            if g.key in refinement:
                n1, n2 = axes[g.key]
                k1, k2 = kit_axes[g.key][2], kit_axes[g.key][3]
                refinement[g.key]["added_points"] = 2 * len(g.vectors()) * (len(n1) * len(n2) - len(k1) * len(k2))
        refinement_points = sw.points - kit_points
        added_points = sum(r["added_points"] for r in refinement.values())
    else:
        refinement_points = added_points = 0

    # 3. pin capacitance: the first group of each input at its first vector, mid-grid point
    cap_jobs = []
    if pins_capacitance:
        for pin in logic.inputs:
            gs = [g for g in groups if g.related_pin == pin]
            if not gs:
                raise TimingError(f"{name}: input {pin} drives no output; its capacitance run has no arc")
            i1, i2 = kit_grid(kit, cell, gs[0].related_pin, gs[0].out_pin)
            if len(i1) <= CAP_INDEX or len(i2) <= CAP_INDEX:
                raise TimingError(f"{name}: grid too small for the mid-grid capacitance point")
            for edge in ("rise", "fall"):
                p = first_point("cap", CAP_INDEX, CAP_INDEX, i1[CAP_INDEX], i2[CAP_INDEX], th, cap_window=True)
                cap_jobs.append(Job(gs[0], edge, [p], f"cap_{pin}_{edge}"))
    caps: dict = {}
    if cap_jobs:
        cap_results = run_jobs(cap_jobs, workers,
                               lambda job, d: run_job(kit, cell, netlist, job, th, pg, logic.inputs, outputs, d, sw.log),
                               folder=run_dir, cost=job_cost, error=TimingError)
        for job, res in zip(cap_jobs, cap_results):
            meas, reason, att = res["cap"]
            sw.reruns += att - 1
            caps[(job.arc.related_pin, job.edge)] = (meas, reason)

    # 4. the groups' tables: the worst over their vectors
    arcs_out, failed = [], []
    for g in groups:
        i1, i2 = axes[g.key]
        per, reasons = {}, []
        for v in g.vectors():
            per[vector_text(v)], why = sw.tables(g, v, i1, i2)
            reasons += why
        tables, worst_from, spread = _combine(g, g.vectors(), per, i1, i2)
        if not reasons and any(np.isnan(v).any() for v in tables.values()):
            reasons.append("a table point has no measure")
        why = "; ".join(reasons)
        if why:
            failed.append(f"arc {g.related_pin}->{g.out_pin} {g.timing_sense}: {why}")
        k1, k2 = kit_axes[g.key][2], kit_axes[g.key][3]
        arcs_out.append(ArcTiming(related_pin=g.related_pin, out_pin=g.out_pin, timing_sense=g.timing_sense,
                                  side_inputs=dict(g.side_inputs), index_1_ns=np.asarray(i1, dtype=float).copy(),
                                  index_2_pF=np.asarray(i2, dtype=float).copy(), tables=tables, failed=why,
                                  vectors=[dict(v) for v in g.vectors()], per_vector=per, worst_from=worst_from,
                                  spread_ns=spread, kit_index=(grid_positions(i1, k1), grid_positions(i2, k2)),
                                  refinement=refinement.get(g.key, {})))
    pins = {}
    vdd = kit.conditions.vdd
    for pin in (logic.inputs if pins_capacitance else []):
        got = {}
        for edge in ("rise", "fall"):
            meas, reason = caps[(pin, edge)]
            if reason:
                failed.append(f"pin {pin} {edge}_capacitance: {reason}")
                continue
            got[edge] = pin_charge_capacitance_pF(meas["q_drv"], edge, vdd)
        if len(got) == 2:
            # capacitance: the mean of rise_capacitance and fall_capacitance
            pins[pin] = {"capacitance": 0.5 * (got["rise"] + got["fall"]),
                         "rise_capacitance": got["rise"], "fall_capacitance": got["fall"]}
    info = {"workers": workers, "points": sw.points + len(cap_jobs), "reruns": sw.reruns,
            "decks": sw.decks + len(cap_jobs), "kit_grid_points": kit_points,
            "refinement_points": refinement_points, "added_grid_points": added_points,
            "wall_s": time.monotonic() - t_start, "netlist": str(netlist), "rerun_log": sorted(sw.log)}
    return CellTiming(cell=name, area_um2=cell_area_um2(kit, cell), pins=pins,
                      outputs={k: v.liberty() for k, v in logic.outputs.items()}, arcs=arcs_out,
                      pg_pins=pg, failed=failed, info=info)


def grid_positions(refined, kit_axis) -> list:
    """Where each of the kit's index values sits in a (refined) axis."""
    from .grid import positions
    return positions(refined, kit_axis)


def pin_charge_capacitance_pF(q_drv_C: float, edge: str, vdd: float) -> float:
    """Capacitance (pF) from the driver's integrated branch current (C) over the full input ramp.

    ngspice's i(Vdrv) is positive into the source's + terminal, so charge delivered into the pin
    is -q_drv: positive on a rising input, negative on a falling one. The swing is the full rail
    (the integration window is the whole ramp, 0 % to 100 %)."""
    q_into_pin = -q_drv_C
    sign = 1.0 if edge == "rise" else -1.0
    if sign * q_into_pin <= 0:
        raise TimingError(f"input {edge}: the driver delivered {q_into_pin:.4g} C into the pin, "
                          f"of the wrong sign for that edge")
    return sign * q_into_pin / vdd * 1e12


def characterise_extracted(kit: Kit, cell: str, run_dir: Path, **kw) -> CellTiming:
    """Extract the cell from the kit's layout (with LVS) and characterise the extracted netlist."""
    from ..extract import extract_and_lvs
    run_dir = Path(run_dir)
    ex = extract_and_lvs(kit, cell, run_dir / "extract")
    ct = characterise_cell(kit, cell, ex.rc_netlist, run_dir / "spice", **kw)
    ct.info["netlist_kind"] = "extracted"
    return ct


def plain_netlist(kit: Kit, cell: str, run_dir: Path) -> Path:
    """The kit's own SPICE netlist of the cell (no parasitics) in a file of its own."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    p = run_dir / f"{kit.cell_name(cell)}.kit.spice"
    p.write_text(kit.cell_subckt(cell))
    return p


def exclusions(cells: list) -> list:
    """The exclusion list for pohit.liberty.write_library: (cell, related_pin, out_pin, timing_sense)
    of every failed timing group, and the cell name of every cell whose pin capacitance is missing."""
    out = []
    for c in cells:
        for a in c.arcs:
            if a.failed:
                out.append((c.cell, *a.key))
        if any(p not in c.pins for p in {a.related_pin for a in c.arcs}):
            out.append(c.cell)
    return out
