"""The least Qcrit over a state's vectors without bisecting every vector
(pohit.set.characterise.search_least; the specification, section 3.4).

From the recorded per-vector results of the full search (tests/cases/set_qcrit_by_vector_full.json:
the coarse bisection of every vector of every state of the six cells, as the committed sample of
911fe87 wrote them), each vector is replayed by a crossing rule with its recorded Qcrit: the search
must give the same least Qcrit and the same vector as bisecting every vector did, on every state.
The ngspice run of the search on nor3_2 Y=0 is tests/test_faults.py's vectors workload, whose
control is checked against the same recorded figures there.
"""
import json
from pathlib import Path

import pytest

from pohit.set import SetError
from pohit.set.bisect import BisectResult
from pohit.set.characterise import least_qcrit, search_least

CASES = Path(__file__).parent / "cases" / "set_qcrit_by_vector_full.json"
RECORDED = json.loads(CASES.read_text())["states"]


def _replay(qs, below=0.0):
    """search_least over vectors whose coarse Qcrit are `qs`; a probe at q crosses when
    q >= Qcrit - below (below: how far under its coarse figure a vector's true threshold lies)."""
    bisected, probed = [], []

    def bisect_vector(i):
        bisected.append(i)
        r = BisectResult(qcrit_fC=qs[i], q_below_fC=qs[i] - 0.1, resolution_fC=0.2)
        r.evaluations = [(qs[i], True)] * 9           # a bisection's runs, for the count
        return r

    def probe_vector(i, q):
        probed.append((i, q))
        return q >= qs[i] - below

    vectors = [{"V": i} for i in range(len(qs))]
    return search_least(vectors, bisect_vector, probe_vector), bisected, probed


def _least(entries):
    v, r = least_qcrit([(e.vector, e.bisect) for e in entries if e.bisect is not None])
    return v["V"], r.qcrit_fC


@pytest.mark.parametrize("rec", RECORDED, ids=lambda r: f"{r['cell'].split('__')[1]}-{r['pin']}{r['state']}")
@pytest.mark.parametrize("below", [0.0, 0.1])
def test_every_recorded_state_keeps_its_least_and_vector(rec, below):
    by = rec["qcrit_by_vector_fC"]
    qs = [e["qcrit_fC"] for e in by]
    entries, bisected, probed = _replay(qs, below)
    i, q = _least(entries)
    assert q == rec["qcrit_fC"] == min(qs)
    assert by[i]["vector"] == rec["vector"]
    assert i == qs.index(min(qs))                      # the first vector of least Qcrit, as before
    # every vector not bisected was struck at a charge it does not reach
    for e in entries:
        if e.bisect is None:
            k = e.vector["V"]
            assert e.above_fC < qs[k] - below and e.above_fC >= q
    assert len(entries) == len(qs) and len(probed) == len(qs) - 1


def test_the_search_bisects_fewer_vectors_on_the_recorded_states():
    full = sum(len(r["qcrit_by_vector_fC"]) for r in RECORDED)
    bis = sum(len(_replay([e["qcrit_fC"] for e in r["qcrit_by_vector_fC"]])[1]) for r in RECORDED)
    assert bis < full


@pytest.mark.parametrize("qs, least_at, bisected", [
    ([50.0, 40.0, 60.0], 1, [0, 1]),         # a lower vector later: bisected, becomes the least
    ([40.0, 50.0, 60.0], 0, [0]),            # the first is the least: the rest only probed
    ([60.0, 50.0, 40.0], 2, [0, 1, 2]),      # descending: each is lower than the least before it
    ([40.0, 60.0, 50.0], 0, [0]),            # the other order of the greater two
    ([40.0, 40.0, 30.0], 2, [0, 1, 2]),      # a tie is bisected (a pulse at Q*), a lower one wins
    ([40.0, 40.0], 0, [0, 1]),               # a tie keeps the first in enumeration order
])
def test_unequal_inputs_in_both_orders(qs, least_at, bisected):
    entries, got_bisected, _ = _replay(qs)
    assert _least(entries) == (least_at, qs[least_at])
    assert got_bisected == bisected


def test_above_entries_carry_the_least_found_before_them():
    entries, _, probed = _replay([50.0, 40.0, 45.0, 60.0])
    assert probed == [(1, 50.0), (2, 40.0), (3, 40.0)]
    assert [e.row()[1:] for e in entries] == [(50.0, None), (40.0, None), (None, 40.0), (None, 40.0)]
    assert [e.runs for e in entries] == [9, 10, 1, 1]


def test_no_vector_is_an_error():
    with pytest.raises(SetError):
        search_least([], lambda i: None, lambda i, q: True)
