"""The one worker pool (pohit.pool.run_jobs) and its three callers, with synthetic jobs (no ngspice).

The pool: results in the jobs' order whatever order the jobs end in; at most `workers` jobs at
once, and that many when there are enough; a job that raises does not stop the others, and the
first error in the jobs' order is raised after every job has ended; costliest job first; worker k
runs in folder/w<k>; workers < 1 raises the caller's error. The callers: pohit.set.characterise.deal
(SetError), the NLDM sweeps (pohit.timing.nldm._Sweeper.run, run_job stood in: the same tables
with 1, 2 or 3 workers, each worker in run_dir/w<k>) and the unseen gate's reference runs
(pohit.checks.unseen.reference_runs, ngspice stood in by a function of each point's parameters:
the same ArcRuns with 1, 2 or 3 workers and any deck size, the first deck's error raised)."""
from __future__ import annotations

import re
import threading
import time
from pathlib import Path

import pytest

from pohit import pool, spice
from pohit.errors import PohitError

DELAYS = [0.06, 0.0, 0.03, 0.05, 0.0, 0.01, 0.04]      # later jobs often end first


# --- the pool itself -------------------------------------------------------------------------------

@pytest.mark.parametrize("workers", [1, 2, 3])
def test_results_in_job_order_and_workers_at_once(workers):
    lock, live, peak = threading.Lock(), [0], [0]

    def fn(job):
        i, d = job
        with lock:
            live[0] += 1
            peak[0] = max(peak[0], live[0])
        time.sleep(d + 0.02)
        with lock:
            live[0] -= 1
        return (i, d * 10)
    got = pool.run_jobs(list(enumerate(DELAYS)), workers, fn)
    assert got == [(i, d * 10) for i, d in enumerate(DELAYS)]
    assert peak[0] == workers


@pytest.mark.parametrize("workers", [1, 2, 3])
def test_first_error_in_job_order_after_all_ended(workers):
    ran = []

    def fn(job):
        if job == 2:
            time.sleep(0.05)
            raise ValueError("job 2 broke")
        if job == 5:
            raise KeyError("job 5 broke")
        time.sleep(0.01)
        ran.append(job)
        return job
    with pytest.raises(ValueError, match="job 2 broke"):
        pool.run_jobs(list(range(8)), workers, fn)
    assert sorted(ran) == [0, 1, 3, 4, 6, 7]


def test_interrupted_is_kept_and_raised_in_order():
    def fn(job):
        if job == 1:
            raise spice.Interrupted("stopped")
        return job
    with pytest.raises(spice.Interrupted):
        pool.run_jobs([0, 1, 2], 2, fn)


@pytest.mark.parametrize("w", [0, -1, 1.5, True, None])
def test_bad_workers(w):
    with pytest.raises(pool.WorkersError, match="workers="):
        pool.run_jobs([1], w, lambda j: j)
    assert issubclass(pool.WorkersError, PohitError)

    class Mine(PohitError):
        pass
    with pytest.raises(Mine):
        pool.run_jobs([1], w, lambda j: j, error=Mine)


def test_small_inputs():
    assert pool.run_jobs([], 2, lambda j: j) == []
    assert pool.run_jobs([5, 6], 4, lambda j: j * 2) == [10, 12]       # more workers than jobs


def test_costliest_first():
    started = []
    costs = [1.0, 5.0, 3.0, 5.0, 0.5]
    pool.run_jobs(list(range(5)), 1, lambda j: started.append(j), cost=lambda j: costs[j])
    assert started == [1, 3, 2, 0, 4]               # ties in the jobs' order
    started.clear()
    pool.run_jobs(list(range(5)), 1, lambda j: started.append(j))
    assert started == [0, 1, 2, 3, 4]


@pytest.mark.parametrize("workers", [1, 2, 3])
def test_worker_folders(tmp_path, workers):
    seen = []

    def fn(job, d):
        seen.append((job, d))
        time.sleep(0.01)
        return job * 3
    assert pool.run_jobs(list(range(9)), workers, fn, folder=tmp_path) == [j * 3 for j in range(9)]
    folders = {d for _, d in seen}
    assert folders <= {tmp_path / f"w{k}" for k in range(workers)}
    assert len(folders) == workers


def test_default_workers():
    assert 1 <= pool.default_workers() <= 2
    from pohit.timing import nldm
    assert nldm.default_workers is pool.default_workers


# --- caller 1: pohit.set.characterise.deal -----------------------------------------------------------

@pytest.mark.parametrize("workers", [1, 2, 3])
def test_deal_is_the_pool(workers):
    from pohit.set import SetError
    from pohit.set.characterise import deal

    def fn(job):
        i, d = job
        time.sleep(d)
        if i == 3:
            raise ValueError("three")
        return i * i
    assert deal(list(enumerate(DELAYS))[:3], workers, fn) == [0, 1, 4]
    with pytest.raises(ValueError, match="three"):
        deal(list(enumerate(DELAYS)), workers, fn)
    with pytest.raises(SetError, match="workers=0"):
        deal([1], 0, fn)


# --- caller 2: the NLDM sweeps ------------------------------------------------------------------------

TH = {"slew_upper_threshold_pct_rise": 80.0, "slew_lower_threshold_pct_rise": 20.0}


def _nldm_sweep(monkeypatch, tmp_path, workers, fail_job=None):
    from pohit.timing import nldm
    from pohit.timing.arcs import NEGATIVE, POSITIVE, Arc
    calls = []

    def fake_run_job(kit, cell, netlist, job, th, pg, inputs, outputs, run_dir, log):
        calls.append((job.name, run_dir))
        if job.name == fail_job:
            raise spice.SpiceError(f"{job.name} broke")
        side = sum(job.arc.side_inputs.values())
        time.sleep(0.002 * len(job.points))
        return {p.label: ({"x": p.slew_ns * 3 + p.load_pF * 7 + side + (job.edge == "rise")}, "", 1)
                for p in job.points}
    monkeypatch.setattr(nldm, "run_job", fake_run_job)
    sw = nldm._Sweeper(None, "c", None, TH, {}, ["A", "B"], ["Y"], tmp_path, workers, points_per_deck=4)
    a = Arc("A", "Y", NEGATIVE, {"B": 1})
    b = Arc("B", "Y", POSITIVE, {"A": 0})
    pts = [(s, c) for s in (0.01, 0.1, 0.5) for c in (0.001, 0.01, 0.1)]
    reqs = [(g, v, e, pts) for g, v in ((a, {"B": 1}), (b, {"A": 0}), (b, {"A": 1})) for e in ("rise", "fall")]
    n = sw.run(reqs)
    return sw, n, calls


def test_nldm_sweeps_same_with_any_workers(monkeypatch, tmp_path):
    from pohit.timing import nldm
    stores = {}
    for workers in (1, 2, 3):
        sw, n, calls = _nldm_sweep(monkeypatch, tmp_path / f"k{workers}", workers)
        assert n == 6 * 9 and sw.decks == 6 * 3 == len(calls)
        assert {d for _, d in calls} == {tmp_path / f"k{workers}" / f"w{k}" for k in range(workers)}
        stores[workers] = sw.store
    assert stores[1] == stores[2] == stores[3]
    assert stores[1][(("A", "Y", "negative_unate"), nldm.vector_text({"B": 1}), "rise")][(0.1, 0.01)][0]["x"] == \
        pytest.approx(0.1 * 3 + 0.01 * 7 + 1 + 1)


def test_nldm_sweeps_first_error_in_job_order(monkeypatch, tmp_path):
    from pohit.timing import nldm
    sw, _, calls = _nldm_sweep(monkeypatch, tmp_path / "ok", 2)
    names = [c[0] for c in calls]
    with pytest.raises(spice.SpiceError, match="broke") as e:
        _nldm_sweep(monkeypatch, tmp_path / "bad", 2, fail_job=sorted(names)[3])
    assert sorted(names)[3] in str(e.value)
    with pytest.raises(nldm.TimingError, match="workers=0"):
        nldm._Sweeper(None, "c", None, TH, {}, ["A"], ["Y"], tmp_path, 0, 4).run(
            [(nldm.Arc("A", "Y", "negative_unate", {}), {}, "rise", [(0.1, 0.01)])])


# --- caller 3: the unseen gate's reference runs -----------------------------------------------------

VDD = 1.8


def _fake_run_deck(calls, fail_label=None):
    """ngspice stood in: each point's measures are a function of its alterparam values (an
    inverter whose delay is 0.3 ramp + 2 ns/pF load + 10 ps per side input high)."""
    def run_deck(deck, run_dir, name="deck", expect=(), allow_failed=()):
        calls.append((Path(run_dir).name, deck.count('\necho "@@POINT ')))
        points = []
        for block in deck.split('\necho "@@POINT ')[1:]:
            label = block.split('"', 1)[0]
            if label == fail_label:
                raise spice.SpiceError(f"ngspice exited 1 at {label}")
            par = dict(re.findall(r"alterparam (\w+)=(\S+)", block))
            ramp, load = float(par["ramp_ns"]) * 1e-9, float(par["load_pF"]) * 1e-12
            sides = re.search(r"\nXdut (.*)", deck)[1].split()[:2].count("vdd")     # ports A B first
            high_first = float(par["v_first"]) > 0
            two = "t_back_ns" in par and float(par["t_back_ns"]) < float(re.search(r"tran \S+ (\S+)n", block)[1])
            d = 0.3 * ramp + 2e3 * load + 10e-12 * sides + (5e-12 if high_first else 0.0)
            t_in = 0.2e-9 + ramp / 2
            m = {"v_out_start": 0.0 if high_first else VDD, "v_out_between": VDD if high_first else 0.0,
                 "t_in_1": t_in, "t_out_1": t_in + d, "t_lo_1": t_in + d - 0.4 * d, "t_hi_1": t_in + d + 0.4 * d}
            if two:
                m.update(v_out_stop=m["v_out_start"], t_in_2=t_in + 5e-9, t_out_2=t_in + 5e-9 + d,
                         t_lo_2=t_in + 5e-9, t_hi_2=t_in + 5e-9 + d)
            else:
                m.update({k: None for k in ("v_out_stop", "t_in_2", "t_out_2", "t_lo_2", "t_hi_2")})
            points.append((label, m))
        return spice.SpiceResult(points=points, stdout="", run_dir=Path(run_dir))
    return run_deck


def _unseen_requests():
    from pohit.checks import unseen
    reqs = []
    for k, (slew, load) in enumerate([(20e-12, 1e-15), (100e-12, 10e-15), (400e-12, 50e-15), (900e-12, 2e-15)]):
        for side in ({"B": 0}, {"B": 1}):
            reqs.append(unseen.RunRequest("A", "Y", tuple(side.items()), slew, load, (), second_edge=(k == 0)))
            reqs.append(unseen.RunRequest("B", "Y", (("A", side["B"]),), slew, load, (), second_edge=(k == 0)))
    return reqs


@pytest.fixture
def unseen_setup(tmp_path, kit):
    from checks_support import KITLIKE
    from pohit.checks import unseen
    net = tmp_path / "nand.spice"
    net.write_text(".subckt nand A B VGND VNB VPB VPWR Y\n.ends\n")
    return unseen.library_figures(KITLIKE), net


def test_unseen_reference_runs_same_with_any_workers_and_deck_size(monkeypatch, tmp_path, kit, unseen_setup):
    from pohit.checks import unseen
    fig, net = unseen_setup
    got = {}
    for workers in (1, 2, 3):
        for per in (28, 6, 2):
            calls = []
            monkeypatch.setattr(unseen.spice, "run_deck", _fake_run_deck(calls))
            monkeypatch.setattr(unseen, "POINTS_PER_DECK", per)
            runs = unseen.reference_runs(net, "nand", _unseen_requests(), fig, tmp_path / f"{workers}_{per}",
                                         kit=kit, workers=workers)
            got[(workers, per)] = runs
            assert sum(n for _, n in calls) == 2 * len(_unseen_requests())
            assert max(n for _, n in calls) <= max(per, 2)
            assert len(calls) >= min(workers, len(_unseen_requests()))
    first = got[(1, 28)]
    assert all(v == first for v in got.values())
    # the stood-in delay comes back: rising input first (output falls), a 100 ps slew, 10 fF, B=1
    r = first[6]
    ramp = unseen.ramp_s(100e-12, fig)
    assert r.values["cell_fall"] == pytest.approx(0.3 * ramp + 20e-12 + 10e-12, rel=1e-9)
    assert r.values["cell_rise"] == pytest.approx(0.3 * ramp + 20e-12 + 15e-12, rel=1e-9)
    assert r.sense == "negative_unate"


def test_unseen_reference_runs_first_deck_error(monkeypatch, tmp_path, kit, unseen_setup):
    from pohit.checks import CheckError, unseen
    fig, net = unseen_setup
    monkeypatch.setattr(unseen, "POINTS_PER_DECK", 4)
    monkeypatch.setattr(unseen.spice, "run_deck", _fake_run_deck([], fail_label="r13_down"))
    with pytest.raises(CheckError, match="r13_down"):
        unseen.reference_runs(net, "nand", _unseen_requests(), fig, tmp_path / "x", kit=kit, workers=2)
    with pytest.raises(CheckError, match="workers=0"):
        unseen.reference_runs(net, "nand", _unseen_requests(), fig, tmp_path / "y", kit=kit, workers=0)
