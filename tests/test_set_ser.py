"""The product's gate SER (pohit.set.ser; the specification, sections 4.1 and 4.2).

Platch(W) at the edges of equation (10), with L and C the specification's (section 9, read
through pohit.limits); a Platch whose clipping has its min and max swapped must fail the same
assertions. A state's SER on a model whose integral has a closed form; the Pgate column; a
cell's SER as the sum over outputs of the mean of two states, on unequal inputs in both orders.
The SER against direct ngspice runs is tests/test_ser_playback.py's (the separately written
check) and the main job's gate.
"""
import math
from itertools import permutations
from types import SimpleNamespace

import numpy as np
import pytest

from pohit import limits
from pohit.set import ser
from pohit.set.ppulse import ppulse_table

L_PS = limits.SPEC["latch_window"][0]
C_PS = limits.SPEC["clock_period"][0]
EPS = 1e-6        # ps


def platch_failures(fn) -> list:
    """What a Platch(W) does wrong at the edges of equation (10), with the specification's L and C."""
    bad = []
    cases = [(L_PS - EPS, 0.0), (L_PS, 0.0), (L_PS + EPS, EPS / C_PS), (L_PS + 500.0, 500.0 / C_PS),
             (C_PS + L_PS - EPS, 1.0 - EPS / C_PS), (C_PS + L_PS, 1.0), (C_PS + L_PS + EPS, 1.0), (5000.0, 1.0),
             (0.0, 0.0)]
    for w, want in cases:
        got = float(fn(w))
        if not math.isclose(got, want, rel_tol=1e-9, abs_tol=1e-12):
            bad.append((w, got, want))
    return bad


def test_platch_edges_of_equation_10():
    assert ser.latch_window_ps() == L_PS == 30.0 and ser.clock_period_ps() == C_PS == 1000.0
    assert platch_failures(ser.platch) == []
    w = np.array([L_PS - EPS, L_PS + EPS, C_PS + L_PS - EPS, C_PS + L_PS + EPS])
    got = ser.platch(w)
    assert got[0] == 0.0 and 0 < got[1] < 1e-8 and 1 - 1e-8 < got[2] < 1.0 and got[3] == 1.0


def test_platch_with_min_and_max_swapped_fails():
    def swapped(w):
        x = (np.asarray(w, dtype=float) - L_PS) / C_PS
        return np.maximum(np.minimum(x, 0.0), 1.0)
    assert platch_failures(swapped)


def test_platch_with_l_and_c_swapped_fails():
    assert platch_failures(lambda w: ser.platch(w, latch_window=C_PS, clock_period=L_PS))


def test_platch_refuses_bad_input():
    with pytest.raises(ser.SerError):
        ser.platch([1.0, math.nan])
    with pytest.raises(ser.SerError):
        ser.platch(1.0, latch_window=30.0, clock_period=0.0)


class LinearModel:
    """W = a + b (Q - q0) ps: dQ/dW = 1 / b. The SER then has a closed form."""
    w_ps = ()

    def __init__(self, a, b, q0):
        self.a, self.b, self.q0, self.form = a, b, q0, "linear"

    def __call__(self, q):
        return self.a + self.b * (np.asarray(q, dtype=float) - self.q0)

    def dq_dw(self, q):
        return 1.0 / self.b

    def monotonic_rise(self, lo, hi):
        return True


def closed_form(a, b, qc, qm, area):
    """Integral over Q in [qc, qm] of Pcollect(Q)/Qs Platch(W(Q)) dQ, W linear, below C + L."""
    F, K, QS = (limits.SPEC[k][0] for k in ("flux_F", "constant_K", "charge_Qs"))
    q_l = qc + (L_PS - a) / b                 # where W reaches L
    lo = max(qc, q_l)
    alpha = (a - b * qc - L_PS) / C_PS         # Platch = alpha + beta Q
    beta = b / C_PS

    def prim(q):                               # of exp(-q/QS) (alpha + beta q) / QS
        return -math.exp(-q / QS) * (alpha + beta * (q + QS))
    return F * K * area * (prim(qm) - prim(lo))


@pytest.mark.parametrize("a, b", [(10.0, 8.0), (40.0, 5.0), (2.0, 20.0)])
def test_state_ser_against_its_closed_form(a, b):
    qc, qm, area = 40.0, 71.2, 1.69e-9
    m = LinearModel(a, b, qc)
    assert float(m(qm)) < C_PS + L_PS
    table = ppulse_table(m, qc, qm, area)
    got = ser.state_ser(m, table, qc, qm, area)
    want = closed_form(a, b, qc, qm, area)
    assert got.ser_per_s == pytest.approx(want, rel=1e-8)
    assert got.quad_abs_error_per_s <= 1e-8 * want
    assert got.intervals_rel_difference <= ser.QUAD_AGREE_REL
    assert got.unmasked_rate_per_s == pytest.approx(table.expected_per_s, rel=1e-15)
    assert got.masking_ratio == pytest.approx(want / table.expected_per_s, rel=1e-8)
    # the Pgate column: each interval's integral of Ppulse Platch over its width; Pgate <= Ppulse
    dw = np.diff(table.w_edges_ps)
    assert float(np.sum(np.asarray(got.pgate_per_s_per_ps) * dw)) == pytest.approx(want, rel=1e-8)
    assert np.all(np.asarray(got.pgate_per_s_per_ps) <= table.ppulse_per_s_per_ps * (1 + 1e-9))
    mids = 0.5 * (table.w_edges_ps[1:] + table.w_edges_ps[:-1])
    assert np.all(np.asarray(got.pgate_per_s_per_ps)[mids < L_PS - dw] == 0.0)


def test_state_ser_all_widths_below_the_window_is_zero():
    m = LinearModel(1.0, 0.5, 40.0)                    # W at most 16.6 ps < L
    table = ppulse_table(m, 40.0, 71.2, 1.69e-9)
    got = ser.state_ser(m, table, 40.0, 71.2, 1.69e-9)
    assert got.ser_per_s == 0.0 and got.masking_ratio == 0.0 and got.intervals_rel_difference == 0.0


def _ss(v, u):
    return SimpleNamespace(ser_per_s=v, unmasked_rate_per_s=u)


FA = {("COUT", 0): _ss(1e-24, 2e-23), ("COUT", 1): _ss(3e-21, 2e-20), ("SUM", 0): _ss(2e-24, 3e-23),
      ("SUM", 1): _ss(5e-21, 4e-20)}


@pytest.mark.parametrize("order", list(permutations(range(4))))
def test_cell_ser_is_sum_over_outputs_of_the_mean_of_two_states(order):
    keys = list(FA)
    got = ser.cell_ser({keys[i]: FA[keys[i]] for i in order}, ["COUT", "SUM"])
    want = (1e-24 + 3e-21) / 2 + (2e-24 + 5e-21) / 2
    assert got.ser_per_s == pytest.approx(want, rel=1e-15)
    assert got.unmasked_rate_per_s == pytest.approx((2e-23 + 2e-20) / 2 + (3e-23 + 4e-20) / 2, rel=1e-15)
    assert got.by_output["SUM"]["ser_per_s"] == pytest.approx((2e-24 + 5e-21) / 2, rel=1e-15)
    assert got.masking_ratio == pytest.approx(want / got.unmasked_rate_per_s, rel=1e-15)


def test_cell_ser_needs_both_states_of_every_output():
    with pytest.raises(ser.SerError, match="SUM=1"):
        ser.cell_ser({k: v for k, v in FA.items() if k != ("SUM", 1)}, ["COUT", "SUM"])
    with pytest.raises(ser.SerError, match="not output states"):
        ser.cell_ser(FA, ["COUT"])
