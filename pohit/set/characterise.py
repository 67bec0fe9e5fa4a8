"""SET characterisation of a cell: every output pin in both states (the specification, section 3).

For each output pin and state, the input vectors that give that state come from the pin's
Liberty `function` in the kit's reference Liberty (read with pohit.libread; only the function
and pin directions are read, no value), evaluated by the small boolean evaluator below. Qcrit is
found for every such vector; the state's reported figure is the least Qcrit over them, with its
vector named (section 3.4). For that vector: the finer bisection and its agreement gate (3.5),
the area A (3.6), Qmax (3.7), m samples (3.8; the sample at Qcrit is the coarse bisection's own
run at that charge, not run again), the baseline fits in Q of degree 3 and 4 (3.9, reported) and
2 (3.11), the written model in sqrt(Q - Q0) through the samples and the bisection's crossing
runs (3.9, pohit.set.model), Ppulse(W) from the written model (3.10), its gate SER (4.2,
pohit.set.ser) and, when a reference deck
is given, playback against it (6.4, pohit.checks.playback). The transients of each kind are
counted: coarse bisection, samples, finer-bisection check, playback.

The load copies (3.2) take the struck node on LOAD_PIN when the cell has it (else on its first
input) and hold their other inputs at the first vector, in enumeration order, under which the
copy's output follows that pin (so the load pin is not masked).
"""
from __future__ import annotations

import itertools
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import libread, limits
from ..extract import Extracted, extract_and_lvs
from ..kit import Kit
from . import SetError
from .area import area_for_state
from .bisect import BisectResult, check_agreement, qcrit_coarse, qcrit_fine
from .fit import fit_poly
from .model import SqrtModel, fit_model, model_points, onset_charge
from .ppulse import PpulseError, PpulseTable, ppulse_table, quadratic_report
from .sample import qmax_for, sample_charges
from .ser import SerError, StateSer, state_ser
from .strike import StrikeSetup, round_charge, run_charges
from ..runtime import CHOSEN_VECTOR

LOAD_PIN = "A"
FIT_DEGREES = tuple(range(limits.FIT_DEGREE_MIN, limits.FIT_DEGREE_MAX + 1))
REPORT_DEGREE = 2                           # the specification, section 3.11
SUPPLY_TYPES = {"primary_power": "vdd", "nwell": "vdd", "primary_ground": "vss", "pwell": "vss"}


# --- Liberty boolean functions ----------------------------------------------------------------
def parse_function(text: str):
    """A Liberty `function` string -> f(values: dict pin -> 0/1) -> 0/1, by the one reader of
    functions, pohit.timing.arcs.parse_function; what it cannot read raises SetError."""
    from ..timing.arcs import FunctionError, parse_function as parse_expr
    try:
        expr = parse_expr(text)
    except FunctionError as e:
        raise SetError(f"function {text!r}: {e}") from None

    def f(values: dict) -> int:
        try:
            return expr.eval(values)
        except FunctionError as e:
            raise SetError(f"function {text!r}: {e}") from None
    f.variables = expr.variables()
    return f


def function_inputs(text: str) -> set:
    return set(parse_function(text).variables)


@dataclass(frozen=True)
class CellPins:
    cell: str
    ports: tuple
    inputs: tuple            # in port order
    outputs: tuple
    supplies: dict           # port -> vdd / vss
    functions: dict          # output -> function text


def cell_pins(kit: Kit, cell: str) -> CellPins:
    name = kit.cell_name(cell)
    g = libread.read_cell(kit.reference_liberty, name)
    ports = tuple(kit.cell_ports(cell))
    supplies = {}
    for pg in g.sub("pg_pin"):
        t = pg.attrs.get("pg_type")
        if t not in SUPPLY_TYPES:
            raise SetError(f"{name}: pg_pin {pg.name} has pg_type {t!r}")
        supplies[pg.name] = SUPPLY_TYPES[t]
    if not supplies and kit.spec.supplies:
        # a Liberty without pg_pin groups (ihp-sg13g2's): the kit record names the supply ports
        supplies = {p: v for p, v in kit.spec.supplies.items() if p in ports}
    dirs = {p.name: p.attrs.get("direction") for p in g.sub("pin")}
    inputs = tuple(p for p in ports if dirs.get(p) == "input")
    outputs = tuple(p for p in ports if dirs.get(p) == "output")
    for p in ports:
        if p not in supplies and p not in inputs and p not in outputs:
            raise SetError(f"{name}: port {p} is neither an input, an output nor a supply in the Liberty")
    functions = {}
    for o in outputs:
        f = g.one("pin", o).attrs.get("function")
        if not f:
            raise SetError(f"{name}: output {o} has no function")
        extra = function_inputs(f) - set(inputs)
        if extra:
            raise SetError(f"{name}: function of {o} uses {sorted(extra)}, not inputs of the cell")
        functions[o] = f
    if not inputs or not outputs:
        raise SetError(f"{name}: {len(inputs)} inputs and {len(outputs)} outputs")
    return CellPins(name, ports, inputs, outputs, supplies, functions)


def all_vectors(inputs) -> list[dict]:
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def vectors_by_state(pins: CellPins, out_pin: str) -> dict:
    """{0: [vectors giving out_pin = 0], 1: [...]} in enumeration order."""
    f = parse_function(pins.functions[out_pin])
    out = {0: [], 1: []}
    for v in all_vectors(pins.inputs):
        out[f(v)].append(v)
    for s in (0, 1):
        if not out[s]:
            raise SetError(f"{pins.cell}: no input vector gives {out_pin} = {s}")
    return out


def load_side(pins: CellPins, out_pin: str, load_pin: str) -> dict:
    """Other inputs of the load copies: the first assignment under which out_pin follows load_pin."""
    f = parse_function(pins.functions[out_pin])
    others = [p for p in pins.inputs if p != load_pin]
    for v in all_vectors(others):
        if f({**v, load_pin: 0}) != f({**v, load_pin: 1}):
            return v
    raise SetError(f"{pins.cell}: {out_pin} never depends on {load_pin}")


def choose_load_pin(pins: CellPins) -> str:
    return LOAD_PIN if LOAD_PIN in pins.inputs else pins.inputs[0]


def vector_text(vector: dict) -> str:
    return " ".join(f"{p}={v}" for p, v in vector.items())


def least_qcrit(entries):
    """The entry (vector, BisectResult) with the least Qcrit (the specification, section 3.4);
    ties keep the first in enumeration order."""
    entries = list(entries)
    if not entries:
        raise SetError("no Qcrit to choose from")
    best = entries[0]
    for e in entries[1:]:
        if e[1].qcrit_fC < best[1].qcrit_fC:
            best = e
    return best


# --- results ------------------------------------------------------------------------------------
@dataclass
class StateResult:
    cell: str
    pin: str
    state: int
    vector: dict
    qcrit_fC: float
    qcrit_fine_fC: float
    qcrit_by_vector: list                 # [(vector text, qcrit_fC or None, above_fC or None)] over
                                          # every vector of the state (VectorChoice.table)
    qmax_fC: float
    area_um2: float
    area_cm2: float
    off_devices: tuple
    samples: list                         # [(q_fC, w_ps)]
    fits: dict                            # degree -> PolyFit in Q: the baseline's 3 and 4, the report's 2
    model: SqrtModel | None               # the written model (section 3.9)
    quadratic: dict                       # section 3.11 report
    ppulse: PpulseTable | None
    ppulse_error: str | None              # why no table could be built, if so
    identity_residual: float | None
    bisect_coarse: BisectResult
    bisect_fine: BisectResult
    setup: StrikeSetup
    extracted: Extracted
    playback: object = None               # pohit.checks.playback.PlaybackResult
    times_s: dict = field(default_factory=dict)
    model_error: str | None = None        # why no written model could be made, if so
    node_devices: tuple = ()              # every transistor on the struck node: (name, n/p, um2, off?)
    coarse_other_vectors: int = 0         # strike runs of the search at the other vectors (VectorChoice.other_runs)
    ser: StateSer | None = None           # gate SER of the state (section 4.2, pohit.set.ser)
    ser_error: str | None = None          # why it could not be computed, if so

    @property
    def load_pin(self) -> str:
        return self.setup.load_pin

    @property
    def load_side(self) -> dict:
        return dict(self.setup.load_side)

    @property
    def off_area_by_polarity_um2(self) -> dict:
        """A's parts (um2) from off n-channel and off p-channel transistors. A counts both (the
        specification, section 3.6); of them, only the p-channel diffusion (state 0) or the
        n-channel one (state 1) collects charge of section 3.1's direction."""
        out = {"n": 0.0, "p": 0.0}
        for _, pol, a, off in self.node_devices:
            if off:
                out[pol] += a
        return out

    @property
    def qcrit_spread_fC(self) -> float:
        """Greatest less least Qcrit over the state's vectors, fC: over the bisected vectors and the
        charges the others are known to lie above, so a lower bound of the spread when any vector
        was not bisected (qcrit_spread_is_lower_bound)."""
        qs = [q for _, q, _ in self.qcrit_by_vector if q is not None]
        ups = [a for _, _, a in self.qcrit_by_vector if a is not None]
        return round_charge(max(qs + ups) - min(qs))   # read on the charge grid, as qcrit_agrees reads a gap

    @property
    def qcrit_spread_is_lower_bound(self) -> bool:
        return any(a is not None for _, _, a in self.qcrit_by_vector)

    @property
    def transients(self) -> dict:
        """Transient runs of each kind for this state: the coarse bisection of the chosen vector and,
        apart, those of its other vectors; outside_the_two_checks counts the chosen vector's."""
        out = {"coarse_bisection": self.bisect_coarse.count, "other_vectors_search": self.coarse_other_vectors,
               "samples": len(self.samples) - 1,
               "fine_bisection_check": self.bisect_fine.count,
               "playback": None if self.playback is None else
               len(self.playback.unseen_fC) + len(self.playback.sample_check_fC)}
        out["outside_the_two_checks"] = out["coarse_bisection"] + out["samples"]
        return out

    @property
    def model_points_in_range(self) -> list:
        """The written model's points in [Qcrit, Qmax] as [(q_fC, w_ps)]."""
        if self.model is None:
            return []
        return [(q, w) for q, w in zip(self.model.q_fC, self.model.w_ps) if self.qcrit_fC <= q <= self.qmax_fC]

    @property
    def passed(self) -> bool | None:
        """True/False after playback; None (undecided, never a pass) before."""
        if self.model is None or self.ppulse is None:
            return False
        if self.playback is None:
            return None
        return bool(self.playback.passed)

    def miss_text(self) -> str:
        """The measured error of a state that missed (or why it has no verdict figures)."""
        if self.model is None:
            return self.model_error or "no written model"
        parts = []
        if self.ppulse is None:
            parts.append(f"no Ppulse(W) table: {self.ppulse_error}")
        pb = self.playback
        if pb is not None:
            j = pb.worst
            if not j.passed:
                parts.append(f"written {self.model.form} model: worst error {j.worst_error_s * 1e12:.2f} ps at "
                             f"{pb.unseen_fC[j.worst_index]:.3f} fC, {j.worst_ratio:.2f} times its bound of "
                             f"{j.bounds_s[j.worst_index] * 1e12:.2f} ps; "
                             f"{sum(1 for e, b in zip(j.errors_s, j.bounds_s) if abs(e) > b)} of {j.count} "
                             f"unseen charges miss")
            sc = pb.sample_check
            if not sc.passed:
                parts.append(f"sample check: the strike deck's W is off the reference deck's by "
                             f"{sc.worst_error_s * 1e12:.3g} ps at {pb.sample_check_fC[sc.worst_index]:.4g} fC "
                             f"({sc.worst_ratio:.2f} of its bound)")
        return "; ".join(parts) or "missed"

    @property
    def w_range_ps(self) -> tuple:
        ws = [w for _, w in self.samples]
        return (min(ws), max(ws))


def characterise_state(kit: Kit, cell: str, out_pin: str, state: int, vector: dict, run_dir: Path,
                       extracted: Extracted, *, coarse: BisectResult | None = None,
                       qcrit_by_vector=None, reference_deck: Path | None = None,
                       coarse_s: float = 0.0) -> StateResult:
    """Characterise one output pin in one state under one input vector (see the module text).
    `coarse` passes a coarse bisection already run for this vector (it took coarse_s seconds)."""
    run_dir = Path(run_dir)
    pins = cell_pins(kit, cell)
    setup = make_setup(kit, pins, out_pin, state, vector, extracted)
    times = {}
    t = time.perf_counter()
    if coarse is None:
        coarse = qcrit_coarse(setup, run_dir / "bisect")
        times["bisect_coarse"] = time.perf_counter() - t
    else:
        times["bisect_coarse"] = coarse_s
    t = time.perf_counter()
    fine = qcrit_fine(setup, run_dir / "fine", coarse.qcrit_fC)
    times["bisect_fine"] = time.perf_counter() - t
    check_agreement(coarse.qcrit_fC, fine.qcrit_fC)
    t = time.perf_counter()
    area = area_for_state(setup, extracted, run_dir / "op")
    times["area"] = time.perf_counter() - t
    qcrit = coarse.qcrit_fC
    qmax = qmax_for(qcrit)
    charges = sample_charges(qcrit, qmax)
    if charges[0] not in coarse.widths or not coarse.widths[charges[0]] > 0:
        raise SetError(f"{setup.cell} {out_pin}={state}: the coarse bisection has no crossing run at Qcrit {qcrit} fC")
    t = time.perf_counter()
    pts = run_charges(setup, charges[1:], run_dir / "samples", name="samples")
    times["samples"] = time.perf_counter() - t
    samples = [(charges[0], coarse.widths[charges[0]])] + [(p.q_fC, p.w_s * 1e12) for p in pts]
    qs, ws = [q for q, _ in samples], [w for _, w in samples]
    fits = {d: fit_poly(qs, ws, d, q0_fC=qcrit, span_fC=qmax - qcrit) for d in (REPORT_DEGREE,) + FIT_DEGREES}
    model, model_err, table, err, quad, ser, ser_err = None, None, None, None, None, None, None
    try:
        q0 = onset_charge(coarse.crossing_runs, coarse.q_below_fC, qcrit)
        model = fit_model(model_points(samples, coarse.crossing_runs), q0)
    except SetError as e:
        model_err = err = f"no written model: {e}"
    if model is not None:
        try:
            table = ppulse_table(model, qcrit, qmax, area.area_cm2)
        except PpulseError as e:
            err = str(e)
    if table is not None:
        try:
            ser = state_ser(model, table, qcrit, qmax, area.area_cm2)
        except SerError as e:
            ser_err = str(e)
    else:
        ser_err = f"no Ppulse(W) table: {err}"
    try:
        quad = quadratic_report(fits[REPORT_DEGREE], qcrit, qmax, area.area_cm2,
                                model=model if table is not None else None)
    except PpulseError as e:
        quad = {"error": str(e)}
    res = StateResult(
        cell=setup.cell, pin=out_pin, state=state, vector=dict(vector), qcrit_fC=qcrit,
        qcrit_fine_fC=fine.qcrit_fC,
        qcrit_by_vector=list(qcrit_by_vector or [(vector_text(vector), qcrit, None)]),
        qmax_fC=qmax, area_um2=area.area_um2, area_cm2=area.area_cm2, off_devices=area.off_devices,
        samples=samples, fits=fits, model=model, quadratic=quad, ppulse=table,
        ppulse_error=err, identity_residual=None if table is None else table.residual,
        bisect_coarse=coarse, bisect_fine=fine, setup=setup, extracted=extracted, times_s=times,
        model_error=model_err, node_devices=area.node_devices, ser=ser, ser_error=ser_err)
    if reference_deck is not None and model is not None:
        from ..checks.playback import playback_state
        t = time.perf_counter()
        res.playback = playback_state(kit, res, Path(reference_deck), run_dir / "playback")
        times["playback"] = time.perf_counter() - t
    return res


def make_setup(kit: Kit, pins: CellPins, out_pin: str, state: int, vector: dict, extracted: Extracted) -> StrikeSetup:
    if out_pin not in pins.outputs:
        raise SetError(f"{pins.cell}: {out_pin} is not an output ({pins.outputs})")
    f = parse_function(pins.functions[out_pin])
    if f(vector) != state:
        raise SetError(f"{pins.cell}: vector {vector_text(vector)} gives {out_pin} = {f(vector)}, not {state}")
    if tuple(extracted.ports) != pins.ports:
        raise SetError(f"extracted ports {extracted.ports} differ from the kit's {pins.ports}")
    lp = choose_load_pin(pins)
    return StrikeSetup(kit=kit, cell=pins.cell, ports=pins.ports, inputs=pins.inputs, outputs=pins.outputs,
                       supplies={p: pins.supplies[p] for p in pins.supplies}, out_pin=out_pin, state=state,
                       vector=dict(vector), netlist=extracted.rc_netlist, load_pin=lp,
                       load_side=load_side(pins, out_pin, lp))


@dataclass
class CellResult:
    cell: str
    kit: str
    corner: str
    states: list                      # [StateResult]
    extract_s: float = 0.0
    total_s: float = 0.0
    workers: int = 1


def deal(jobs: list, workers: int, fn) -> list:
    """fn(job) for every job on `workers` threads (pohit.pool.run_jobs), each thread driving one
    ngspice process at a time; each thread takes the next job in the jobs' order when its last one
    has ended, and the results come back in the jobs' order. Every job has its own run folder, so
    no two threads share one. A job that raises does not stop the others; when all have ended, the
    error of the first job in the jobs' order that raised is raised here. workers < 1: SetError."""
    from ..pool import run_jobs
    return run_jobs(jobs, workers, fn, error=SetError)


@dataclass(frozen=True)
class VectorEntry:
    """One input vector of a state in the search for its least Qcrit (the specification, 3.4):
    either bisected (`bisect`, its coarse Qcrit) or, when a single strike at the least Qcrit
    found so far gave no pulse under it, known to lie above that charge (`above_fC`)."""
    vector: dict
    bisect: BisectResult | None
    above_fC: float | None = None
    probe_runs: int = 0               # strike runs at the current least (0 or 1)

    @property
    def qcrit_fC(self) -> float | None:
        return None if self.bisect is None else self.bisect.qcrit_fC

    @property
    def runs(self) -> int:
        return self.probe_runs + (0 if self.bisect is None else self.bisect.count)

    def row(self) -> tuple:
        """(vector text, Qcrit fC or None, 'above' charge fC or None)."""
        return (vector_text(self.vector), self.qcrit_fC, self.above_fC)


def search_least(vectors: list, bisect_vector, probe_vector) -> list[VectorEntry]:
    """The least Qcrit over `vectors` (in enumeration order) without bisecting every vector.

    The first vector is bisected (bisect_vector(i) -> BisectResult). Each later vector is struck
    once at the least Qcrit found so far, Q* (probe_vector(i, Q*) -> crossed?). No pulse there
    means its Qcrit lies above Q*, so it cannot be the least: it is reported as "above Q*" and not
    bisected. A pulse means its Qcrit is at most Q*: it is bisected as every vector was before,
    and least_qcrit picks among the bisected ones (ties keep the first in enumeration order).
    Under a crossing that rises with the charge, the least and its vector are those of bisecting
    every vector: a vector left above Q* would have bisected to a charge above Q* and never been
    chosen (tests/test_set_least_search.py checks this on every state of the six cells from the
    recorded per-vector results)."""
    if not vectors:
        raise SetError("no vector to search")
    entries = [VectorEntry(vectors[0], bisect_vector(0))]
    for i in range(1, len(vectors)):
        q_star = least_qcrit([(e.vector, e.bisect) for e in entries if e.bisect is not None])[1].qcrit_fC
        if probe_vector(i, q_star):
            entries.append(VectorEntry(vectors[i], bisect_vector(i), probe_runs=1))
        else:
            entries.append(VectorEntry(vectors[i], None, above_fC=q_star, probe_runs=1))
    return entries


@dataclass
class VectorChoice:
    """One output state's search over its vectors (search_least) and the least (section 3.4)."""
    pin: str
    state: int
    entries: list                     # [VectorEntry] in enumeration order
    vector: dict                      # the vector of least Qcrit
    coarse: BisectResult              # its bisection
    seconds: float                    # summed wall time of the state's search

    @property
    def table(self) -> list:
        """[(vector text, Qcrit fC or None, above fC or None)] in enumeration order."""
        return [e.row() for e in self.entries]

    @property
    def other_runs(self) -> int:
        """Strike runs of the search outside the chosen vector's bisection."""
        return sum(e.runs for e in self.entries) - self.coarse.count


def state_search(kit: Kit, pins: CellPins, extracted: Extracted, run_root: Path):
    """search((out_pin, state)) -> VectorChoice: one state's search over its input vectors
    (search_least), in order, and its least."""
    run_root = Path(run_root)

    def search(job):
        out_pin, state = job
        vecs = vectors_by_state(pins, out_pin)[state]
        root = run_root / f"{out_pin}_{state}"
        t = time.perf_counter()
        setups = {}

        def setup(i):
            if i not in setups:
                setups[i] = make_setup(kit, pins, out_pin, state, vecs[i], extracted)
            return setups[i]

        def bisect_vector(i):
            return qcrit_coarse(setup(i), root / f"vector{i}" / "bisect")

        def probe_vector(i, q):
            pt, = run_charges(setup(i), [q], root / f"vector{i}" / "probe", name="probe")
            return pt.crossed

        entries = search_least(vecs, bisect_vector, probe_vector)
        vec, r = least_qcrit([(e.vector, e.bisect) for e in entries if e.bisect is not None])
        # which vector's bisection built the model: pohit.runtime counts its runs apart
        root.mkdir(parents=True, exist_ok=True)
        (root / CHOSEN_VECTOR).write_text(f"vector{vecs.index(vec)}\n")
        return VectorChoice(out_pin, state, entries, vec, r, time.perf_counter() - t)
    return search


def coarse_over_vectors(kit: Kit, pins: CellPins, extracted: Extracted, run_root: Path, workers: int = 1,
                        which=None) -> list[VectorChoice]:
    """The least Qcrit of every (output, state) in `which` (default: every output in both states)
    by search_least over its input vectors; the states on `workers` threads, each state's search
    in order on one of them."""
    which = [(o, s) for o in pins.outputs for s in (0, 1)] if which is None else list(which)
    return deal(which, workers, state_search(kit, pins, extracted, run_root))


def characterise_cell(kit: Kit, cell: str, run_root: Path, reference_deck: Path | None = None,
                      extracted: Extracted | None = None, workers: int = 1) -> CellResult:
    """Every output pin of `cell` in both states; per state the vector of least Qcrit.

    Each state is one job on `workers` threads (deal): the coarse bisection over its vectors
    (state_search, as coarse_over_vectors runs it), then the rest of the state at its least vector
    (characterise_state). A state goes on to its samples, finer bisection and playback as soon as
    its own search ends, not after every state's: a worker whose state's search was short (one
    vector) does not wait for a state of seven. The decks, and so every figure, are those of the
    two stages run one after the other."""
    t0 = time.perf_counter()
    run_root = Path(run_root)
    pins = cell_pins(kit, cell)
    if extracted is None:
        extracted = extract_and_lvs(kit, cell, run_root / "extract")
    t_ex = time.perf_counter() - t0
    search = state_search(kit, pins, extracted, run_root)

    def finish(c: VectorChoice):
        res = characterise_state(kit, cell, c.pin, c.state, c.vector, run_root / f"{c.pin}_{c.state}", extracted,
                                 coarse=c.coarse, qcrit_by_vector=c.table, reference_deck=reference_deck,
                                 coarse_s=c.seconds)
        res.coarse_other_vectors = c.other_runs
        return res

    states = deal([(o, s) for o in pins.outputs for s in (0, 1)], workers, lambda job: finish(search(job)))
    return CellResult(cell=pins.cell, kit=kit.name, corner=kit.conditions.corner, states=states,
                      extract_s=t_ex, total_s=time.perf_counter() - t0, workers=workers)
