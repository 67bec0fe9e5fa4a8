"""Wider bounds (limits.WIDER_UNSEEN) and their limits: the specification, section 9, allows a
wider bound only with a measured reason, as one figure for a class of arcs, and at most twice the
limit. None is in use: the refined index grids meet the base bound (issue 7). The mechanism is
tested on a class planted in the test (monkeypatch), never in the product."""
import pytest

from pohit import limits
from pohit.checks.unseen import UnseenPoint, judge

CLASS = ("cell_fall", "negative_unate")


def point(table, sense, model_ps, ref_ps):
    return UnseenPoint("c", "A->Y", table, 1e-9, 6e-15, model_ps * 1e-12, ref_ps * 1e-12, sense)


@pytest.fixture
def planted(monkeypatch):
    monkeypatch.setitem(limits.WIDER_UNSEEN, CLASS, (2.0, "a class planted by this test, 10.0 ps at 8.0 %"))


def test_no_wider_bound_is_in_use():
    assert limits.WIDER_UNSEEN == {}
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        for sense in ("positive_unate", "negative_unate"):
            assert limits.unseen_factor(table, sense) == 1.0
            assert limits.unseen_bound(100e-12, table, sense) == limits.unseen_bound(100e-12)


def test_the_base_bound_holds_where_the_class_had_its_wider_one():
    # relative term: 100 ps reference, base 5 ps; absolute term: 20 ps reference, base 2 ps
    for sign in (1, -1):
        assert judge([point(*CLASS, 100 + sign * 4.99, 100)]) == []
        assert judge([point(*CLASS, 100 + sign * 5.01, 100)])
        assert judge([point(*CLASS, 20 + sign * 1.99, 20)]) == []
        assert judge([point(*CLASS, 20 + sign * 2.01, 20)])


def test_factor_over_two_is_refused(monkeypatch):
    monkeypatch.setitem(limits.WIDER_UNSEEN, ("cell_rise", "negative_unate"), (2.01, "x"))
    with pytest.raises(ValueError):
        limits.unseen_bound(100e-12, "cell_rise", "negative_unate")


@pytest.mark.parametrize("sign", [+1, -1])
def test_planted_class_bound_just_past_each_side(planted, sign):
    # relative term: 100 ps reference, base 5 ps, wider 10 ps
    assert judge([point(*CLASS, 100 + sign * 9.99, 100)]) == []
    assert judge([point(*CLASS, 100 + sign * 10.01, 100)])
    # absolute term: 20 ps reference, base 2 ps, wider 4 ps
    assert judge([point(*CLASS, 20 + sign * 3.99, 20)]) == []
    assert judge([point(*CLASS, 20 + sign * 4.01, 20)])


def test_other_classes_keep_the_base_bound(planted):
    for table, sense in (("cell_rise", "negative_unate"), ("cell_fall", "positive_unate"),
                         ("fall_transition", "negative_unate")):
        assert judge([point(table, sense, 105.01, 100)]), (table, sense)
        assert judge([point(table, sense, 104.99, 100)]) == []


def test_base_miss_is_seen_beside_the_wider_pass(planted):
    p = point(*CLASS, 108, 100)
    assert p.ok and not p.base_ok
    assert p.base_bound_s == pytest.approx(5e-12, rel=1e-9, abs=0) and p.bound_s == pytest.approx(10e-12, rel=1e-9, abs=0)


def test_one_point_of_several_fails_alone(planted):
    pts = [point(*CLASS, 108, 100), point("cell_rise", "negative_unate", 103, 100),
           point("cell_rise", "negative_unate", 106, 100)]
    fails = judge(pts)
    assert len(fails) == 1 and "cell_rise" in fails[0]
