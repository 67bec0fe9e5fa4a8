"""Edges of the SET gates left open by tests/test_set_units.py: the injected-charge check of the
strike deck (pohit.set.strike.judge_point) and of the reference deck
(pohit.checks.playback.reference_width) on both sides of Q and for both states, the playback
result when only its sample check misses, the Qcrit agreement at exactly its limit, and the
Ppulse integral identity on its under side and at magnitudes where a relative and an absolute
tolerance differ; a strike peak exactly at the crossing level, the reference deck's end-of-run
level just past and just inside 10 % of VDD, and the Ppulse quadrature tolerance of 1e-6 on
literal numbers. No ngspice.

A run stops once its pulse is over, so the injected charge is judged against the current's
integral to the run's own end time (strike.injected_fC, playback.reference_charge_fC), at the stop
time and at earlier ends."""
import math
import re

import numpy as np
import pytest

from pohit import limits
from pohit.checks import CheckError, GateFailed
from pohit.checks import playback as pbk
from pohit.set import SetError
from pohit.set import bisect as bs
from pohit.set import strike
from pohit.set.ppulse import IDENTITY_REL_TOL, identity_holds, quadrature_agrees
from pohit.set.strike import QINJ_REL_TOL, judge_point

VDD = 1.8
Q_FC = 50.0

# (fraction of the tolerance, passes): 1.2 and 0.8 of QINJ_REL_TOL (0.6 % and 0.4 % of Q against
# the strike module's 0.5 %) are well past and well inside it; 1.001 and 0.999 just past and just
# inside.
OFFSETS = [(1.2, False), (0.8, True), (1.001, False), (0.999, True)]
# End times of strike runs: the stop time 1.6 ns (a node that did not recover before it), and two
# earlier stops measured on inv_1 (tests/set_stop_identity.py, 2026-12-20): 0.55028 ns, the first
# time point past the earliest stop (every run below Qcrit), and 0.89228 ns (Y=1 at 200 fC). At
# these the current's integral has reached 92.5 % and 98.8 % of Q, so a check against Q itself
# would refuse the early ones; each case is centred on the integral to its own end.
STRIKE_ENDS = [1.6e-9, 5.5028e-10, 8.9228e-10]
# The same for the reference decks: their stop time 1.4 ns and ends 0.50014 ns and 0.84214 ns
# (inv_1 Y=1 below Qcrit and at 200 fC, the same run).
REF_ENDS = [1.4e-9, 5.0014e-10, 8.4214e-10]


def _strike_meas(state, qinj_fC, tend=1.6e-9):
    return {"vstart": 0.0 if state == 0 else VDD, "vpeak": 1.3 if state == 0 else 0.5, "w": 2e-10,
            "vend": 0.0 if state == 0 else VDD, "tend": tend, "qinj": qinj_fC * 1e-15}


def _signed(state, magnitude_fC):
    """The charge into the node for a state: +Q at logic 0, -Q (drawn out) at logic 1."""
    return magnitude_fC if state == 0 else -magnitude_fC


# --- strike deck: injected charge on each side, both states --------------------------------------
@pytest.mark.parametrize("tend", STRIKE_ENDS, ids=["stop_time", "earliest_stop", "stopped_0.89ns"])
@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("side", ["under", "over"])
@pytest.mark.parametrize("frac, passes", OFFSETS)
def test_strike_injected_charge_each_side(tend, state, side, frac, passes):
    """|qinj| short of the current's integral to the run's end (under) or past it (over) by
    frac * QINJ_REL_TOL of Q, with the state's sign (state 1's charge is negative, so 'under' is
    nearer zero), at the stop time and at two earlier ends.
    Catches: a one-sided check (qinj - expected > tol, no abs), which passes every 'under' case
    of state 0 and every 'over' case of state 1; a bound taken on the signed expected value
    (tol * expected, negative for state 1), which fails every state-1 case; a widened tolerance
    (fails the 1.001 cases); a narrowed one (fails the 0.999 cases); an expected value of Q
    whatever the end (fails the early ends' passing cases) or one read at another time."""
    due = strike.injected_fC(Q_FC, tend)
    mag = due + (frac if side == "over" else -frac) * QINJ_REL_TOL * Q_FC
    meas = _strike_meas(state, _signed(state, mag), tend)
    if passes:
        p = judge_point(state, VDD, Q_FC, meas)
        assert p.qinj_fC == pytest.approx(_signed(state, mag), rel=1e-12)
    else:
        with pytest.raises(SetError, match="integral of the current"):
            judge_point(state, VDD, Q_FC, meas)


# --- strike deck: a peak exactly at the crossing level -------------------------------------------
@pytest.mark.parametrize("state", [0, 1])
def test_peak_exactly_at_the_level_is_no_pulse(state):
    """A peak exactly at VDD/2 (width_threshold 0.5 VDD, the specification, section 9; W counts
    crossings of that level, section 3.3) only touches the level: with the W measure failed the
    point is W = 0, and a W measured with that peak is refused as inconsistent, in both states.
    Catches: '>=' for '>' (state 0) or '<=' for '<' (state 1) in judge_point's crossing test."""
    level = 0.9                                   # 0.5 * 1.8 V, exactly in binary floating point
    assert 0.5 * VDD == level == limits.WIDTH_THRESHOLD * VDD
    meas = {**_strike_meas(state, _signed(state, Q_FC)), "vpeak": level, "w": None}
    p = judge_point(state, VDD, Q_FC, meas)
    assert p.w_s == 0.0 and not p.crossed
    with pytest.raises(SetError, match="stays short of"):
        judge_point(state, VDD, Q_FC, {**meas, "w": 2e-10})


def test_strike_tolerance_is_the_documented_one():
    """The injected-charge tolerance is 0.5 % of Q, as pohit/set/strike.py states beside the
    constant; a changed constant shows here (the edge tests above read it from the module and
    would follow it silently)."""
    assert strike.QINJ_REL_TOL == pytest.approx(0.005)


# --- reference deck: injected charge on each side, both states -----------------------------------
def _ref_meas(state, qin_fC, tlast=1.4e-9):
    return {"tc1": 1e-10, "tc2": 3e-10, "tc3": None, "vhi": 1.3 if state == 0 else VDD,
            "vlo": 0.0 if state == 0 else 0.5, "vlast": 0.0 if state == 0 else VDD, "tlast": tlast,
            "qin": qin_fC * 1e-15}


@pytest.mark.parametrize("tlast", REF_ENDS, ids=["stop_time", "earliest_stop", "stopped_0.84ns"])
@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("side", ["under", "over"])
@pytest.mark.parametrize("frac, passes", OFFSETS)
def test_reference_injected_charge_each_side(tlast, state, side, frac, passes):
    """The reference deck's own injected charge (qin) against the current's integral to its run's
    end (playback.reference_charge_fC) within REF_QIN_REL_TOL of Q, each side, both states, at
    the stop time and two earlier ends. Catches the same mutations as the strike deck's test, on
    playback.reference_width (a one-sided or sign-blind bound, a widened or narrowed one, Q
    taken whatever the end)."""
    due = pbk.reference_charge_fC(Q_FC, tlast)
    mag = due + (frac if side == "over" else -frac) * pbk.REF_QIN_REL_TOL * Q_FC
    meas = _ref_meas(state, _signed(state, mag), tlast)
    if passes:
        assert pbk.reference_width(state, VDD, Q_FC, meas) == pytest.approx(2e-10, rel=1e-9, abs=0)
    else:
        with pytest.raises(CheckError, match="injected"):
            pbk.reference_width(state, VDD, Q_FC, meas)


def test_reference_tolerance_is_the_documented_one():
    assert pbk.REF_QIN_REL_TOL == pytest.approx(0.005)


# --- reference deck: the node back near its rail at the end of the run ---------------------------
@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("side", [1, -1], ids=["above_rail", "below_rail"])
@pytest.mark.parametrize("frac, passes", [(0.105, False), (0.095, True)])
def test_reference_end_level_each_side(state, side, frac, passes):
    """The reference deck's node must end within 10 % of VDD of its rail (the playback's method,
    pohit/checks/playback.py; playback is the specification, section 6.4): 10.5 % of VDD off the
    rail is refused, 9.5 % is read, on either side of the rail and in both states. The fractions
    are literal numbers, so a changed REF_LEVEL_FRACTION (0.2, or 0.09) fails here."""
    rail = 0.0 if state == 0 else VDD
    meas = {**_ref_meas(state, _signed(state, Q_FC)), "vlast": rail + side * frac * VDD}
    if passes:
        assert pbk.reference_width(state, VDD, Q_FC, meas) == pytest.approx(2e-10, rel=1e-9, abs=0)
    else:
        with pytest.raises(CheckError, match="at the end, not back at"):
            pbk.reference_width(state, VDD, Q_FC, meas)


# --- playback: only the sample check misses ------------------------------------------------------
def _only_sample_check_misses(state, tmp_path):
    """A StateResult whose unseen judgement passes and whose sample check misses (the strike
    deck's W 20 % off the reference deck's at both check charges)."""
    from test_set_units import _fake_state
    r = _fake_state(state, True, tmp_path)
    pb = r.playback
    assert pb.worst.passed and pb.sample_check.passed
    w = [30e-12, 80e-12]
    pb.sample_check = pbk.judge([x * 1.2 for x in w], w)
    pb.sample_check_fC = [55.0, 71.2]
    assert not pb.sample_check.passed
    return r


@pytest.mark.parametrize("state", [0, 1])
def test_sample_check_alone_fails_the_state(state, tmp_path):
    """PlaybackResult.passed is False when only sample_check misses, and so is the state's.
    Catches: `passed` reading the unseen judgement only (dropping `and sample_check.passed`)."""
    r = _only_sample_check_misses(state, tmp_path)
    assert r.playback.passed is False
    assert r.passed is False


@pytest.mark.parametrize("state", [0, 1])
def test_gate_refuses_a_sample_check_miss(state, tmp_path):
    """gate() raises for a state whose only miss is the sample check.
    Catches: gate() judging states by the unseen judgement (playback.worst) alone."""
    with pytest.raises(GateFailed, match=f"Y={state}"):
        pbk.gate([_only_sample_check_misses(state, tmp_path)])


# gate() once described every missed state by the unseen judgement alone, so a state that
# missed only its sample check was reported with figures that passed; this test keeps it named.
@pytest.mark.parametrize("state", [0, 1])
def test_gate_names_the_sample_check(state, tmp_path):
    """gate()'s message names the sample check and its error (20 % of 80 ps = 16 ps) when that
    is what missed. Catches: a message that names only the unseen judgement."""
    with pytest.raises(GateFailed) as e:
        pbk.gate([_only_sample_check_misses(state, tmp_path)])
    msg = str(e.value)
    assert "sample" in msg
    assert re.search(r"\b16(\.0+)? ps", msg), msg


# --- Qcrit agreement at exactly its limit ---------------------------------------------------------
# Charges are run and reported on a grid of 10**-CHARGE_DECIMALS fC (strike.round_charge); the
# limit is the specification's, section 9 (qcrit_agreement), "differ by at most".
FINE_QCRIT = [0.5, 12.345678, 40.0, 85.96875]


def _grid(q):
    return strike.round_charge(q)


# qcrit_agrees once compared the raw float difference, so 40.2 and 40.0 fC (both on the
# charge grid, 0.2 fC apart) "disagreed"; a gap of exactly the limit must agree.
@pytest.mark.parametrize("fine", FINE_QCRIT)
@pytest.mark.parametrize("side", [1, -1], ids=["coarse_above", "coarse_below"])
def test_qcrit_agrees_at_exactly_the_limit(fine, side):
    """Coarse Qcrit exactly limits.QCRIT_AGREEMENT_FC above or below the fine one (on the
    charge grid) agrees. Catches: '<' for '<=' in the gate; and, as written today, the raw
    float difference (40.2 - 40.0 = 0.20000000000000284 > 0.2)."""
    lim = limits.QCRIT_AGREEMENT_FC
    coarse = _grid(fine + side * lim)
    assert bs.qcrit_agrees(coarse, fine)
    bs.check_agreement(coarse, fine)


@pytest.mark.parametrize("fine", FINE_QCRIT)
@pytest.mark.parametrize("side", [1, -1], ids=["coarse_above", "coarse_below"])
def test_qcrit_agreement_one_grid_step_each_side_of_the_limit(fine, side):
    """One charge-grid step (1e-6 fC) past the limit fails, one step inside passes, coarse above
    and below the fine figure, at several magnitudes.
    Catches: a widened limit, a comparison rounded coarser than the charge grid (which would
    let limit + 1e-6 pass), a one-sided check (coarse - fine <= limit without abs)."""
    lim = limits.QCRIT_AGREEMENT_FC
    step = 10.0 ** -strike.CHARGE_DECIMALS
    past = _grid(fine + side * (lim + step))
    inside = _grid(fine + side * (lim - step))
    assert not bs.qcrit_agrees(past, fine)
    assert not bs.qcrit_agrees(fine, past)
    with pytest.raises(bs.QcritDisagreement):
        bs.check_agreement(past, fine)
    assert bs.qcrit_agrees(inside, fine)
    assert bs.qcrit_agrees(fine, inside)


# --- Ppulse integral identity: under side, and relative not absolute ------------------------------
@pytest.mark.parametrize("expected", [1.0, 2.5e-13, 3.7e3])
@pytest.mark.parametrize("frac, passes", [(0.9, True), (1.1, False), (0.999, True), (1.001, False)])
def test_identity_each_side_relative(expected, frac, passes):
    """The table integral below (under) and above (over) Pcollect(Qcrit) - Pcollect(Qmax) by
    frac * IDENTITY_REL_TOL of it. Realistic rates are ~1e-13/s: at 2.5e-13 an ABSOLUTE
    tolerance of 1e-9 would pass the 1.1 case, at 3.7e3 it would fail the 0.9 case; at 1.0 the
    two coincide (the only magnitude tests/test_set_units.py uses).
    Catches: a one-sided check (under side missed), an absolute tolerance, a widened one."""
    for sign in (-1, 1):
        integral = expected * (1 + sign * frac * IDENTITY_REL_TOL)
        assert identity_holds(integral, expected) is passes, (sign, frac, expected)


def test_identity_refuses_garbled_expected():
    """A zero, negative or infinite expected value is undecided, never a pass.
    Catches: dropping the expected > 0 / isfinite guard (a verdict would then be returned for an
    expected rate that is no rate, instead of raising)."""
    from pohit.set.ppulse import PpulseError
    for bad in (0.0, -1.0, math.inf):
        with pytest.raises(PpulseError):
            identity_holds(1.0, bad)


# --- Ppulse quadrature: its tolerance, 1e-6 relative, on literal numbers --------------------------
QUAD = np.array([1.0, 2.0, 3.0]) * 1e-13          # interval probabilities (1/s) of a realistic size


@pytest.mark.parametrize("k", [0, 1, 2])
@pytest.mark.parametrize("sign", [1, -1])
def test_quadrature_interval_tolerance_is_one_in_a_million(k, sign):
    """Each interval's Pcharge must agree with its quadrature in W (the specification, section
    3.10) to 1e-6 relative (pohit/set/ppulse.py's method): one interval 2e-6 off is refused,
    5e-7 off is accepted, at the default rel_tol. Literal numbers, so a changed
    QUADRATURE_REL_TOL (1e-3, or 1e-7) fails here."""
    past, inside = QUAD.copy(), QUAD.copy()
    past[k] *= 1 + sign * 2e-6
    inside[k] *= 1 + sign * 5e-7
    assert not quadrature_agrees(past, QUAD)
    assert quadrature_agrees(inside, QUAD)


def test_quadrature_sum_tolerance_is_one_in_a_million():
    """The sum over intervals is held to 1e-6 relative too. With every interval of one sign the
    sum can be no further off than its worst interval, so this check bites only on intervals of
    both signs: here each interval is 4e-7 off (within) and the sum 2e-6 off (refused); with
    each 1e-7 off the sum is 5e-7 off (accepted). Literal numbers, not the module's constant."""
    quad = np.array([3.0, -2.0]) * 1e-13                      # sums to 1e-13
    for each, passes in ((4e-7, False), (1e-7, True)):
        table = np.array([3.0 * (1 + each), -2.0 * (1 - each)]) * 1e-13
        assert abs(table.sum() - quad.sum()) / quad.sum() == pytest.approx(5 * each, rel=1e-6, abs=0)
        assert quadrature_agrees(table, quad) is passes, each
