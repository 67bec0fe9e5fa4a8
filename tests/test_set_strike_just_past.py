"""The strike deck's level check (pohit/set/strike.py, judge_point): the struck node must sit
within 10 % of VDD of its state's rail before the strike (vstart) and be back there at the end of
the run (vend: its last value, where the run stopped or at its stop time); further off, the
point is refused (SetError), never given a W. Cases at 10.1 %
and 9.9 % of VDD off the rail, toward the other rail and beyond it, in both states. The
fractions are literal numbers, so a changed LEVEL_FRACTION fails here. (The injected-charge
check, 0.5 % of Q, is edged in tests/test_set_gate_edges.py.) No ngspice."""
import pytest

from pohit.set import SetError
from pohit.set.strike import judge_point

VDD = 1.8
Q_FC = 50.0
PAST, WITHIN = 0.101, 0.099          # fractions of VDD off the state's rail
MESSAGE = {"vstart": "before the strike", "vend": "at the end of the run"}


def meas(state):
    """A point with a pulse: the node at its rail before and after, a peak past VDD/2, the
    charge injected exactly (+Q into the node at logic 0, -Q at logic 1)."""
    return {"vstart": 0.0 if state == 0 else VDD, "vpeak": 1.3 if state == 0 else 0.5, "w": 2e-10,
            "vend": 0.0 if state == 0 else VDD, "tend": 1.6e-9, "qinj": (Q_FC if state == 0 else -Q_FC) * 1e-15}


def off_rail(state, frac, outward):
    """frac * VDD off the state's rail: toward the other rail, or beyond its own."""
    rail = 0.0 if state == 0 else VDD
    toward = 1 if state == 0 else -1
    return rail + (-toward if outward else toward) * frac * VDD


@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("key", ["vstart", "vend"])
@pytest.mark.parametrize("outward", [False, True], ids=["toward_other_rail", "beyond_rail"])
def test_level_just_past_is_refused(state, key, outward):
    m = {**meas(state), key: off_rail(state, PAST, outward)}
    with pytest.raises(SetError, match=MESSAGE[key]):
        judge_point(state, VDD, Q_FC, m)


@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("key", ["vstart", "vend"])
@pytest.mark.parametrize("outward", [False, True], ids=["toward_other_rail", "beyond_rail"])
def test_level_just_within_is_read(state, key, outward):
    v = off_rail(state, WITHIN, outward)
    p = judge_point(state, VDD, Q_FC, {**meas(state), key: v})
    assert p.w_s == pytest.approx(2e-10, rel=1e-12, abs=0)
    assert getattr(p, f"{key}_V") == v
    assert p.qinj_fC == pytest.approx(Q_FC if state == 0 else -Q_FC, rel=1e-12)
