"""SET method pieces without ngspice: bisection, the Qcrit agreement gate, Qmax, samples, fits,
Ppulse and its integral identity, the least Qcrit over vectors, the Liberty function reader,
the point judges of the strike and reference decks, the playback gate and the writers."""
import math
from itertools import permutations
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pohit import limits
from pohit.checks import CheckError, GateFailed
from pohit.checks import REFERENCE_DECKS
from pohit.checks import playback as pbk
from pohit.set import SetError
from pohit.set import bisect as bs
from pohit.set.characterise import (CellPins, least_qcrit, load_side, parse_function, vectors_by_state)
from pohit.set.fit import fit_poly
from pohit.set.ppulse import (IDENTITY_REL_TOL, PpulseError, identity_holds, pcollect, ppulse_table,
                              quadratic_report)
from pohit.set.sample import QMAX_GRID_FC, M_SAMPLES, pcollect_ratio, qmax_for, sample_charges
from pohit.set.strike import judge_point
from pohit.spice import SpiceError, parse_output

VDD = 1.8


# --- bisection ----------------------------------------------------------------------------------
@pytest.mark.parametrize("true_q", [0.37, 7.123456, 40.4321, 85.97])
def test_bisection_reaches_resolution(true_q):
    calls = []

    def crosses(q):
        calls.append(q)
        return q >= true_q
    r = bs.bisect(crosses, bs.COARSE_RES_FC)
    assert r.qcrit_fC >= true_q > r.q_below_fC
    assert r.qcrit_fC - r.q_below_fC <= bs.COARSE_RES_FC
    assert r.qcrit_fC - true_q <= bs.COARSE_RES_FC
    assert r.count == len(calls) <= bs.MAX_EVALUATIONS


def test_fine_bisection_from_own_bracket_moves_both_ends():
    # the coarse figure is off by more than the margin on either side: the fine search must
    # still find the true charge from its own runs
    for start in (10.0, 13.0):
        r = bs.bisect(lambda q: q >= 11.4321, bs.FINE_RES_FC, start - bs.FINE_MARGIN_FC, start + bs.FINE_MARGIN_FC)
        assert 0 <= r.qcrit_fC - 11.4321 <= bs.FINE_RES_FC


def test_bisection_count_bound_raises():
    with pytest.raises(SetError, match="within 5 runs"):
        bs.bisect(lambda q: q >= 50.0, 0.001, max_evaluations=5)
    with pytest.raises(SetError):   # never crosses
        bs.bisect(lambda q: False, 0.05)


def test_bisection_rejects_non_boolean_and_bad_input():
    with pytest.raises(SetError):
        bs.bisect(lambda q: None, 0.05)
    with pytest.raises(SetError):
        bs.bisect(lambda q: True, 0.0)
    with pytest.raises(SetError):
        bs.bisect(lambda q: True, 0.05, 5.0, 4.0)


def test_qcrit_agreement_gate_each_side():
    lim = limits.QCRIT_AGREEMENT_FC
    assert lim == 0.2
    for sign in (1, -1):
        assert bs.qcrit_agrees(40.0, 40.0 + sign * (lim - 1e-6))
        assert not bs.qcrit_agrees(40.0, 40.0 + sign * (lim + 1e-6))
        bs.check_agreement(40.0, 40.0 + sign * (lim - 1e-6))
        with pytest.raises(bs.QcritDisagreement):
            bs.check_agreement(40.0, 40.0 + sign * (lim + 1e-6))
    with pytest.raises(SetError):
        bs.qcrit_agrees(math.nan, 1.0)


# --- Qmax and samples ---------------------------------------------------------------------------
@pytest.mark.parametrize("qc", [0.5, 12.345678, 40.4375, 85.96875])
def test_qmax_ratio_just_past_the_limit(qc):
    qm = qmax_for(qc)
    assert pcollect_ratio(qm, qc) < limits.QMAX_RATIO
    assert pcollect_ratio(qm - QMAX_GRID_FC, qc) >= limits.QMAX_RATIO
    # independent form: Qs ln(1/0.01) above Qcrit
    assert abs((qm - qc) - 6.775 * math.log(100.0)) <= QMAX_GRID_FC
    # through the area-dependent Pcollect too (A cancels)
    assert pcollect(qm, 2.6e-9) / pcollect(qc, 2.6e-9) < 0.01


def test_qmax_rejects_bad_qcrit():
    for bad in (0.0, -1.0, math.nan):
        with pytest.raises(SetError):
            qmax_for(bad)


def test_sample_spacing():
    qc, qm = 40.4375, 71.6376
    q = sample_charges(qc, qm)
    assert len(q) == M_SAMPLES == 8            # the study's choice (docs/set_model_study.md)
    assert q[0] == qc and abs(q[-1] - qm) < 1e-12
    d = np.diff(q)
    assert np.allclose(d, (qm - qc) / 7, rtol=0, atol=1e-12)
    with pytest.raises(SetError):
        sample_charges(qm, qc)
    with pytest.raises(SetError):
        sample_charges(qc, qm, 1)


# --- fits ---------------------------------------------------------------------------------------
@pytest.mark.parametrize("degree", [2, 3, 4])
def test_fit_recovers_known_polynomial(degree):
    q = np.array(sample_charges(40.0, 71.0))
    true = {2: lambda x: 5 + 300 * x - 80 * x ** 2,
            3: lambda x: 7 + 500 * x - 400 * x ** 2 + 150 * x ** 3,
            4: lambda x: 9 + 900 * x - 1500 * x ** 2 + 1400 * x ** 3 - 450 * x ** 4}[degree]
    x = (q - 40.0) / 31.0
    f = fit_poly(q, true(x), degree, q0_fC=40.0, span_fC=31.0)
    assert f.rms_ps < 1e-9
    qq = np.array([40.3, 55.55, 70.9])          # off the samples
    assert np.allclose(f(qq), true((qq - 40.0) / 31.0), rtol=0, atol=1e-8)
    # the slope too, against a finite difference of the known form
    h = 1e-5
    num = (true((qq + h - 40) / 31) - true((qq - h - 40) / 31)) / (2 * h)
    assert np.allclose(f.slope(qq), num, rtol=1e-6)


def test_fit_rejects_garbled_samples():
    q = sample_charges(40.0, 71.0)
    with pytest.raises(SetError):
        fit_poly(q, [1.0] * 19, 3)
    with pytest.raises(SetError):
        fit_poly(q[:4], [1, 2, 3, math.nan], 3)
    with pytest.raises(SetError):
        fit_poly(q[:4], [1, 2, 3, 4], 4)


# --- Ppulse -------------------------------------------------------------------------------------
def _sqrtish_fit():
    q = np.array(sample_charges(40.0, 71.2))
    w = 6 + 60 * np.sqrt(q - 40.0 + 0.01)
    return fit_poly(q, w, 4, q0_fC=40.0, span_fC=31.2)


def test_ppulse_identity_and_units():
    f = _sqrtish_fit()
    a = 1.69e-9
    t = ppulse_table(f, 40.0, 71.2, a, n=40)
    expected = limits.FLUX_F * limits.CONSTANT_K * a * (math.exp(-40.0 / 6.775) - math.exp(-71.2 / 6.775))
    assert abs(t.expected_per_s - expected) <= 1e-12 * expected
    assert abs(np.sum(t.ppulse_per_s_per_ps * np.diff(t.w_edges_ps)) - expected) <= IDENTITY_REL_TOL * expected
    assert np.all(t.ppulse_per_s_per_ps > 0)
    assert np.allclose(f(t.q_edges_fC), t.w_edges_ps, rtol=0, atol=1e-8)
    assert t.q_edges_fC[0] == 40.0 and t.q_edges_fC[-1] == 71.2
    assert len(t.pcharge_per_s) == 40


def test_identity_gate_each_side():
    assert identity_holds(1.0 + 0.9 * IDENTITY_REL_TOL, 1.0)
    assert not identity_holds(1.0 + 1.1 * IDENTITY_REL_TOL, 1.0)
    assert not identity_holds(1.0 - 1.1 * IDENTITY_REL_TOL, 1.0)
    with pytest.raises(PpulseError):
        identity_holds(math.nan, 1.0)


def test_ppulse_non_monotonic_and_garbled_raise():
    q = np.array(sample_charges(40.0, 71.2))
    x = (q - 40.0) / 31.2
    hump = fit_poly(q, 10 + 400 * x - 380 * x ** 2, 2, q0_fC=40.0, span_fC=31.2)   # peaks inside
    with pytest.raises(PpulseError, match="monotonic"):
        ppulse_table(hump, 40.0, 71.2, 1e-9)
    good = _sqrtish_fit()
    with pytest.raises(PpulseError):
        ppulse_table(good, 71.2, 40.0, 1e-9)
    with pytest.raises(PpulseError):
        ppulse_table(good, 40.0, 71.2, 0.0)
    with pytest.raises(PpulseError):
        ppulse_table(good, 40.0, 71.2, 1e-9, n=0)
    bad = good.__class__(degree=4, q0_fC=40.0, span_fC=31.2, coef_ps=(1.0, math.nan, 0, 0, 0), rms_ps=0.0)
    with pytest.raises(PpulseError):
        ppulse_table(bad, 40.0, 71.2, 1e-9)


def test_quadratic_report_tells_negative_probability():
    q = np.array(sample_charges(40.0, 71.2))
    x = (q - 40.0) / 31.2
    hump = fit_poly(q, 10 + 400 * x - 380 * x ** 2, 2, q0_fC=40.0, span_fC=31.2)
    rep = quadratic_report(hump, 40.0, 71.2, 1e-9)
    assert rep["negative_probability"] and rep["negative_intervals"] > 0
    turn = 40.0 + 31.2 * 400 / 760
    assert abs(rep["turning_points_fC"][0] - turn) < 1e-6
    lo, hi = rep["negative_q_ranges_fC"][0]
    assert lo <= turn + 31.2 / 40 and hi == pytest.approx(71.2)
    rising = fit_poly(q, 10 + 400 * x - 150 * x ** 2, 2, q0_fC=40.0, span_fC=31.2)
    rep2 = quadratic_report(rising, 40.0, 71.2, 1e-9)
    assert not rep2["negative_probability"] and rep2["turning_points_fC"] == []


# W(Q) of degree 2 in x = (Q - 40) / 31.2 on [40, 71.2] fC that turns over at x = 400/760: a hump
# (negative intervals after the turn, the most negative the first of them) and its mirror in W, a
# valley (negative intervals before the turn, the most negative the last of them).
HUMP, VALLEY = (10.0, 400.0, -380.0), (300.0, -400.0, 380.0)


@pytest.mark.parametrize("coef, most_negative_is", [(HUMP, "first"), (VALLEY, "last")])
def test_quadratic_report_gives_the_most_negative_ppulse(coef, most_negative_is):
    """most_negative_per_s_per_ps is the least (most negative) Ppulse over the intervals
    (the specification, section 3.11), recomputed here: the n = 40 equal charge intervals,
    Pcollect(Q) = F K A exp(-Q / Qs) with section 9's F = 0.00565, K = 2.2e-5, Qs = 6.775 fC,
    each interval's Pcollect drop over its change of W. It lies below every other negative
    interval's value, whether it is the first negative interval or the last.
    Catches: max for min (a positive value, or the least negative one)."""
    from pohit.set.fit import PolyFit
    a, n = 1.69e-9, 40
    fit2 = PolyFit(degree=2, q0_fC=40.0, span_fC=31.2, coef_ps=coef, rms_ps=0.0)
    q = [40.0 + k * 31.2 / n for k in range(n + 1)]
    w = [coef[0] + coef[1] * x + coef[2] * x * x for x in ((qk - 40.0) / 31.2 for qk in q)]
    pc = [0.00565 * 2.2e-5 * a * math.exp(-qk / 6.775) for qk in q]
    pp = [(pc[k] - pc[k + 1]) / (w[k + 1] - w[k]) for k in range(n)]
    neg = [k for k in range(n) if pp[k] < 0]
    assert len(neg) >= 10 and any(v > 0 for v in pp)
    least = min(neg, key=lambda k: pp[k])
    assert least == (neg[0] if most_negative_is == "first" else neg[-1])
    rep = quadratic_report(fit2, 40.0, 71.2, a, n=n)
    assert rep["negative_intervals"] == len(neg)
    got = rep["most_negative_per_s_per_ps"]
    assert got == pytest.approx(pp[least], rel=1e-9, abs=0)
    assert all(got < pp[k] for k in neg if k != least)


# --- least Qcrit over vectors -------------------------------------------------------------------
def test_least_qcrit_both_orders():
    a = ({"A": 0, "B": 1}, SimpleNamespace(qcrit_fC=31.5))
    b = ({"A": 1, "B": 0}, SimpleNamespace(qcrit_fC=27.25))
    assert least_qcrit([a, b]) is b
    assert least_qcrit([b, a]) is b
    with pytest.raises(SetError):
        least_qcrit([])


# --- Liberty functions --------------------------------------------------------------------------
def _pins(funcs, inputs):
    return CellPins("c", tuple(inputs) + ("Y",), tuple(inputs), tuple(funcs), {}, funcs)


def test_function_reader():
    f = parse_function("(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)")
    assert f({"A1_N": 1, "A2_N": 0, "B1": 0, "B2": 1}) == 1
    assert f({"A1_N": 0, "A2_N": 0, "B1": 0, "B2": 0}) == 0
    g = parse_function("A * B + C'")
    assert g({"A": 1, "B": 1, "C": 1}) == 1 and g({"A": 1, "B": 0, "C": 1}) == 0 and g({"A": 0, "B": 0, "C": 0}) == 1
    assert parse_function("A^B")({"A": 1, "B": 0}) == 1
    assert parse_function("!(A|B)")({"A": 0, "B": 0}) == 1
    for bad in ("A &", "(A|B", "A # B", "", "A B"):
        with pytest.raises(SetError):
            parse_function(bad)(dict(A=1, B=1))


def test_vectors_and_load_side():
    inv = _pins({"Y": "(!A)"}, ["A"])
    assert vectors_by_state(inv, "Y") == {0: [{"A": 1}], 1: [{"A": 0}]}
    nor3 = _pins({"Y": "(!A&!B&!C)"}, ["A", "B", "C"])
    v = vectors_by_state(nor3, "Y")
    assert v[1] == [{"A": 0, "B": 0, "C": 0}] and len(v[0]) == 7
    assert load_side(nor3, "Y", "A") == {"B": 0, "C": 0}
    nand = _pins({"Y": "(!A) | (!B)"}, ["A", "B"])
    assert load_side(nand, "Y", "A") == {"B": 1}
    const = _pins({"Y": "(B)"}, ["A", "B"])
    with pytest.raises(SetError):
        load_side(const, "Y", "A")


# --- the strike deck's point judge ---------------------------------------------------------------
def _meas(state, q=50.0, w=2e-10, **kw):
    base = {"vstart": 0.0 if state == 0 else VDD, "vpeak": 1.3 if state == 0 else 0.5,
            "w": w, "vend": 0.0 if state == 0 else VDD, "tend": 1.6e-9, "qinj": (q if state == 0 else -q) * 1e-15}
    base.update(kw)
    return base


def test_judge_point_good_and_no_crossing():
    for s in (0, 1):
        p = judge_point(s, VDD, 50.0, _meas(s))
        assert p.w_s == 2e-10 and p.crossed
        short = 0.4 if s == 0 else 1.4
        p = judge_point(s, VDD, 50.0, _meas(s, w=None, vpeak=short))
        assert p.w_s == 0.0 and not p.crossed


@pytest.mark.parametrize("state", [0, 1])
def test_judge_point_inconsistent_raises(state):
    past, short = (1.3, 0.4) if state == 0 else (0.5, 1.4)
    q = 50.0
    cases = [
        dict(w=None, vpeak=past),                       # failed measure, node past the level
        dict(vpeak=short),                              # W measured, node short of it
        dict(qinj=-(q if state == 0 else -q) * 1e-15),  # current in the wrong direction
        dict(qinj=(q if state == 0 else -q) * 1e-12),   # charge in pC instead of fC
        dict(qinj=(q if state == 0 else -q) * 1.006e-15),   # 0.6 % off
        dict(vstart=VDD if state == 0 else 0.0),        # node not in the state
        dict(vend=0.9),                                 # not recovered
        dict(vpeak=None),                               # missing measure
        dict(tend=None),                                # no end time
        dict(tend=0.0),                                 # stopped at 0 (a pause left pending)
        dict(w=-1e-12),
    ]
    for kw in cases:
        with pytest.raises(SetError):
            judge_point(state, VDD, q, _meas(state, q=q, **kw))
    judge_point(state, VDD, q, _meas(state, q=q, qinj=(q if state == 0 else -q) * 1.004e-15))


def test_unparsed_measure_line_raises():
    good = "@@POINT 1.0\nvstart = 1.0e-05\nw = 2.0e-10 targ= 3e-10 trig= 1e-10\n"
    assert parse_output(good, expect=("vstart", "w"))[0][1]["w"] == 2e-10
    with pytest.raises(SpiceError):
        parse_output(good.replace("2.0e-10", "2.0x-10"), expect=("vstart", "w"))
    with pytest.raises(SpiceError):
        parse_output("@@POINT 1.0\nvstart = 1.0e-05\n", expect=("vstart", "w"))


# --- the reference deck's reader ---------------------------------------------------------------
def _ref(state, q=50.0, **kw):
    m = {"tc1": 1e-10, "tc2": 3e-10, "tc3": None, "vhi": 1.3 if state == 0 else VDD,
         "vlo": 0.0 if state == 0 else 0.5, "vlast": 0.0 if state == 0 else VDD, "tlast": 1.4e-9,
         "qin": (q if state == 0 else -q) * 1e-15}
    m.update(kw)
    return m


@pytest.mark.parametrize("state", [0, 1])
def test_reference_width(state):
    assert pbk.reference_width(state, VDD, 50.0, _ref(state)) == pytest.approx(2e-10, rel=1e-9, abs=0)
    short = {"vhi": 0.5} if state == 0 else {"vlo": 1.4}
    assert pbk.reference_width(state, VDD, 50.0, _ref(state, tc1=None, tc2=None, **short)) == 0.0
    for kw in (dict(tc3=5e-10), dict(tc2=None), dict(tc1=None, tc2=None),
               dict(qin=-(50 if state == 0 else -50) * 1e-15), dict(vlast=0.9), dict(vhi=None),
               dict(tlast=None), dict(tlast=0.0)):
        with pytest.raises(CheckError):
            pbk.reference_width(state, VDD, 50.0, _ref(state, **kw))
    with pytest.raises(CheckError):
        pbk.reference_width(state, VDD, 50.0, _ref(state, **short))   # crossings but node short


# --- the playback gate --------------------------------------------------------------------------
def test_unseen_gate_relative_term_each_side():
    d = 100e-12                               # bound 5 ps (relative term larger)
    b = limits.unseen_bound(d)
    assert b == pytest.approx(5e-12, rel=1e-9, abs=0)
    for sign in (1, -1):
        assert pbk.judge([d + sign * (b - 1e-15)], [d]).passed
        assert not pbk.judge([d + sign * (b + 1e-15)], [d]).passed


def test_unseen_gate_absolute_term_each_side():
    d = 10e-12                                # 5 % is 0.5 ps; the absolute 2 ps applies
    b = limits.unseen_bound(d)
    assert b == pytest.approx(2e-12, rel=1e-9, abs=0)
    for sign in (1, -1):
        assert pbk.judge([d + sign * (b - 1e-15)], [d]).passed
        assert not pbk.judge([d + sign * (b + 1e-15)], [d]).passed


def test_unseen_gate_one_point_fails():
    direct = [50e-12, 100e-12, 200e-12, 300e-12]
    model = [d * 1.01 for d in direct]
    assert pbk.judge(model, direct).passed
    for f in (1.06, 0.94):                    # one point past its bound, above and below
        bad = list(model)
        bad[2] = direct[2] * f
        j = pbk.judge(bad, direct)
        assert not j.passed and j.worst_index == 2


def test_worst_error_both_orders():
    direct = [100e-12, 100e-12]
    small, big = 100e-12 + 1e-12, 100e-12 + 4e-12
    j1 = pbk.judge([small, big], direct)
    j2 = pbk.judge([big, small], direct)
    assert j1.worst_index == 1 and j2.worst_index == 0
    assert j1.worst_error_s == pytest.approx(4e-12, rel=1e-9, abs=0) == j2.worst_error_s
    assert j1.max_abs_error_s == pytest.approx(4e-12, rel=1e-9, abs=0) == j2.max_abs_error_s
    # worst by ratio to the bound, not by absolute error: 3 ps on 10 ps (bound 2) beats 4 ps on 100 ps (bound 5)
    j3 = pbk.judge([13e-12, 104e-12], [10e-12, 100e-12])
    j4 = pbk.judge([104e-12, 13e-12], [100e-12, 10e-12])
    assert j3.worst_index == 0 and j4.worst_index == 1 and j3.worst_ratio == pytest.approx(1.5)


# (direct, error): the largest |error| (4 ps, negative) is not the worst against its bound
# (the specification, section 9: the larger of 5 % of the direct value and 2 ps): 4 ps on 100 ps
# is 0.8 of its 5 ps bound, 3 ps on 10 ps is 1.5 of its 2 ps bound, 1 ps on 50 ps 0.4 of 2.5 ps.
SPLIT = [(100e-12, -4e-12), (10e-12, 3e-12), (50e-12, 1e-12)]


@pytest.mark.parametrize("order", list(permutations(range(3))))
def test_judge_largest_error_and_worst_ratio_each_at_its_own_point(order):
    """judge() reports max_abs_error_s as the largest |error| (4 ps) and worst_index,
    worst_ratio, worst_error_s at the point of largest error relative to its bound (1.5 at the
    3 ps point), in every order of the three points.
    Catches: min for max in either figure, or the signed error (max gives 3 ps) for |error|.
    abs=0: pytest.approx's default absolute tolerance, 1e-12, is a whole picosecond."""
    pts = [SPLIT[i] for i in order]
    j = pbk.judge([d + e for d, e in pts], [d for d, _ in pts])
    assert j.max_abs_error_s == pytest.approx(4e-12, rel=1e-9, abs=0)
    assert j.errors_s[order.index(0)] == pytest.approx(-4e-12, rel=1e-9, abs=0)
    assert j.worst_index == order.index(1)
    assert j.worst_ratio == pytest.approx(1.5, rel=1e-9, abs=0)
    assert j.worst_error_s == pytest.approx(3e-12, rel=1e-9, abs=0)


def test_judge_garbled_raises():
    with pytest.raises(CheckError):
        pbk.judge([], [])
    with pytest.raises(CheckError):
        pbk.judge([1e-12], [1e-12, 2e-12])
    with pytest.raises(CheckError):
        pbk.judge([math.nan], [1e-12])


def test_unseen_charges():
    """Dense above Qcrit (the offsets), then a quarter, half and three quarters of every interval
    between model points, and END_OFFSETS_FC below Qmax; none on a point; in increasing order."""
    q = [40.0, 40.05, 40.2, 41.0, 45.0, 60.0, 71.2, 80.0]      # 80: a crossing run above Qmax
    u = pbk.unseen_charges(q, 40.0, 71.2)
    assert u == sorted(u) and len(set(u)) == len(u)
    assert not set(u) & set(q)
    assert all(40.0 < x < 71.2 for x in u)
    for d in pbk.ONSET_OFFSETS_FC:
        assert (round(40.0 + d, 6) in u) == (round(40.0 + d, 6) not in q)
    inner = [x for x in q if x <= 71.2]
    for a, b in zip(inner, inner[1:]):
        for f in (0.25, 0.5, 0.75):
            assert round(a + f * (b - a), 6) in u
    assert sum(1 for x in u if x <= 42.0) >= 17          # dense in the first 2 fC
    assert u[-1] == round(71.2 - pbk.END_OFFSETS_FC[0], 6)   # the SER playback's integral reaches Qmax
    with pytest.raises(CheckError):
        pbk.unseen_charges([40.0, 71.2], 40.1, 71.2)      # points do not start at Qcrit
    with pytest.raises(CheckError):
        pbk.unseen_charges([40.0], 40.0, 71.2)


def test_missing_or_wrong_reference_deck(tmp_path):
    with pytest.raises(CheckError):
        pbk.read_reference(tmp_path / "nope.sp", "c", "Y", "tt_025C_1v80")
    p = tmp_path / "r.sp"
    p.write_text("* no header\n.end\n")
    with pytest.raises(CheckError, match="header"):
        pbk.read_reference(p, "c", "Y", "tt_025C_1v80")
    real = REFERENCE_DECKS / "inv_1_set_direct.sp"
    pbk.read_reference(real, "sky130_fd_sc_hd__inv_1", "Y", "tt_025C_1v80")
    for cell, pin, corner in (("sky130_fd_sc_hd__inv_2", "Y", "tt_025C_1v80"),
                              ("sky130_fd_sc_hd__inv_1", "A", "tt_025C_1v80"),
                              ("sky130_fd_sc_hd__inv_1", "Y", "ss_100C_1v60")):
        with pytest.raises(CheckError):
            pbk.read_reference(real, cell, pin, corner)


# --- one state fails, the other passes: gate and writers ---------------------------------------
def _fake_state(state, passed, tmp_path, miss_factor=1.2, pin="Y", cell="sky130_fd_sc_hd__inv_1",
                vector=None, load_side=None):
    """A played-back state of made-up widths W = 6 + 60 sqrt(Q - 39.99); the direct runs are the
    written model's own values (passed) or miss_factor times them (missed). Its setup is a small
    stand-in holding only what the writers and the report read (the load pin and side levels)."""
    from pohit.set.characterise import StateResult
    from pohit.set.model import fit_model, model_points, onset_charge
    from pohit.set.ser import state_ser
    q = [round(x, 6) for x in sample_charges(40.0, 71.2)]
    wf = lambda x: 6 + 60 * math.sqrt(x - 40.0 + 0.01)
    ws = [wf(x) for x in q]
    cross = [(40.0, wf(40.0)), (40.2, wf(40.2)), (48.0, wf(48.0))]
    fits = {d: fit_poly(q, ws, d, q0_fC=40.0, span_fC=31.2) for d in (2, 3, 4)}
    model = fit_model(model_points(list(zip(q, ws)), cross), onset_charge(cross, 39.8, 40.0))
    table = ppulse_table(model, 40.0, 71.2, 1.69e-9)
    unseen = pbk.unseen_charges(model.q_fC, 40.0, 71.2)
    direct = [float(model(x)) * 1e-12 * (1.0 if passed else miss_factor) for x in unseen]
    jd = {pbk.WRITTEN: pbk.judge(np.asarray(model(unseen)) * 1e-12, direct)}
    jd.update({f"baseline{d}": pbk.judge(np.asarray(fits[d](unseen)) * 1e-12, direct) for d in (3, 4)})
    sc = pbk.judge([ws[4] * 1e-12], [ws[4] * 1e-12])
    pb = pbk.PlaybackResult(pin, state, tmp_path / "ref.sp", unseen, [x * 1e12 for x in direct], jd,
                            [q[4]], sc)
    bis = bs.BisectResult(40.0, 39.8, 0.2, 1e-12, [(39.8, False), (40.0, True), (40.2, True), (48.0, True)],
                          dict(cross))
    vector = {"A": 1 - state} if vector is None else dict(vector)
    setup = SimpleNamespace(load_pin="A", load_side={} if load_side is None else dict(load_side))
    return StateResult(cell=cell, pin=pin, state=state, vector=vector,
                       qcrit_fC=40.0, qcrit_fine_fC=40.01,
                       qcrit_by_vector=[(" ".join(f"{k}={v}" for k, v in vector.items()), 40.0, None)], qmax_fC=71.2,
                       area_um2=0.169, area_cm2=1.69e-9, off_devices=("X1",) if state == 0 else ("X0",),
                       samples=list(zip(q, ws)),
                       fits=fits, model=model,
                       quadratic=quadratic_report(fits[2], 40.0, 71.2, 1.69e-9, model=model),
                       ppulse=table, ppulse_error=None, identity_residual=table.residual, bisect_coarse=bis,
                       bisect_fine=bis, setup=setup, extracted=None, playback=pb,
                       node_devices=(("X0", "n", 0.169, state == 1), ("X1", "p", 0.169, state == 0)),
                       ser=state_ser(model, table, 40.0, 71.2, 1.69e-9))


@pytest.mark.parametrize("miss_factor", [1.2, 0.8])      # the model below the direct runs, then above
@pytest.mark.parametrize("failing", [0, 1])
def test_one_state_fails_other_passes(tmp_path, failing, miss_factor):
    from pohit.set.characterise import CellResult
    from pohit.set.write import write_cell
    states = [_fake_state(s, s != failing, tmp_path, miss_factor) for s in (0, 1)]
    assert [r.passed for r in states] == [s != failing for s in (0, 1)]
    with pytest.raises(GateFailed, match=f"Y={failing}"):
        pbk.gate(states)
    out = write_cell(CellResult("sky130_fd_sc_hd__inv_1", "sky130A", "tt_025C_1v80", states), tmp_path / "out")
    names = sorted(p.name for p in out["tables"])
    ok = 1 - failing
    assert names == [f"sky130_fd_sc_hd__inv_1.Y_{ok}.{k}.csv" for k in ("ppulse", "quadratic", "wq")]
    assert out["skipped"] == [f"Y_{failing}"]
    import json
    doc = json.loads(out["json"].read_text())
    st = {s["state"]: s for s in doc["states"]}
    assert st[failing]["passed"] is False and st[ok]["passed"] is True
    assert st[failing]["playback"]["by_model"]["written"]["worst_error_ps"] > 2.0
    assert st[ok]["playback"]["by_model"]["written"]["misses"] == 0
    for s in (0, 1):    # the load convention and the struck node's devices are recorded per state
        assert st[s]["load"]["pin"] == "A" and st[s]["load"]["side_levels"] == {}
        assert st[s]["qcrit_spread_over_vectors_fC"] == 0.0
        assert [(d["name"], d["off"]) for d in st[s]["struck_node_devices"]] == [("X0", s == 1), ("X1", s == 0)]
    assert out["histogram"].is_file() and out["histogram"].stat().st_size > 1000
    # the written table keeps the integral identity after rounding
    import csv
    rows = list(csv.DictReader(open(tmp_path / "out" / f"sky130_fd_sc_hd__inv_1.Y_{ok}.ppulse.csv")))
    integral = sum(float(r["ppulse_per_s_per_ps"]) * (float(r["w_hi_ps"]) - float(r["w_lo_ps"])) for r in rows)
    assert integral == pytest.approx(states[ok].ppulse.expected_per_s, rel=1e-6, abs=0)


def test_writers_refuse_undecided(tmp_path):
    from pohit.set.characterise import CellResult
    from pohit.set.write import write_cell
    states = [_fake_state(s, True, tmp_path) for s in (0, 1)]
    states[1].playback = None
    assert states[1].passed is None
    with pytest.raises(SetError, match="not played back"):
        write_cell(CellResult("sky130_fd_sc_hd__inv_1", "sky130A", "tt_025C_1v80", states), tmp_path / "out")
    with pytest.raises(GateFailed):
        pbk.gate(states)


def test_ignored_control_command_is_seen():
    from pohit.set.strike import ignored_commands
    log = "@@POINT 1.0\nfoo: no such command available in ngspice\nvstart = 1e-5\n"
    assert ignored_commands(log) == ["foo: no such command available in ngspice"]
    assert ignored_commands("@@POINT 1.0\nvstart = 1e-5\n") == []


def test_bisection_does_not_rerun_a_known_charge():
    calls = []

    def crosses(q):
        calls.append(q)
        return q >= 5.0
    r = bs.bisect(crosses, 0.05, 6.0, 7.0)      # lo crosses: moved down, old lo known to cross
    assert len(calls) == len(set(calls)) == r.count
    assert 0 <= r.qcrit_fC - 5.0 <= 0.05


def test_wq_table_is_the_written_model(tmp_path):
    """The W(Q) CSV: rows from Qcrit to Qmax in increasing charge, w_model_ps the written model's
    value there, w_run_ps the measured width exactly at the model's points in range, and rows
    dense near the onset (evenly spaced in sqrt(Q - Q0))."""
    import csv
    from pohit.set.write import WQ_GRID, write_wq
    r = _fake_state(0, True, tmp_path)
    rows = list(csv.DictReader(open(write_wq(r, tmp_path / "t.wq.csv"))))
    q = [float(x["q_fC"]) for x in rows]
    assert q == sorted(q) and q[0] == 40.0 and q[-1] == 71.2
    for x in rows:
        assert float(x["w_model_ps"]) == pytest.approx(float(r.model(float(x["q_fC"]))), abs=5e-5)
    runs = {round(a, 6): b for a, b in r.model_points_in_range}
    for x in rows:
        k = round(float(x["q_fC"]), 6)
        assert (x["w_run_ps"] != "") == (k in runs)
        if k in runs:
            assert float(x["w_run_ps"]) == pytest.approx(runs[k], abs=5e-5)
    assert len(rows) >= WQ_GRID
    assert sum(1 for v in q if v <= 42.0) >= 8          # the first 2 fC hold a fifth of the grid
