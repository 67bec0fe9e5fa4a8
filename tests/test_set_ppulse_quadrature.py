"""Ppulse(W) against its own integral in W, made afresh by quadrature (the specification, 3.10):
the telescoping sum of the table checks its scaling only; this check sees a wrong interval edge,
a wrong inversion of the fit or a wrong dQ/dW."""
import math

import numpy as np
import pytest

from pohit import limits
from pohit.set.fit import PolyFit
from pohit.set.ppulse import (QUADRATURE_REL_TOL, PpulseError, density_per_s_per_ps, pcollect, ppulse_table,
                              quadrature_agrees, quadrature_pcharge)

QC, QM, AREA = 40.0, 71.2, 1.69e-9
# a rising, curved W(Q) in x = (Q - QC) / (QM - QC): 5 + 300 x - 120 x^2 + 40 x^3 ps
FIT = PolyFit(degree=3, q0_fC=QC, span_fC=QM - QC, coef_ps=(5.0, 300.0, -120.0, 40.0), rms_ps=0.0)


def test_table_agrees_with_quadrature_and_identity():
    t = ppulse_table(FIT, QC, QM, AREA, n=12)
    quad = quadrature_pcharge(FIT, t.w_edges_ps, QC, QM, AREA)
    assert quadrature_agrees(t.pcharge_per_s, quad)
    expected = float(pcollect(QC, AREA) - pcollect(QM, AREA))
    assert quad.sum() == pytest.approx(expected, rel=1e-8, abs=0)


def test_density_is_the_analytic_one():
    """At the width of Q = 50 fC: pdf(Q) / W'(Q), written out for this polynomial from its coefficients."""
    q = 50.0
    x = (q - QC) / (QM - QC)
    w = 5 + 300 * x - 120 * x ** 2 + 40 * x ** 3
    dwdq = (300 - 240 * x + 120 * x ** 2) / (QM - QC)
    pdf = limits.FLUX_F * limits.CONSTANT_K * AREA * math.exp(-q / limits.CHARGE_QS_FC) / limits.CHARGE_QS_FC
    assert density_per_s_per_ps(FIT, w, QC, QM, AREA)[0] == pytest.approx(pdf / dwdq, rel=1e-9, abs=0)


def test_a_moved_interval_edge_is_caught():
    t = ppulse_table(FIT, QC, QM, AREA, n=12)
    quad = quadrature_pcharge(FIT, t.w_edges_ps, QC, QM, AREA)
    q = t.q_edges_fC.copy()
    q[5] += 0.05                                  # one edge off by 0.05 fC: the sum still telescopes
    pc = pcollect(q, AREA)
    moved = pc[:-1] - pc[1:]
    assert moved.sum() == pytest.approx(t.pcharge_per_s.sum(), rel=1e-12, abs=0)
    assert not quadrature_agrees(moved, quad)


@pytest.mark.parametrize("sign", [+1, -1])
def test_tolerance_each_side(sign):
    quad = np.array([1.0e-20, 2.0e-20, 3.0e-20])
    inside = quad.copy()
    inside[1] *= 1 + sign * 0.9 * QUADRATURE_REL_TOL
    outside = quad.copy()
    outside[1] *= 1 + sign * 1.1 * QUADRATURE_REL_TOL
    assert quadrature_agrees(inside, quad)
    assert not quadrature_agrees(outside, quad)


def test_garbled_input_raises():
    with pytest.raises(PpulseError):
        quadrature_agrees([1.0, float("nan")], [1.0, 1.0])
    with pytest.raises(PpulseError):
        quadrature_agrees([1.0], [1.0, 1.0])
