"""NLDM sweeps (pohit.timing.nldm): kit grid and conventions, point checks, and one real small
sweep of inv_1's extracted netlist against the separately written reference deck
tests/cases/inv_1_arc_ref.sp."""
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pohit import libread
from pohit.liberty import write_library
from pohit.spice import SpiceError
from pohit.timing import nldm
from pohit.timing.arcs import NEGATIVE, POSITIVE, Arc, cell_logic

CASES = Path(__file__).parent / "cases"
REF_I, REF_J = 3, 3          # the grid point of tests/cases/inv_1_arc_ref.sp
REL = 0.005                  # product against reference deck (same netlist, same models)


@pytest.fixture(scope="module")
def inv_netlist(extracted):
    """The session's extraction of inv_1 (tests/conftest.py)."""
    return extracted("inv_1").rc_netlist


@pytest.fixture(scope="module")
def inv_sweep(kit, inv_netlist, tmp_path_factory):
    """A real 2x2 sweep of inv_1: the reference point (3, 3) and the slowest corner (6, 6)."""
    return nldm.characterise_cell(kit, "inv_1", inv_netlist, tmp_path_factory.mktemp("inv_sweep"),
                                  workers=2, rows=[3, 6], cols=[3, 6])


def run_reference(netlist: Path, models: list, run_dir: Path) -> dict:
    """Run the separately written reference deck with ngspice directly and read its measures."""
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "inv_1_arc_ref.sp", run_dir / "ref.sp")
    shutil.copy(netlist, run_dir / "cell.spice")
    (run_dir / "models.inc").write_text("\n".join(models) + "\n")
    (run_dir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    p = subprocess.run(["ngspice", "-b", "ref.sp"], cwd=run_dir, capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out[-2000:]
    assert "failed" not in out and "rror" not in out, out[-2000:]
    got = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+)\s*=\s*(\S+)", out, re.M)}
    for k in ("ref_cell_rise", "ref_cell_fall", "ref_rise_transition", "ref_fall_transition",
              "q_r0", "q_r1", "q_f0", "q_f1", "slew_in_rise", "slew_in_fall", "y_mid", "y_end"):
        assert k in got, f"reference deck printed no {k}"
    return got


@pytest.fixture(scope="module")
def reference(kit, inv_netlist, tmp_path_factory):
    return run_reference(inv_netlist, kit.model_lines("short"), tmp_path_factory.mktemp("inv_ref"))


def close(a, b, rel=REL):
    return abs(a - b) <= rel * abs(b)


# --- what is read from the kit --------------------------------------------------------------
def test_kit_grid_and_thresholds(kit):
    i1, i2 = nldm.kit_grid(kit, "inv_1", "A", "Y")
    assert i1.shape == (7,) and i2.shape == (7,)
    assert i1[0] == pytest.approx(0.01) and i1[-1] == pytest.approx(1.5)
    assert i2[-1] == pytest.approx(0.181284)
    c1, c2 = nldm.kit_grid(kit, "clkbuf_8", "A", "X")
    assert c2[-1] == pytest.approx(0.909128)
    th = nldm.kit_thresholds(kit)
    assert th["input_threshold_pct_rise"] == 50 and th["output_threshold_pct_fall"] == 50
    assert th["slew_lower_threshold_pct_rise"] == 20 and th["slew_upper_threshold_pct_fall"] == 80
    assert th["slew_derate_from_library"] == 1.0


def test_area_from_layout_size(kit):
    # independently from the .mag's FIXED_BBOX (magscale 1 2: 0.005 um per unit)
    for cell in ("inv_1", "nand2_1", "clkbuf_8"):
        text = kit.layout(cell).read_text()
        m = re.search(r"FIXED_BBOX (\d+) (\d+) (\d+) (\d+)", text)
        assert "magscale 1 2" in text and m
        x0, y0, x1, y1 = map(int, m.groups())
        assert nldm.cell_area_um2(kit, cell) == pytest.approx((x1 - x0) * 0.005 * (y1 - y0) * 0.005, rel=1e-9)


def test_ramp_is_slew_over_0_6(kit):
    th = nldm.kit_thresholds(kit)
    p = nldm.first_point("x", 0, 0, 1.5, 0.18, th)
    assert nldm._ramp_ns(1.5, th) == pytest.approx(2.5)
    assert p.tstop_ns > nldm.T0_NS + 2.5
    assert p.step_ns <= 2.5 / nldm.STEP_DIVISOR


def test_pin_capacitance_sign_and_unit():
    # 3.6 fC delivered into the pin on a rising 1.8 V input: i(Vdrv) integrates to -3.6e-15
    assert nldm.pin_charge_capacitance_pF(-3.6e-15, "rise", 1.8) == pytest.approx(2e-3)
    assert nldm.pin_charge_capacitance_pF(3.6e-15, "fall", 1.8) == pytest.approx(2e-3)
    with pytest.raises(nldm.TimingError):
        nldm.pin_charge_capacitance_pF(3.6e-15, "rise", 1.8)
    with pytest.raises(nldm.TimingError):
        nldm.pin_charge_capacitance_pF(-3.6e-15, "fall", 1.8)


# --- the per-point checks (no ngspice) -------------------------------------------------------
TH = {"input_threshold_pct_rise": 50.0, "output_threshold_pct_rise": 50.0,
      "slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0}


def point(**kw):
    base = dict(label="0_0", i=0, j=0, slew_ns=0.1, load_pF=0.01, tstop_ns=2.0, step_ns=1e-4)
    base.update(kw)
    return nldm.Point(**base)


def good_rise(**kw):
    m = {"cell_rise": 50e-12, "rise_transition": 40e-12, "v_start": 0.0, "v_end": 1.8}
    m.update(kw)
    return m


def test_check_passes_a_settled_point():
    assert nldm.check_point(point(), good_rise(), "rise", TH, 1.8) == ("", None)


def test_check_accepts_a_negative_delay_but_not_a_negative_transition():
    assert nldm.check_point(point(), good_rise(cell_rise=-5e-12), "rise", TH, 1.8)[0] == ""
    reason, nxt = nldm.check_point(point(), good_rise(rise_transition=-1e-12), "rise", TH, 1.8)
    assert "not positive" in reason and nxt is None


@pytest.mark.parametrize("v_end, ok", [(1.8 - 0.02 * 1.8 * 1.01, False), (1.8 - 0.02 * 1.8 * 0.99, True)])
def test_check_settle_limit_each_side(v_end, ok):
    reason, nxt = nldm.check_point(point(), good_rise(v_end=v_end), "rise", TH, 1.8)
    assert (reason == "") == ok
    if not ok:
        assert "not settled" in reason and nxt.tstop_ns == pytest.approx(4.0) and nxt.attempt == 2


def test_check_failed_measure_reruns_longer():
    reason, nxt = nldm.check_point(point(), good_rise(cell_rise=None), "rise", TH, 1.8)
    assert "not settled" in reason and nxt.tstop_ns == 4.0


def test_check_wrong_start_state_fails_without_rerun():
    reason, nxt = nldm.check_point(point(), good_rise(v_start=1.8, v_end=0.0), "rise", TH, 1.8)
    assert "does not switch" in reason and nxt is None


def test_check_no_run_raises():
    with pytest.raises(SpiceError):
        nldm.check_point(point(), good_rise(v_start=None), "rise", TH, 1.8)


@pytest.mark.parametrize("factor, ok", [(1.01, False), (0.99, True)])
def test_check_step_limit_each_side(factor, ok):
    # shortest edge: the measured transition 40 ps (the ramp is 0.1/0.6 ns)
    step = 0.040 / nldm.STEP_DIVISOR_CHECK * factor
    reason, nxt = nldm.check_point(point(step_ns=step), good_rise(), "rise", TH, 1.8)
    assert (reason == "") == ok
    if not ok:
        assert "step" in reason and nxt.step_ns == pytest.approx(0.040 / nldm.STEP_RERUN_DIVISOR)


def test_check_step_uses_the_ramp_when_it_is_shorter():
    # ramp 0.01/0.6 = 16.7 ps is shorter than the 40 ps transition
    step = 0.01 / 0.6 / nldm.STEP_DIVISOR_CHECK * 1.01
    reason, _ = nldm.check_point(point(slew_ns=0.01, step_ns=step), good_rise(), "rise", TH, 1.8)
    assert "step" in reason


def test_check_attempts_are_counted():
    p = point(attempt=nldm.MAX_ATTEMPTS)
    reason, nxt = nldm.check_point(p, good_rise(v_end=0.5), "rise", TH, 1.8)
    assert nxt is None and f"after {nldm.MAX_ATTEMPTS} attempts" in reason


# --- a real sweep ---------------------------------------------------------------------------
def test_sweep_shape_grid_and_signs(kit, inv_sweep):
    ct = inv_sweep
    assert ct.failed == [] and ct.cell == "sky130_fd_sc_hd__inv_1"
    assert ct.outputs == {"Y": "!A"}
    (a,) = ct.arcs
    i1, i2 = nldm.kit_grid(kit, "inv_1", "A", "Y")
    assert np.array_equal(a.index_1_ns, i1[[3, 6]]) and np.array_equal(a.index_2_pF, i2[[3, 6]])
    assert a.timing_sense == NEGATIVE and a.side_inputs == {}
    for k in nldm.TABLE_TYPES:
        assert a.tables[k].shape == (2, 2) and np.all(np.isfinite(a.tables[k]))
        assert np.all(a.tables[k] > 0)
        # more load, longer delay and transition
        assert np.all(a.tables[k][:, 1] > a.tables[k][:, 0])
    assert ct.info["workers"] == 2


def test_sweep_matches_reference_deck(inv_sweep, reference):
    a = inv_sweep.arcs[0]
    r, c = 0, 0                                      # (3, 3) is the first row and column of the sweep
    ref = {k: reference["ref_" + k] * 1e9 for k in nldm.TABLE_TYPES}       # s -> ns
    for k in nldm.TABLE_TYPES:
        assert close(a.tables[k][r, c], ref[k]), (k, a.tables[k][r, c], ref[k])
    # the comparison tells the edges apart, a factor of 2 and min for max
    assert not close(a.tables["cell_rise"][r, c], ref["cell_fall"])
    assert not close(a.tables["rise_transition"][r, c], ref["fall_transition"])
    for k in nldm.TABLE_TYPES:
        assert not close(2 * a.tables[k][r, c], ref[k]) and not close(0.5 * a.tables[k][r, c], ref[k])
    lo, hi = min(ref["cell_rise"], ref["cell_fall"]), max(ref["cell_rise"], ref["cell_fall"])
    assert close(a.tables["cell_rise"][r, c], hi) and not close(a.tables["cell_rise"][r, c], lo)
    # the reference drove the same ramp: 20..80 % in 0.122474 ns both ways
    assert reference["slew_in_rise"] * 1e9 == pytest.approx(a.index_1_ns[r], rel=1e-4)
    assert reference["slew_in_fall"] * 1e9 == pytest.approx(a.index_1_ns[r], rel=1e-4)
    assert reference["y_mid"] < 0.02 and reference["y_end"] > 1.78


def test_units_ns_and_pF_a_factor_of_1000_fails(inv_sweep, reference):
    a = inv_sweep.arcs[0]
    ref_ns = reference["ref_cell_rise"] * 1e9
    assert close(a.tables["cell_rise"][0, 0], ref_ns)
    assert not close(a.tables["cell_rise"][0, 0] * 1000, ref_ns)
    assert not close(a.tables["cell_rise"][0, 0] / 1000, ref_ns)
    pin = inv_sweep.pins["A"]
    c_rise_pF = (reference["q_r1"] - reference["q_r0"]) * 0.1 / 1.8      # v(q) on 0.1 pF, over 1.8 V
    assert not close(pin["rise_capacitance"] * 1000, c_rise_pF)
    assert not close(pin["rise_capacitance"] / 1000, c_rise_pF)
    # plausibility in the written units: a 1 um inverter's input is a few fF (a few 1e-3 pF)
    assert 1e-3 < pin["capacitance"] < 1e-2


def test_pin_capacitance_against_reference_integrator(inv_sweep, reference):
    pin = inv_sweep.pins["A"]
    c_rise = (reference["q_r1"] - reference["q_r0"]) * 0.1 / 1.8
    c_fall = (reference["q_f0"] - reference["q_f1"]) * 0.1 / 1.8
    assert close(pin["rise_capacitance"], c_rise), (pin, c_rise)
    assert close(pin["fall_capacitance"], c_fall), (pin, c_fall)
    assert not close(pin["rise_capacitance"], c_fall)          # the edges differ by more than REL
    assert pin["capacitance"] == pytest.approx(0.5 * (c_rise + c_fall), rel=REL)


def test_slowest_point_settled_in_the_sweep(kit, inv_sweep):
    a = inv_sweep.arcs[0]
    # (6, 6): 1.5 ns input, 0.18 pF; the run finished with every check passed
    assert np.isfinite(a.tables["rise_transition"][1, 1]) and a.tables["rise_transition"][1, 1] > 1.0


def test_short_stop_time_reruns_to_the_same_value(kit, inv_netlist, inv_sweep, tmp_path, monkeypatch):
    monkeypatch.setattr(nldm, "STOP_TAUS", 0.0)
    monkeypatch.setattr(nldm, "STOP_MARGIN_NS", 0.0)
    monkeypatch.setattr(nldm, "STOP_HEADROOM", 1.0)
    ct = nldm.characterise_cell(kit, "inv_1", inv_netlist, tmp_path, workers=1, rows=[6], cols=[6],
                                pins_capacitance=False)
    assert ct.failed == [] and ct.info["reruns"] >= 2
    assert any("not settled" in s for s in ct.info["rerun_log"])
    for k in nldm.TABLE_TYPES:
        assert ct.arcs[0].tables[k][0, 0] == pytest.approx(inv_sweep.arcs[0].tables[k][1, 1], rel=2e-3)


def test_attempts_used_up_marks_the_arc_failed(kit, inv_netlist, tmp_path, monkeypatch):
    monkeypatch.setattr(nldm, "STOP_TAUS", 0.0)
    monkeypatch.setattr(nldm, "STOP_MARGIN_NS", 0.0)
    monkeypatch.setattr(nldm, "STOP_HEADROOM", 1.0)
    monkeypatch.setattr(nldm, "MAX_ATTEMPTS", 1)
    ct = nldm.characterise_cell(kit, "inv_1", inv_netlist, tmp_path, workers=1, rows=[6], cols=[5, 6],
                                pins_capacitance=False)
    (a,) = ct.arcs
    assert a.failed and "attempts" in a.failed and ct.failed
    assert np.isnan(a.tables["cell_rise"]).any()
    assert (ct.cell, "A", "Y", "negative_unate") in nldm.exclusions([ct])


def test_wrong_sense_is_caught_by_the_run(kit, inv_netlist, tmp_path):
    logic = cell_logic(kit.reference_liberty, kit.cell_name("inv_1"))
    wrong = Arc(related_pin="A", out_pin="Y", timing_sense=POSITIVE, side_inputs={})
    th = nldm.kit_thresholds(kit)
    i1, i2 = nldm.kit_grid(kit, "inv_1", "A", "Y")
    job = nldm.Job(wrong, "rise", [nldm.first_point("3_3", 3, 3, i1[3], i2[3], th)], "wrong")
    res = nldm.run_job(kit, "inv_1", inv_netlist, job, th, nldm.pg_pins(kit, "inv_1"), logic.inputs,
                       list(logic.outputs), tmp_path, [])
    meas, reason, _ = res["3_3"]
    assert meas is None and "does not switch" in reason


def test_sweep_writes_and_reads_back(kit, inv_sweep, tmp_path):
    path = tmp_path / "inv.lib"
    write_library(path, [inv_sweep], kit)
    g = libread.read_cell(path, inv_sweep.cell)
    a = inv_sweep.arcs[0]
    t = libread.arc_tables(g, "Y", "A")
    for k in nldm.TABLE_TYPES:
        np.testing.assert_allclose(t[k].values, a.tables[k], rtol=0, atol=1e-10)
    caps = libread.pin_capacitance(g, "A")
    for k, v in inv_sweep.pins["A"].items():
        assert caps[k] == pytest.approx(v, abs=1e-10)


@pytest.mark.parametrize("rows, cols", [([6, 3], [3]), ([3, 3], [3]), ([7], [3]), ([3], [-1]), ([], [3])])
def test_bad_grid_selection_raises(kit, inv_netlist, tmp_path, rows, cols):
    with pytest.raises(nldm.TimingError):
        nldm.characterise_cell(kit, "inv_1", inv_netlist, tmp_path, rows=rows, cols=cols)


def test_non_unate_cell_gets_a_group_of_each_sense(kit, tmp_path):
    """xor2_1's arcs are non-unate: each pin gets a positive_unate and a negative_unate group
    (the specification, section 5), each run under its own sense's side vector and switching the
    way that sense says (a run that did not would leave the group failed)."""
    net = nldm.plain_netlist(kit, "xor2_1", tmp_path)
    ct = nldm.characterise_cell(kit, "xor2_1", net, tmp_path / "run", workers=2, rows=[3], cols=[3],
                                pins_capacitance=False)
    assert not ct.failed, ct.failed
    keys = sorted(a.key for a in ct.arcs)
    assert keys == [("A", "X", "negative_unate"), ("A", "X", "positive_unate"),
                    ("B", "X", "negative_unate"), ("B", "X", "positive_unate")]
    assert ct.arc("A", "X", "positive_unate").vectors == [{"B": 0}]
    assert ct.arc("A", "X", "negative_unate").vectors == [{"B": 1}]
    with pytest.raises(nldm.TimingError):
        ct.arc("A", "X")                      # two groups: the sense must be named




# --- the run stops once settled (nldm.settle_stop) ---------------------------------------------------
def _inv_job(kit, points, edge="rise"):
    logic = cell_logic(kit.reference_liberty, kit.cell_name("inv_1"))
    arc = Arc(related_pin="A", out_pin="Y", timing_sense=NEGATIVE, side_inputs={})
    return nldm.Job(arc, edge, points, "stop"), logic


def _run(kit, inv_netlist, job, logic, run_dir):
    th = nldm.kit_thresholds(kit)
    return nldm.run_job(kit, "inv_1", inv_netlist, job, th, nldm.pg_pins(kit, "inv_1"), logic.inputs,
                        list(logic.outputs), run_dir, [])


@pytest.mark.parametrize("in_edge, out_edge, want", [
    ("rise", "fall", "stop when time < 1.999999998000e-09 when v(in) > 1.7999982 when v(out) < 0.035640000000000005"),
    ("fall", "rise", "stop when time < 1.999999998000e-09 when v(in) < 1.8e-06 when v(out) > 1.76436"),
    ("rise", "rise", "stop when time < 1.999999998000e-09 when v(in) > 1.7999982 when v(out) > 1.76436"),
    ("fall", "fall", "stop when time < 1.999999998000e-09 when v(in) < 1.8e-06 when v(out) < 0.035640000000000005")])
def test_settle_stop_condition_each_edge(in_edge, out_edge, want):
    assert nldm.settle_stop(in_edge, out_edge, 1.8, 2e-9) == want


@pytest.mark.parametrize("in_edge, out_edge, tstop", [("rise", "up", 2e-9), ("down", "fall", 2e-9),
                                                      ("rise", "fall", 0.0), ("rise", "fall", float("nan"))])
def test_settle_stop_refuses_bad_edges_and_stop_times(in_edge, out_edge, tstop):
    with pytest.raises(nldm.TimingError):
        nldm.settle_stop(in_edge, out_edge, 1.8, tstop)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_run_stopped_when_settled_gives_the_same_digits_as_one_run_to_its_stop_time(
        kit, inv_netlist, tmp_path, monkeypatch, edge):
    """The stop adds no time point: each delay and transition the run prints is the same, digit for
    digit, as a run of the same point to its stop time without the condition; the stopped run ends
    well before its stop time, settled."""
    th = nldm.kit_thresholds(kit)
    i1, i2 = nldm.kit_grid(kit, "inv_1", "A", "Y")
    pts = [nldm.first_point(f"{i}_{j}", i, j, i1[i], i2[j], th) for i, j in ((0, 0), (3, 3), (6, 6), (6, 0))]
    job, logic = _inv_job(kit, pts, edge)
    stopped = _run(kit, inv_netlist, job, logic, tmp_path / "stopped")
    monkeypatch.setattr(nldm, "settle_stop", lambda *a: "")
    full = _run(kit, inv_netlist, job, logic, tmp_path / "full")
    d, t = nldm.table_names(job.arc.output_edge(edge))
    for p in pts:
        (ms, rs, ns), (mf, rf, nf) = stopped[p.label], full[p.label]
        assert rs == rf == "" and ns == nf, (p.label, rs, rf, ns, nf)
        assert ms[d] == mf[d] and ms[t] == mf[t], (p.label, ms, mf)
    logs = sorted((tmp_path / "stopped").rglob("*.log"))
    assert logs and all("condition met" in q.read_text() for q in logs)
    rail = 0.0 if job.arc.output_edge(edge) == "fall" else 1.8
    for p in pts:
        assert abs(stopped[p.label][0]["v_end"] - rail) <= nldm.SETTLE_FRACTION * 1.8


def _pause_pair(kit, th):
    """Two points: the first stops exactly at its stop time (the ramp ends there, and the output of
    inv_1 at the kit's slowest slew and smallest load has settled before it), so its stop condition
    is met on its last time point; the second runs after it in the same deck."""
    i1, i2 = nldm.kit_grid(kit, "inv_1", "A", "Y")
    a = nldm.first_point("a", 6, 0, i1[6], i2[0], th)
    a = nldm.Point(a.label, a.i, a.j, a.slew_ns, a.load_pF, nldm.T0_NS + nldm._ramp_ns(a.slew_ns, th), a.step_ns)
    b = nldm.first_point("b", 3, 3, i1[3], i2[3], th)
    return [a, b]


def test_a_point_settled_only_at_its_stop_time_does_not_stop_the_next_point(kit, inv_netlist, tmp_path):
    """The first point's ramp ends at its stop time, so its condition (ramp ended, output settled)
    could first hold on its last time point; the time condition keeps it from holding there, the
    run ends at its stop time settled, and the next point runs whole."""
    th = nldm.kit_thresholds(kit)
    job, logic = _inv_job(kit, _pause_pair(kit, th))
    res = _run(kit, inv_netlist, job, logic, tmp_path)
    assert res["a"][1] == "" and res["b"][1] == "" and res["b"][2] == 1, res


def test_without_the_time_condition_the_next_point_is_paused_at_its_start(kit, inv_netlist, tmp_path, monkeypatch):
    """Why the stop condition holds only before the stop time: without that `when`, the first
    point's condition holds on its last time point, which leaves the pause pending, and it stops
    the second point's run at time 0: ngspice prints that the run was interrupted, and the second
    point's last output value cannot be taken (an ngspice error)."""
    from pohit import spice
    th = nldm.kit_thresholds(kit)
    job, logic = _inv_job(kit, _pause_pair(kit, th))
    real = nldm.settle_stop
    monkeypatch.setattr(nldm, "settle_stop", lambda *a: re.sub(r"^stop when time < \S+ when", "stop when", real(*a)))
    deck = nldm.render_deck(kit, "inv_1", inv_netlist, job.arc, "rise", job.points, th, nldm.pg_pins(kit, "inv_1"),
                            logic.inputs, list(logic.outputs))
    assert deck.count("\nstop when v(in) > ") == 2 and "time <" not in deck
    with pytest.raises(SpiceError, match="indexing a scalar"):
        spice.run_deck(deck, tmp_path, name="no_time_condition", expect=["cell_fall", "fall_transition", "v_start"])
    log = (tmp_path / "no_time_condition.log").read_text()
    first, second = log.split("@@POINT b", 1)
    assert "tran simulation interrupted" in second and "cell_fall" in first
