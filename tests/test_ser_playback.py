"""The separately written playback of the gate SER (pohit.checks.ser_playback; the specification,
sections 4.1 to 4.3 and 6.4): its own Platch at the edges of equation (10) of Pulse-width
generation probability for gate SER, section 4.2.2, its quadrature against a closed form, its
verdict just past and just inside the specification's unseen_rel on each side, one state of
fa_1 missing while the other three pass, garbled or missing direct-run input, and a state
without a SER that is never a pass. All fast: no ngspice (the workload with ngspice is the
planted fault 4.1 of tests/test_faults.py)."""
from __future__ import annotations

import ast
import copy
import inspect
import json
import math
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from pohit import limits
from pohit.checks import CheckError
from pohit.checks import ser_playback as sp

REPO = Path(__file__).resolve().parents[1]
FA1 = REPO / "samples" / "sky130_fd_sc_hd" / "tt_025C_1v80" / "sky130_fd_sc_hd__fa_1.set.json"

# the specification's figures in the table's own units (ps, fC, %)
L_PS = limits.SPEC["latch_window"][0]
C_PS = limits.SPEC["clock_period"][0]
QS_FC = limits.SPEC["charge_Qs"][0]
FK = limits.SPEC["flux_F"][0] * limits.SPEC["constant_K"][0]
REL = limits.SPEC["unseen_rel"][0] / 100.0


# --- Platch ----------------------------------------------------------------------------------------
def platch_failures(f) -> list:
    """The assertions on a Platch (w_ps -> probability) just below and just above L and C + L
    (the specification, section 4.1); returns the ones that fail."""
    eps = 1e-3     # ps
    out = []
    cases = [
        ("just below L", L_PS - eps, lambda p: p == 0.0),
        ("just above L", L_PS + eps, lambda p: 0.0 < p and math.isclose(p, eps / C_PS, rel_tol=1e-6)),
        ("just below C + L", C_PS + L_PS - eps, lambda p: p < 1.0 and math.isclose(p, 1 - eps / C_PS, rel_tol=1e-9)),
        ("just above C + L", C_PS + L_PS + eps, lambda p: p == 1.0),
        ("at zero width", 0.0, lambda p: p == 0.0),
        ("far above", 1e6, lambda p: p == 1.0),
    ]
    for name, w, ok in cases:
        p = f(w)
        if not ok(p):
            out.append(f"{name}: Platch({w} ps) = {p}")
    return out


def swapped_platch():
    """The check's own platch with its clipping's min and max swapped (a mutant of its source)."""
    tree = ast.parse(textwrap.dedent(inspect.getsource(sp.platch)))

    class Swap(ast.NodeTransformer):
        def visit_Name(self, node):
            if node.id in ("min", "max"):
                node.id = {"min": "max", "max": "min"}[node.id]
            return node
    tree = ast.fix_missing_locations(Swap().visit(tree))
    ns = dict(vars(sp))
    exec(compile(tree, "<swapped platch>", "exec"), ns)
    return ns["platch"]


def test_platch_edges():
    assert platch_failures(sp.platch) == []


def test_platch_with_min_and_max_swapped_fails_the_same_assertions():
    mutant = swapped_platch()
    assert mutant is not sp.platch
    fails = platch_failures(mutant)
    assert fails, "the swapped clipping passed the edge assertions"
    assert any("just below L" in f for f in fails) and any("just above L" in f for f in fails)


def test_platch_does_not_follow_the_products_derived_constants(monkeypatch):
    # the planted fault 4.1 changes limits.CLOCK_PERIOD; the check reads only limits.SPEC
    before = [sp.platch(w) for w in (31.0, 500.0, 1029.0)]
    monkeypatch.setattr(limits, "CLOCK_PERIOD", limits.SPEC["clock_period"][0] * 1e-9)
    monkeypatch.setattr(limits, "LATCH_WINDOW", 1.0)
    assert [sp.platch(w) for w in (31.0, 500.0, 1029.0)] == before


def test_pcollect_is_F_K_A_exp():
    a = 2.6e-9
    assert sp.pcollect(0.0, a) == pytest.approx(FK * a, rel=1e-12)
    assert sp.pcollect(QS_FC, a) == pytest.approx(FK * a / math.e, rel=1e-12)
    assert sp.pcollect(100.0, 2 * a) == pytest.approx(2 * sp.pcollect(100.0, a), rel=1e-12)


def test_imports_nothing_of_the_products_ser():
    src = Path(sp.__file__).read_text()
    tree = ast.parse(src)
    allowed_abs = {"__future__", "json", "math", "dataclasses", "pathlib"}
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            assert all(a.name in allowed_abs for a in node.names), ast.dump(node)
        elif isinstance(node, ast.ImportFrom):
            if node.level == 0:
                assert node.module in allowed_abs, node.module
            elif node.level == 2:
                assert node.module is None and [a.name for a in node.names] == ["limits"]
            else:
                assert node.level == 1 and node.module is None
                assert {a.name for a in node.names} <= {"CheckError"}
        elif isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name) and node.value.id == "limits":
            assert node.attr == "SPEC", node.attr
    code = ("import sys, pohit.checks.ser_playback; "
            "print([m for m in sys.modules if m.startswith('pohit.set') or m == 'pohit.checks.playback'])")
    r = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=REPO)
    assert r.returncode == 0, r.stderr
    assert r.stdout.strip() == "[]"


# --- made-up records ---------------------------------------------------------------------------------
def record(w_of_q, qcrit=10.0, span=None, n=40, area=2.6e-9, pin="Y", state=0, ser=None):
    """A state record with direct runs W = w_of_q(Q) at n uneven charges inside (Qcrit, Qmax),
    the last 0.01 fC below Qmax, and model points that are none of them."""
    span = QS_FC * math.log(100.0) if span is None else span
    qmax = qcrit + span
    qs = [qcrit + 0.01 + (span - 0.02) * ((i + 0.5) / n) ** 1.3 for i in range(n)] + [qmax - 0.01]
    samples = [qcrit + i * span / 7 for i in range(8)]
    pts = [{"q_fC": q, "w_ps": w_of_q(q)} for q in samples]
    return {
        "pin": pin, "state": state, "qcrit_fC": qcrit, "qmax_fC": qmax, "area_cm2": area,
        "samples_direct": pts, "bisection_crossing_runs": [pts[0]],
        "model": {"form": "made up", "points": pts},
        "playback": {"unseen_fC": qs, "w_direct_ps": [w_of_q(q) for q in qs]},
        "ser": None if ser is None else {"ser_per_s": ser, "latch_window_ps": 30.0, "clock_period_ps": 1000.0},
        "ser_error": None if ser is not None else "made up: no model SER",
    }


def linear_exact(w0, w1, qcrit, qmax, area):
    """Closed form of the integral over [qcrit, qmax] of Platch(W(Q)) F K A exp(-Q/Qs)/Qs dQ for
    W linear from w0 at qcrit to w1 at qmax (ps, fC, 1/s), piecewise at W = L and W = C + L."""
    b = (w1 - w0) / (qmax - qcrit)

    def q_at(w):
        return qcrit + (w - w0) / b

    def prim_linear(q):       # antiderivative of (c0 + c1 q) e^{-q/Qs} / Qs
        c1 = b / C_PS
        c0 = (w0 - b * qcrit - L_PS) / C_PS
        return -(c0 + c1 * q) * math.exp(-q / QS_FC) - c1 * QS_FC * math.exp(-q / QS_FC)

    lo, hi = sorted((q_at(L_PS), q_at(C_PS + L_PS)))
    a, z = max(qcrit, lo), min(qmax, hi)
    lin = prim_linear(z) - prim_linear(a) if z > a else 0.0
    top_lo = max(qcrit, hi)
    top = math.exp(-top_lo / QS_FC) - math.exp(-qmax / QS_FC) if qmax > top_lo else 0.0
    return FK * area * (lin + top)


@pytest.mark.parametrize("w0,w1", [(100.0, 800.0), (20.0, 300.0), (500.0, 1500.0), (5.0, 2000.0)],
                         ids=["linear_part_only", "across_L", "across_C_plus_L", "across_both"])
def test_quadrature_against_the_closed_form(w0, w1):
    qcrit = 10.0
    span = QS_FC * math.log(100.0)
    rec = record(lambda q: w0 + (w1 - w0) * (q - qcrit) / span, qcrit=qcrit, span=span)
    got = sp.check_record(rec)
    assert got.passed is None and got.model_ser_per_s is None    # no SER written: no verdict
    exact = linear_exact(w0, w1, qcrit, qcrit + span, rec["area_cm2"])
    assert exact > 0
    assert abs(got.direct_ser_per_s - exact) <= got.quad_error_per_s, (got.direct_ser_per_s, exact, got.quad_error_per_s)
    # and the stated error (mostly the end pieces) is well inside the limit, so the check can decide
    assert got.quad_error_per_s < 0.5 * REL * exact
    assert got.charges == 41


def test_direct_ser_is_zero_below_the_latch_window():
    rec = record(lambda q: 20.0)
    got = sp.check_record(rec)
    assert got.direct_ser_per_s == 0.0 and got.quad_error_per_s == 0.0


# --- the verdict just past and just inside the limit ---------------------------------------------------
def _base():
    rec = record(lambda q: 20.0 + 280.0 * (q - 10.0) / (QS_FC * math.log(100.0)))
    c = sp.check_record(rec)
    return rec, c.direct_ser_per_s, c.quad_error_per_s


def _with_model(rec, model):
    r = copy.deepcopy(rec)
    r["ser"] = {"ser_per_s": model}
    r["ser_error"] = None
    return r


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_just_past_the_limit_misses(side):
    rec, d, e = _base()
    little = 1e-4 * d
    got = sp.check_record(_with_model(rec, d * (1 + side * REL) + side * (e + little)))
    assert got.passed is False, got.reason
    assert got.reason.startswith("missed")
    assert got.error_rel == pytest.approx(side * (REL + (e + little) / d), rel=1e-6)
    assert "MISSED" in got.text()


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_just_inside_the_limit_passes(side):
    rec, d, e = _base()
    little = 1e-4 * d
    got = sp.check_record(_with_model(rec, d * (1 + side * REL) - side * (e + little)))
    assert got.passed is True, got.reason
    assert got.bound_rel == REL
    assert abs(got.error_rel) < REL


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_undecided_is_an_error(side):
    rec, d, e = _base()
    assert e > 0
    with pytest.raises(CheckError, match="undecided"):
        sp.check_record(_with_model(rec, d * (1 + side * REL)))


def test_text_gives_the_measured_error():
    rec, d, e = _base()
    t = sp.check_record(_with_model(rec, 1.01 * d)).text()
    assert t.startswith("Y=0: SER model") and "+1.000 %" in t and "bound 5 %" in t and "passed" in t
    assert "\n" not in t and f"{100 * e / d:.3f} %" in t


# --- fa_1: one state misses, the other three pass -----------------------------------------------------
def _fa1_passing():
    """The sample fa_1 set.json with every state's and the cell's SER set to this check's own
    figures (so they pass)."""
    doc = json.loads(FA1.read_text())
    assert [(s["pin"], s["state"]) for s in doc["states"]] == [("COUT", 0), ("COUT", 1), ("SUM", 0), ("SUM", 1)]
    direct = {}
    for s in doc["states"]:
        s["ser"], s["ser_error"] = None, "not yet"
        c = sp.check_record(s)
        direct[(s["pin"], s["state"])] = c.direct_ser_per_s
        s["ser"] = {"ser_per_s": c.direct_ser_per_s, "latch_window_ps": 30.0, "clock_period_ps": 1000.0}
        s["ser_error"] = None
    cell = sp.combine(direct, ["COUT", "SUM"])
    doc["ser"] = {"ser_per_s": cell, "by_output": {p: {"ser_per_s": 0.5 * (direct[(p, 0)] + direct[(p, 1)])}
                                                   for p in ("COUT", "SUM")}}
    doc["ser_error"] = None
    return doc


def _write(tmp_path, doc, name="sky130_fd_sc_hd__fa_1.set.json"):
    p = tmp_path / name
    p.write_text(json.dumps(doc))
    return p


def test_fa1_with_its_own_figures_passes(tmp_path):
    got = sp.check_cell(_write(tmp_path, _fa1_passing()))
    assert [s.passed for s in got.states] == [True] * 4
    assert got.passed is True and got.error_rel == pytest.approx(0.0, abs=1e-12)
    assert all(s.charges >= 40 for s in got.states)


@pytest.mark.parametrize("factor", [1.06, 0.94], ids=["6pct_above", "6pct_below"])
@pytest.mark.parametrize("index", range(4))
def test_fa1_one_state_misses(tmp_path, index, factor):
    doc = _fa1_passing()
    doc["states"][index]["ser"]["ser_per_s"] *= factor
    got = sp.check_cell(_write(tmp_path, doc))
    verdicts = [s.passed for s in got.states]
    assert verdicts == [i != index for i in range(4)], [s.text() for s in got.states]
    assert got.states[index].error_rel == pytest.approx(factor - 1, rel=1e-9)
    assert got.passed is not None and got.direct_ser_per_s > 0     # the cell verdict is computed
    # the state's own text names it and its measured error (the flow's gate, tests/test_ser_gate_flow.py, reports it)
    assert got.states[index].text().startswith(f"{got.states[index].pin}={got.states[index].state}: ")
    assert "MISSED" in got.states[index].text()


def test_fa1_cell_figure_combined_wrongly_misses(tmp_path):
    # the sum of every state instead of the mean of each output's two: twice the figure
    doc = _fa1_passing()
    doc["ser"]["ser_per_s"] *= 2
    got = sp.check_cell(_write(tmp_path, doc))
    assert [s.passed for s in got.states] == [True] * 4 and got.passed is False


# --- garbled or missing input -----------------------------------------------------------------------------
def _garble(doc, how):
    s = doc["states"][1]["playback"]
    if how == "w_removed":
        del s["w_direct_ps"]
    elif how == "w_nan":
        s["w_direct_ps"][5] = float("nan")
    elif how == "w_inf":
        s["w_direct_ps"][5] = float("inf")
    elif how == "w_negative":
        s["w_direct_ps"][5] = -1.0
    elif how == "lengths_differ":
        s["w_direct_ps"].pop()
    elif how == "charge_is_a_model_point":
        q = doc["states"][1]["model"]["points"][4]["q_fC"]
        i = max(j for j, x in enumerate(s["unseen_fC"]) if x < q)
        s["unseen_fC"][i + 1] = q + 5e-7
        assert s["unseen_fC"][i + 1] < s["unseen_fC"][i + 2]
    elif how == "charge_is_a_sample":
        q = doc["states"][1]["samples_direct"][2]["q_fC"]
        i = max(j for j, x in enumerate(s["unseen_fC"]) if x < q)
        s["unseen_fC"][i + 1] = q
    elif how == "not_increasing":
        s["unseen_fC"][3], s["unseen_fC"][4] = s["unseen_fC"][4], s["unseen_fC"][3]
    elif how == "charge_repeated":
        s["unseen_fC"][4] = s["unseen_fC"][3]
    elif how == "charge_above_qmax":
        s["unseen_fC"][-1] = doc["states"][1]["qmax_fC"] + 0.5
    elif how == "too_few_runs":
        s["unseen_fC"], s["w_direct_ps"] = s["unseen_fC"][:2], s["w_direct_ps"][:2]
    elif how == "playback_removed":
        del doc["states"][1]["playback"]
    elif how == "area_removed":
        del doc["states"][1]["area_cm2"]
    elif how == "state_missing":
        del doc["states"][3]
    elif how == "w_a_string":
        s["w_direct_ps"][5] = "12.5"
    else:
        raise AssertionError(how)
    return doc


GARBLED = {
    "w_removed": "missing field 'w_direct_ps'",
    "w_nan": "not a finite number",
    "w_inf": "not a finite number",
    "w_negative": "is negative",
    "lengths_differ": "direct charges against",
    "charge_is_a_model_point": "premise",
    "charge_is_a_sample": "premise",
    "not_increasing": "not increasing",
    "charge_repeated": "not increasing",
    "charge_above_qmax": "outside",
    "too_few_runs": "fewer than 3",
    "playback_removed": "missing field 'playback'",
    "area_removed": "missing field 'area_cm2'",
    "state_missing": "missing state",
    "w_a_string": "not a number",
}


@pytest.mark.parametrize("how", sorted(GARBLED))
def test_garbled_input_is_an_error(tmp_path, how):
    doc = _garble(_fa1_passing(), how)
    with pytest.raises(CheckError, match=GARBLED[how]):
        sp.check_cell(_write(tmp_path, doc))


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        sp.check_cell(tmp_path / "sky130_fd_sc_hd__fa_1.set.json")


def test_truncated_json_is_an_error(tmp_path):
    p = _write(tmp_path, _fa1_passing())
    text = p.read_text()
    p.write_text(text[: len(text) // 2])
    with pytest.raises(CheckError, match="not valid JSON"):
        sp.check_cell(p)


@pytest.mark.parametrize("where", ["state", "cell"])
def test_a_set_json_without_its_ser_fields_is_an_error(tmp_path, where):
    # a set.json as written before the gate SER (no "ser" field): a missing field, never a pass
    doc = json.loads(FA1.read_text())
    if where == "state":
        del doc["states"][1]["ser"]
    else:
        del doc["ser"]
    with pytest.raises(CheckError, match="missing field 'ser'"):
        sp.check_cell(_write(tmp_path, doc))


# --- a state without a SER ----------------------------------------------------------------------------------
def test_state_with_ser_null_is_never_a_pass(tmp_path):
    doc = _fa1_passing()
    doc["states"][2]["ser"] = None
    doc["states"][2]["ser_error"] = "SUM=0: no written model (playback missed)"
    got = sp.check_cell(_write(tmp_path, doc))
    s = got.states[2]
    assert s.passed is None and s.model_ser_per_s is None and s.error_rel is None
    assert "no written model" in s.reason and "no verdict" in s.text()
    assert [x.passed for x in got.states] == [True, True, None, True]
    # no cell verdict when a state has none, nor when the cell's SER is null
    assert got.passed is None and "SUM=0" in got.reason
    doc["ser"], doc["ser_error"] = None, "no cell SER: SUM=0 without a written model or a SER"
    got = sp.check_cell(_write(tmp_path, doc))
    assert got.passed is None and "SUM=0" in got.reason


def test_single_record_with_ser_null():
    got = sp.check_record(record(lambda q: 200.0))
    assert got.passed is None and got.passed is not True
    assert got.reason.startswith("no SER to play back: made up")
