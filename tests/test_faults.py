"""Planted faults (the specification, sections 6.6 and 7).

Each fault is a patch under tests/faults/ whose first lines say it is a deliberate test bug. A
test copies the project (the files `git ls-files -co --exclude-standard` lists, from the
repository this file lies in) to a temporary folder, applies the patch there with
`patch -p1 --batch --forward` (a patch that does not apply cleanly fails the test), runs a fixed
workload in a subprocess with the copy as cwd and PYTHONPATH (the workload checks that it
imports pohit from the copy) and reads the values the workload prints. The fault must show as a
value outside its tolerance on the state or arc it touches; a workload that crashes (an ngspice
error, an exception) fails the test, it is not a catch. Each workload also runs once on an
unpatched copy (the control), whose values must be within their tolerances, so that a catch is
due to the fault. Tolerances come from this project's own pohit (not the copy's).

| fault | patch | workload | caught by |
|---|---|---|---|
| 7.1 charge in pC instead of fC | 7_1_charge_in_pC.patch: the strike deck template converts q_fC with 1e-12 | workload_set.py | the strike deck's measured injected charge (qinj, integrated to the run's end tend: each run stops once its pulse is over) against +-injected_fC(Q, tend), the specification's current integrated from the strike to tend, tolerance QINJ_REL_TOL (0.5 % of Q), and W against the separately written reference deck pohit/reference_decks/inv_1_set_direct.sp outside limits.unseen_bound, for inv_1 Y=0 and Y=1 |
| 7.2 current in the wrong direction | 7_2_strike_direction.patch: the strike current source's terminals swapped in pohit/set/strike.py | workload_set.py | qinj of the wrong sign against +-injected_fC(Q, tend), and W = 0 where the reference deck gives a pulse (outside limits.unseen_bound), for Y=0 and Y=1 |
| 7.3 one transistor's length doubled | 7_3_length_doubled.patch: pohit/extract.py doubles the first device's l in the simulation netlist after LVS | workload_timing.py | the kit median of inv_1's tables over limits.KIT_MEDIAN_EXTRACTED (pohit.checks.kit_tables); its pin capacitance median misses too |
| 7.1, 7.2 on ihp-sg13g2 (the CI sample's cell of that kit, the specification, section 2.4) | the same two patches | workload_set_sg13g2.py | as on sky130A: qinj against +-injected_fC(Q, tend), and W against the separately written reference deck tests/cases/reference_decks/ihp-sg13g2/inv_1_set_direct.sp outside limits.unseen_bound, for sg13g2_inv_1 Y=0 and Y=1 |
| 7.3 on ihp-sg13g2 | 7_3_length_doubled.patch (its NMOS X0: l=0.13u becomes 0.26u) | workload_set_sg13g2.py | the DC transfer of the simulation netlist against the kit's netlist (pohit.checks.netlist_dc, the check the main job runs after LVS): VM moves by -40.50 mV (0.5654 V against 0.6059 V), more than 10 times its bound of netlist_dc.DC_VM_TOL (1e-5) of VDD; the control differs by 0 in the digits ngspice prints |
| 7.4 rise and fall swapped on an arc | 7_4_rise_fall_swapped.patch: the Liberty writer writes each table under the other edge's name | workload_timing.py | the kit median of inv_1's tables over the limit (the kit's own rise and fall differ by more than it), and the unseen-points comparison outside limits.unseen_bound on every table type |
| 7.5 a unit off by 1000 | 7_5_pin_cap_in_fF.patch: the Liberty writer writes input pin capacitances in fF in a pF library | workload_timing.py | the kit median of inv_1's pin capacitance entries over the limit (pohit.checks.kit_tables) |
| 3.4 greatest Qcrit over the vectors instead of the least (guards the choice of vector; not a fault of section 7) | vectors_greatest_qcrit.patch: least_qcrit in pohit/set/characterise.py keeps the greater, so the search keeps the greatest bisected | workload_vectors.py | the reference deck under every vector of a2bb2oi_1 Y=0 gives a pulse at qcrit_agreement (0.2 fC) below the reported Qcrit under some vector (the reported figure is not the least), where the control gives none under any. (nor3_2 Y=0 cannot show it: its least is its first vector, which the search bisects first.) |
| 7.6 a wrong timing sense | 7_6_wrong_timing_sense.patch: the Liberty writer writes the other unate sense | workload_timing.py, workload_path.py | the timed path inv_buf (a -> inv_1 -> clkbuf_8 -> y, no side inputs): OpenSTA still finds it but takes each arc's table of the other output edge, and its delay leaves path_rel on both input edges (measured: rising input STA 238.8 ps against ngspice 191.7 ps, 24.6 %; falling 167.5 ps against 221.1 ps, 24.2 %; the control 189.6 / 191.7 ps, 1.1 %, and 214.4 / 221.1 ps, 3.0 %); and the labels: the written timing_sense against the one a run of pohit/reference_decks/nldm_unseen_ref.sp shows (pohit.checks.unseen.compare_arc raises GateFailed naming both), and the kit gate's timing_sense problem |
| 4.1 the clock period in ns where ps is meant (guards the gate SER of section 4; not a fault of section 7) | ser_clock_period_in_ns.patch: pohit/limits.py derives CLOCK_PERIOD with 1e-9 (ns) for the table's ps, so the product's latch-window masking Platch(W) = (W - L) / C takes C = 1 us | workload_ser.py | the separately written SER playback (pohit.checks.ser_playback, which reads only the raw table limits.SPEC): inv_1's written SER of Y=0, Y=1 and the cell outside unseen_rel (5 %) of its SER over the direct runs of pohit/reference_decks/inv_1_set_direct.sp (measured: model/direct 0.000997 for Y=0 and 0.001000 for Y=1, error -99.9 %; the control -0.33 % and -0.01 %, quadrature errors 0.22 % and 0.03 %) |

workload_set_sg13g2.py: the same on sg13g2_inv_1 (ihp-sg13g2), with the DC transfer of its
simulation netlist against the kit's netlist (pohit.checks.netlist_dc.check_cell) and the devices' l.
workload_set.py: inv_1, output Y at 0 and at 1, the product's strike deck and the reference
deck at the fixed charges 0.1, 0.15, 120 and 200 fC (two below both states' Qcrit, two above).
workload_vectors.py: nor3_2 and a2bb2oi_1, output Y at 0: the product's search over their seven
vectors each (pohit.set.characterise.search_least) and its choice, then the reference deck under
each vector 0.2 fC below and above the reported Qcrit; the control's least and vector against the
recorded full search (tests/cases/set_qcrit_by_vector_full.json).
workload_timing.py: inv_1's arc A->Y and pin capacitance on the kit's whole 7x7 grid, refined as
the main job refines it (2 workers), written with pohit.liberty.write_library and judged by pohit.checks.kit_tables, with
the senses and pohit.checks.unseen.compare_arc on the written arc.
workload_path.py: two paths of the timed path gate, its first (pohit.checks.path.CHAIN_SPEC:
a -> inv_1 -> nand2_1 pin A, B tied to 1 -> clkbuf_8 -> y) and inv_buf (a -> inv_1 -> clkbuf_8
-> y, no side inputs): the three cells on the kit's whole grid (2 workers, no grid refinement),
written as one library, the senses written and the ones each function gives, and per path
OpenSTA's arrival at y (pohit.checks.path.sta_path, the edge at y the path's deck gives) and its
reference deck (pohit/reference_decks/chain_ref.sp, chain_inv_buf_ref.sp) in ngspice (spice_path) per
input edge, their relative errors and judge(). Its control (test_path_control_is_within_tolerance)
must be within limits.PATH_REL on both edges of both paths. The first path cannot catch fault 7.6:
with it planted OpenSTA 3.1 reports no path for either edge at y (it disables nand2_1's A->Y,
written positive_unate, because the function under B = 1 is negative unate), which the gate
turns into a CheckError, and that is not a catch. inv_buf has no constant to disable an arc: with
inv_1 written positive_unate and clkbuf_8 negative_unate a rising input still gives a falling y,
as in ngspice, and OpenSTA reads inv_1's cell_rise and rise_transition for what is in the circuit
its falling output (and cell_fall, fall_transition for its rising one), which takes its delay
out of path_rel (test_7_6_wrong_timing_sense_is_caught_by_the_path).
workload_ser.py: inv_1, output Y at 0 and at 1: the product's characterisation (pohit.set.characterise.characterise_cell,
1 worker, playback against pohit/reference_decks/inv_1_set_direct.sp) written with pohit.set.write.write_cell, then
pohit.checks.ser_playback.check_cell on the written set.json: per state and for the cell the model SER, the
check's SER over the direct runs, their relative error, the check's quadrature error and its verdict (about 31 s).
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from pohit import limits
from pohit.checks import netlist_dc
from pohit.checks.playback import REF_QIN_REL_TOL
from pohit.set.strike import QINJ_REL_TOL, injected_fC

REPO = Path(__file__).resolve().parents[1]
FAULTS = REPO / "tests" / "faults"
SPEC = REPO.parent / "shared" / "specification.md"

PATCHES = {
    "7.1": "7_1_charge_in_pC.patch",
    "7.2": "7_2_strike_direction.patch",
    "7.3": "7_3_length_doubled.patch",
    "7.4": "7_4_rise_fall_swapped.patch",
    "7.5": "7_5_pin_cap_in_fF.patch",
    "7.6": "7_6_wrong_timing_sense.patch",
}
# planted faults that guard parts of the specification beyond section 7's list: each new part comes with its own
GUARD_PATCHES = {
    "3.4": "vectors_greatest_qcrit.patch",
    "4.1": "ser_clock_period_in_ns.patch",
}
ALL_PATCHES = {**PATCHES, **GUARD_PATCHES}
INV = "sky130_fd_sc_hd__inv_1"
LIMIT = limits.KIT_MEDIAN_EXTRACTED
PATH_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__clkbuf_8"]
INV_BUF_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__clkbuf_8"]
LOW_FC = (0.1, 0.15)          # the workload's charges below both states' Qcrit
HIGH_FC = (120.0, 200.0)      # and above it


# --- copies, patches, workloads ------------------------------------------------------------------
def project_files() -> list[str]:
    out = subprocess.run(["git", "-C", str(REPO), "ls-files", "-z", "-co", "--exclude-standard"],
                         capture_output=True, text=True)
    assert out.returncode == 0, f"git ls-files failed in {REPO}: {out.stderr}"
    files = [f for f in out.stdout.split("\0") if f]
    assert "pohit/__init__.py" in files and "tests/fault_workloads/workload_set.py" in files
    return files


def make_copy(dest: Path) -> Path:
    for rel in project_files():
        src = REPO / rel
        if not src.is_file():          # tracked but deleted in the working tree
            continue
        (dest / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(src, dest / rel)
    return dest


def apply_patch(copy: Path, patch: Path) -> str:
    cmd = ["patch", "-p1", "--batch", "--forward", "-i", str(patch)]
    r = subprocess.run(cmd, cwd=copy, capture_output=True, text=True)
    assert r.returncode == 0, f"{patch.name} does not apply cleanly:\n{r.stdout}{r.stderr}"
    assert not list(copy.rglob("*.rej")), f"{patch.name} left rejects"
    return r.stdout


def run_workload(copy: Path, workload: str, run_dir: Path, store: Path | None = None) -> dict:
    env = dict(os.environ, PYTHONPATH=str(copy))
    argv = [sys.executable, str(copy / "tests" / "fault_workloads" / f"workload_{workload}.py"), str(run_dir)]
    r = subprocess.run(argv + ([str(store)] if store is not None else []), cwd=copy, env=env, capture_output=True,
                       text=True)
    # a workload that does not finish is never a catch: the fault must show as a value
    assert r.returncode == 0, f"workload {workload} crashed in {copy}:\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}"
    lines = [ln for ln in r.stdout.splitlines() if ln.startswith("@@RESULT ")]
    assert len(lines) == 1, f"workload {workload} printed {len(lines)} result lines"
    res = json.loads(lines[0][len("@@RESULT "):])
    assert Path(res["pohit"]).resolve().is_relative_to(copy.resolve()), res["pohit"]
    return res


def touches_the_store(patch: Path) -> bool:
    """Does a patch change the point store's own code (pohit/spice.py)? Its workload then runs
    without the shared store."""
    return touches_the_store_text(patch.read_text())


@pytest.fixture(scope="module")
def outcome(tmp_path_factory):
    """outcome(fault or None, workload) -> the workload's values on a copy with that fault
    planted (None: the control); each runs once per module. The runs of one workload share a point
    store (tests/fault_workloads/common.py): a deck the fault leaves as it was is answered with what
    ngspice printed for it in an earlier run of that workload, a deck it changes (or one that
    includes a file it changes) runs; a fault in the store's own code runs without it."""
    cache, stores = {}, {}

    def get(fault, workload):
        key = (fault, workload)
        if key not in cache:
            root = tmp_path_factory.mktemp(f"fault_{(fault or 'control').replace('.', '_')}_{workload}")
            copy = make_copy(root / "copy")
            patch = FAULTS / ALL_PATCHES[fault] if fault is not None else None
            if patch is not None:
                apply_patch(copy, patch)
            if workload not in stores:
                stores[workload] = tmp_path_factory.mktemp(f"fault_points_{workload}")
            store = None if patch is not None and touches_the_store(patch) else stores[workload]
            t = time.monotonic()
            res = run_workload(copy, workload, root / "run", store)
            res["elapsed_s"] = time.monotonic() - t
            print(f"\n[{fault or 'control'} {workload}] {res['elapsed_s']:.1f} s")
            cache[key] = res
        return cache[key]
    return get


# --- the patches themselves (fast) -----------------------------------------------------------------
def test_every_fault_of_section_7_has_a_patch():
    assert SPEC.is_file(), f"the specification is missing: {SPEC}"
    m = re.search(r"^## 7\. .*?$(.*?)(?=^## |\Z)", SPEC.read_text(), re.M | re.S)
    assert m, "no section 7 in the specification"
    listed = re.findall(r"^(7\.\d+) ", m.group(1), re.M)
    assert listed and set(listed) == set(PATCHES)
    assert sorted(p.name for p in FAULTS.glob("*.patch")) == sorted(ALL_PATCHES.values())


@pytest.mark.parametrize("fault", sorted(ALL_PATCHES))
def test_patch_says_it_is_a_test_bug_and_applies(fault, tmp_path):
    text = (FAULTS / ALL_PATCHES[fault]).read_text()
    head = text[:text.index("\n--- a/")]
    assert head.startswith(f"Deliberate test bug (the specification, section {fault}):")
    touched = re.findall(r"^\+\+\+ b/(\S+)", text, re.M)
    assert touched and all(t.startswith("pohit/") for t in touched), touched   # never the checks' inputs
    copy = make_copy(tmp_path / "copy")
    before = {t: (copy / t).read_text() for t in touched}
    apply_patch(copy, FAULTS / ALL_PATCHES[fault])
    assert all((copy / t).read_text() != before[t] for t in touched)


# --- SET faults ----------------------------------------------------------------------------------
def _due(p: dict, state: int) -> float:
    """The charge due into the node by the run's end (fC, with the state's sign), by this project's
    own formula (pohit.set.strike.injected_fC), not the copy's."""
    return (1 if state == 0 else -1) * injected_fC(p["q_fC"], p["tend_s"])


def _qinj_rel(p: dict, state: int) -> float:
    return abs(p["qinj_fC"] - _due(p, state)) / p["q_fC"]


def _w_ok(p: dict):
    """None when the product gave no width to compare, else W within limits.unseen_bound."""
    if p["w_product_ps"] is None:
        return None
    return limits.within_unseen(p["w_product_ps"] * 1e-12, p["w_reference_ps"] * 1e-12)


SET_WORKLOADS = ["set", "set_sg13g2"]       # sky130A's inv_1; ihp-sg13g2's inv_1, the CI sample's cell of that kit
SG13G2_INV = "sg13g2_inv_1"


def _points(res, state):
    got = [s for s in res["states"] if s["state"] == state]
    assert len(got) == 1
    pts = got[0]["points"]
    assert [p["q_fC"] for p in pts] == list(LOW_FC + HIGH_FC)
    return pts


@pytest.mark.slow
@pytest.mark.parametrize("workload", SET_WORKLOADS)
@pytest.mark.parametrize("state", [0, 1])
def test_set_control_is_within_tolerance(outcome, workload, state):
    res = outcome(None, workload)
    for p in _points(res, state):
        assert p["product_judge_point"] == "ok", p
        assert _qinj_rel(p, state) <= QINJ_REL_TOL, p
        assert _w_ok(p) is True, p
        # the reference's W: none below Qcrit, a pulse above it (so both kinds of miss can show)
        assert (p["w_reference_ps"] == 0.0) == (p["q_fC"] in LOW_FC), p


@pytest.mark.slow
@pytest.mark.parametrize("workload", SET_WORKLOADS)
@pytest.mark.parametrize("state", [0, 1])
def test_7_1_charge_in_pC_is_caught(outcome, workload, state):
    ctl = _points(outcome(None, workload), state)
    assert all(_qinj_rel(p, state) <= QINJ_REL_TOL and _w_ok(p) is True for p in ctl)
    pts = _points(outcome("7.1", workload), state)
    for p in pts:
        # the deck's own measured injected charge: 1000 times the charge due by the run's end, far
        # outside 0.5 % of Q
        assert _qinj_rel(p, state) > QINJ_REL_TOL and _qinj_rel(p, state) > REF_QIN_REL_TOL
        assert p["qinj_fC"] / _due(p, state) == pytest.approx(1000, rel=QINJ_REL_TOL), p
    for p in pts:
        if p["q_fC"] in LOW_FC:
            # below Qcrit the reference deck gives no pulse; the product's 1000-fold strike does
            assert p["w_reference_ps"] == 0.0 and p["w_product_ps"] is not None
            assert _w_ok(p) is False, p
            assert p["w_product_ps"] * 1e-12 > 10 * limits.unseen_bound(0.0), p


@pytest.mark.slow
@pytest.mark.parametrize("workload", SET_WORKLOADS)
@pytest.mark.parametrize("state", [0, 1])
def test_7_2_wrong_direction_is_caught(outcome, workload, state):
    ctl = _points(outcome(None, workload), state)
    assert all(_qinj_rel(p, state) <= QINJ_REL_TOL and _w_ok(p) is True for p in ctl)
    pts = _points(outcome("7.2", workload), state)
    for p in pts:
        # charge of the wrong sign: minus the charge due by the run's end
        assert _qinj_rel(p, state) > QINJ_REL_TOL
        assert -p["qinj_fC"] / _due(p, state) == pytest.approx(1.0, rel=QINJ_REL_TOL), p
    for p in pts:
        if p["q_fC"] in HIGH_FC:
            # the node is pushed away from VDD/2, so no pulse where the reference deck has one
            assert p["w_product_ps"] == 0.0 and p["w_reference_ps"] > 100.0, p
            assert _w_ok(p) is False, p


# --- 7.3 on the SET workload of ihp-sg13g2 (its DC transfer against the kit's netlist) -------------
@pytest.mark.slow
def test_sg13g2_dc_transfer_control_is_within_tolerance(outcome):
    res = outcome(None, "set_sg13g2")
    assert res["cell"] == SG13G2_INV
    assert [d["l"] for d in res["devices"]] == [0.13, 0.13]
    (dc,) = res["dc"]
    assert dc["output"] == "Y" and dc["passed"] is True
    assert abs(dc["difference_V"]) <= dc["bound_V"] == netlist_dc.DC_VM_TOL * res["vdd"]
    # the kit's inverter switches near VDD/2 (within 10 % of VDD), on both netlists
    assert abs(dc["vm_kit_V"] - res["vdd"] / 2) < 0.1 * res["vdd"]


@pytest.mark.slow
def test_7_3_length_doubled_is_caught_on_sg13g2(outcome):
    """One transistor's length doubled in the simulation netlist after LVS: the extracted netlist's
    DC transfer leaves the kit netlist's by many times the check's bound (the bound is the
    project's own, netlist_dc.DC_VM_TOL of VDD)."""
    ctl = outcome(None, "set_sg13g2")["dc"][0]
    assert abs(ctl["difference_V"]) <= ctl["bound_V"]
    res = outcome("7.3", "set_sg13g2")
    assert sorted(d["l"] for d in res["devices"]) == [0.13, 0.26]
    (dc,) = res["dc"]
    assert dc["passed"] is False
    assert abs(dc["difference_V"]) > 10 * netlist_dc.DC_VM_TOL * res["vdd"], dc
    # the kit's own netlist is untouched: its VM is the control's
    assert dc["vm_kit_V"] == ctl["vm_kit_V"]


# --- the choice of vector (section 3.4) ----------------------------------------------------------
RECORDED_FULL = {(r["cell"], r["pin"], r["state"]): r for r in json.loads(
    (Path(__file__).parent / "cases" / "set_qcrit_by_vector_full.json").read_text())["states"]}


def _vectors(res, cell):
    got = {s["cell"]: s for s in res["states"]}
    assert set(got) == {"sky130_fd_sc_hd__nor3_2", "sky130_fd_sc_hd__a2bb2oi_1"}
    s = got[f"sky130_fd_sc_hd__{cell}"]
    assert (s["pin"], s["state"]) == ("Y", 0)
    assert s["offset_fC"] == limits.QCRIT_AGREEMENT_FC
    assert len(s["reference"]) == 7 and len(s["product_qcrit_by_vector"]) == 7
    return s


@pytest.mark.slow
@pytest.mark.parametrize("cell", ["nor3_2", "a2bb2oi_1"])
def test_vectors_control_is_within_tolerance(outcome, cell):
    s = _vectors(outcome(None, "vectors"), cell)
    ref = s["reference"]
    # no vector gives a pulse qcrit_agreement below the reported figure: it is the least
    assert all(r["w_below_ps"] == 0.0 for r in ref), ref
    # and the reported vector does cross that much above it
    mine, = [r for r in ref if r["vector"] == s["reported_vector"]]
    assert mine["w_above_ps"] > 0.0, mine
    by = s["product_qcrit_by_vector"]
    qs = [v["qcrit_fC"] for v in by if v["qcrit_fC"] is not None]
    assert s["reported_qcrit_fC"] == min(qs)
    # a vector not bisected was left above a charge no less than the reported least
    assert all(v["above_fC"] >= s["reported_qcrit_fC"] for v in by if v["qcrit_fC"] is None)
    # the least and its vector are those of bisecting every vector (the recorded full search)
    full = RECORDED_FULL[(s["cell"], "Y", 0)]
    assert s["reported_qcrit_fC"] == full["qcrit_fC"] and s["reported_vector"] == full["vector"]
    for v, f in zip(by, full["qcrit_by_vector_fC"]):
        assert v["vector"] == f["vector"]
        if v["qcrit_fC"] is not None:
            assert v["qcrit_fC"] == f["qcrit_fC"]
        else:
            assert f["qcrit_fC"] > v["above_fC"]
    # the vectors differ by more than qcrit_agreement, so the choice matters
    fq = [f["qcrit_fC"] for f in full["qcrit_by_vector_fC"]]
    assert max(fq) - min(fq) > 10 * limits.QCRIT_AGREEMENT_FC
    # fewer strike runs than bisecting every vector took (87 and 113 recorded)
    assert s["search_runs"] < full["full_search_runs"]


@pytest.mark.slow
def test_3_4_greatest_qcrit_over_vectors_is_caught(outcome):
    ctl = _vectors(outcome(None, "vectors"), "a2bb2oi_1")
    assert all(r["w_below_ps"] == 0.0 for r in ctl["reference"])
    s = _vectors(outcome("3.4", "vectors"), "a2bb2oi_1")
    ref = s["reference"]
    # under some vector the separately written deck crosses well below the reported Qcrit: the
    # reported figure is not the state's least (a pulse of many bounds' width, not a marginal one)
    crossing = [r for r in ref if r["w_below_ps"] > 0.0]
    assert crossing, ref
    assert max(r["w_below_ps"] for r in crossing) * 1e-12 > 10 * limits.unseen_bound(0.0), crossing
    qs = [v["qcrit_fC"] for v in s["product_qcrit_by_vector"] if v["qcrit_fC"] is not None]
    assert s["reported_qcrit_fC"] > min(qs)


# --- timing faults -------------------------------------------------------------------------------
@pytest.mark.slow
def test_timing_control_is_within_tolerance(outcome):
    res = outcome(None, "timing")
    k = res["kit"]
    assert k["fails"] == [] and k["problems"] == [], k["fails"]
    assert k["per_cell"][INV]["median"] <= LIMIT
    assert k["pin_cap_per_cell"][INV]["median"] <= LIMIT
    assert res["sense"] == {**res["sense"], "written": "negative_unate", "function": "negative_unate",
                            "reference_run": "negative_unate"}
    assert res["unseen"]["raised"] is None and res["unseen"]["points"] == 20
    assert [d["l"] for d in res["devices"]] == [0.15, 0.15]
    # the arc's rise and fall differ by more than the tolerance (the specification, section 7.4)
    assert res["rise_fall"]["kit"]["cell"] > LIMIT and res["rise_fall"]["kit"]["transition"] > LIMIT
    assert res["rise_fall"]["product"]["cell"] > LIMIT and res["rise_fall"]["product"]["transition"] > LIMIT


@pytest.mark.slow
def test_7_3_length_doubled_is_caught(outcome):
    ctl = outcome(None, "timing")
    assert ctl["kit"]["per_cell"][INV]["median"] <= LIMIT
    res = outcome("7.3", "timing")
    # the simulation netlist has one device's l doubled, and LVS passed before it
    assert sorted(d["l"] for d in res["devices"]) == [0.15, 0.3]
    k = res["kit"]
    assert k["per_cell"][INV]["median"] > LIMIT, k["per_cell"]
    assert any(f.startswith(f"{INV}: median error") for f in k["fails"]), k["fails"]
    assert k["pin_cap_per_cell"][INV]["median"] > LIMIT      # the doubled gate adds input capacitance


@pytest.mark.slow
def test_7_4_rise_fall_swapped_is_caught(outcome):
    ctl = outcome(None, "timing")
    assert ctl["kit"]["per_cell"][INV]["median"] <= LIMIT
    assert all(w["ok"] for w in ctl["unseen"]["worst"].values())
    res = outcome("7.4", "timing")
    k = res["kit"]
    assert k["per_cell"][INV]["median"] > LIMIT, k["per_cell"]
    assert any(f.startswith(f"{INV}: median error") for f in k["fails"]), k["fails"]
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert k["per_type"][t]["median"] > LIMIT, (t, k["per_type"][t])
    # the written tables against runs of the separately written reference deck at unseen points
    assert res["unseen"]["raised"] is None
    for t, w in res["unseen"]["worst"].items():
        assert not w["ok"] and w["error_ps"] > w["bound_ps"], (t, w)


@pytest.mark.slow
def test_7_5_unit_off_by_1000_is_caught(outcome):
    res, ctl = outcome("7.5", "timing"), outcome(None, "timing")
    assert ctl["kit"]["pin_cap_per_cell"][INV]["median"] <= LIMIT
    k = res["kit"]
    assert k["pin_cap_per_cell"][INV]["median"] > LIMIT
    assert len(k["pin_caps"]) == 3 and all(e["rel"] > LIMIT for e in k["pin_caps"]), k["pin_caps"]
    assert [f for f in k["fails"] if "pin capacitance" in f and INV in f], k["fails"]
    assert k["per_cell"][INV]["median"] <= LIMIT          # its tables are untouched
    for a, v in res["written_pin"].items():
        assert v == pytest.approx(1000 * ctl["written_pin"][a], rel=1e-6)


@pytest.mark.slow
def test_7_6_wrong_timing_sense_is_caught(outcome):
    ctl = outcome(None, "timing")
    assert ctl["sense"]["written"] == ctl["sense"]["reference_run"] == "negative_unate"
    res = outcome("7.6", "timing")
    s = res["sense"]
    assert s["written"] == "positive_unate"
    assert s["reference_run"] == "negative_unate" and s["function"] == "negative_unate"
    assert s["written"] != s["reference_run"]
    u = res["unseen"]
    assert u["raised"] == "GateFailed"
    assert "'positive_unate'" in u["message"] and "'negative_unate'" in u["message"]
    k = res["kit"]
    assert any("timing_sense 'positive_unate'" in p and "'negative_unate'" in p for p in k["problems"])
    assert any("timing_sense" in f for f in k["fails"])


# --- the timed path (section 9: path_rel) ---------------------------------------------------------
def _path_within(p: dict) -> None:
    """One path of the path workload: STA found the edge at y the deck gives and not the other,
    and STA is within limits.PATH_REL of ngspice on both input edges."""
    assert p["sta"]["found"], p["sta"]["error"]
    assert not p["other_edge"]["found"] and "No paths found." in p["other_edge"]["log"]
    assert p["judge_fails"] == []
    for e in ("rise", "fall"):
        sta, ref = p["sta"]["arrival_s"][e], p["spice_s"][e]
        assert ref > 0
        rel = abs(sta - ref) / ref
        assert rel == pytest.approx(p["rel"][e])
        assert rel <= limits.PATH_REL, (p["path"], e, sta, ref, rel)


@pytest.mark.slow
def test_path_control_is_within_tolerance(outcome):
    res = outcome(None, "path")
    assert res["cells"] == PATH_CELLS and res["y_edges"] == [["rise", "rise"], ["fall", "fall"]]
    b = res["inv_buf"]
    assert b["cells"] == INV_BUF_CELLS and b["y_edges"] == [["rise", "fall"], ["fall", "rise"]]
    # every timing group written with the one sense its cell's function gives
    assert len(res["senses"]) == 4, res["senses"]
    for arc, s in res["senses"].items():
        assert len(s["function"]) == 1 and s["written"] == s["function"], (arc, s)
    assert res["senses"][f"{INV} A->Y"]["written"] == ["negative_unate"]
    assert res["senses"]["sky130_fd_sc_hd__clkbuf_8 A->X"]["written"] == ["positive_unate"]
    # on both paths OpenSTA times the edge at y the deck gives, and not the other one (the arcs
    # are unate), within path_rel of ngspice
    _path_within(res)
    _path_within(b)


@pytest.mark.slow
def test_7_6_wrong_timing_sense_is_caught_by_the_path(outcome):
    """The inv_buf path (a -> inv_1 -> clkbuf_8 -> y, no side inputs) on the library written with
    every timing_sense the other way: OpenSTA still finds the path for the edge at y the deck
    gives (a rising input, a falling y), but through inv_1 written positive_unate and clkbuf_8
    written negative_unate it takes each arc's table of the other output edge, and its delay
    leaves path_rel on at least one input edge. The transistor-level delays are the control's
    (the fault is in the Liberty writer only). A path STA does not find (CheckError, 'No paths
    found.') is not a catch."""
    ctl = outcome(None, "path")["inv_buf"]
    _path_within(ctl)
    res = outcome("7.6", "path")
    b = res["inv_buf"]
    senses = res["senses"]
    assert senses[f"{INV} A->Y"]["written"] == ["positive_unate"]
    assert senses[f"{INV} A->Y"]["function"] == ["negative_unate"]
    assert senses["sky130_fd_sc_hd__clkbuf_8 A->X"]["written"] == ["negative_unate"]
    # STA found the path, of the path's cells, with the deck's edges at a and y
    assert b["sta"]["found"] and b["sta"]["error"] is None, b["sta"]
    for e, y in (("rise", "v"), ("fall", "^")):
        rows = b["sta"]["rows"][e]
        assert [r["pin"] for r in rows if r["cell"].startswith("sky130")] == ["u1/Y", "u2/X"]
        assert rows[-1]["pin"] == "y" and rows[-1]["edge"] == y, rows
        # the faulted senses: STA carries inv_1's output with the input's edge
        inv = next(r for r in rows if r["pin"] == "u1/Y")
        assert inv["edge"] == {"rise": "^", "fall": "v"}[e], inv
    # the transistor-level run is the control's: the deck and the netlists do not change
    for e in ("rise", "fall"):
        assert b["spice_s"][e] == pytest.approx(ctl["spice_s"][e], rel=1e-9)
    # the value: STA off ngspice by more than path_rel on at least one edge
    rel = {e: abs(b["sta"]["arrival_s"][e] - b["spice_s"][e]) / b["spice_s"][e] for e in ("rise", "fall")}
    assert rel == pytest.approx(b["rel"])
    missed = [e for e in ("rise", "fall") if rel[e] > limits.PATH_REL]
    assert missed, rel
    assert b["judge_fails"] and [f.split(" input")[0] for f in b["judge_fails"]] == missed


# --- the gate SER (section 4; its playback, sections 4.3 and 6.4) ---------------------------------
def _ser(res) -> dict:
    """The SER workload's states by (pin, state), checked to be inv_1's two and a cell figure."""
    assert res["raised"] is None, res["raised"]      # a check that could not decide is no catch
    assert res["cell"] == INV
    got = {(s["pin"], s["state"]): s for s in res["states"]}
    assert sorted(got) == [("Y", 0), ("Y", 1)]
    for s in got.values():
        assert s["model_ser_per_s"] is not None and s["direct_ser_per_s"] > 0, s
        assert s["bound_rel"] == limits.UNSEEN_REL
        assert s["charges"] >= 20
    assert res["cell_check"] is not None
    return got


@pytest.mark.slow
def test_ser_control_is_within_tolerance(outcome):
    res = outcome(None, "ser")
    for key, s in _ser(res).items():
        assert s["passed"] is True, (key, s["text"])
        # by value: within unseen_rel with the check's own quadrature error added
        assert abs(s["error_rel"]) + s["quad_error_rel"] <= limits.UNSEEN_REL, (key, s["text"])
    c = res["cell_check"]
    assert c["passed"] is True, c["text"]
    assert abs(c["error_rel"]) + c["quad_error_rel"] <= limits.UNSEEN_REL, c["text"]


@pytest.mark.slow
def test_4_1_clock_period_in_ns_is_caught(outcome):
    ctl = _ser(outcome(None, "ser"))
    assert all(s["passed"] is True for s in ctl.values())
    res = outcome("4.1", "ser")
    got = _ser(res)
    for key, s in got.items():
        # the direct runs and the check are untouched by the fault: the same direct SER
        assert s["direct_ser_per_s"] == pytest.approx(ctl[key]["direct_ser_per_s"], rel=1e-6), key
        # the value: the written SER about 1000 times too small (C 1000 times too long, every
        # pulse shorter than C + L), far outside unseen_rel of the direct SER
        ratio = s["model_ser_per_s"] / s["direct_ser_per_s"]
        assert ratio == pytest.approx(1e-3, rel=0.05), (key, s["text"])
        assert abs(s["error_rel"]) - s["quad_error_rel"] > limits.UNSEEN_REL, (key, s["text"])
        assert s["passed"] is False and s["reason"].startswith("missed"), (key, s["text"])
    c = res["cell_check"]
    assert c["passed"] is False and c["model_ser_per_s"] / c["direct_ser_per_s"] == pytest.approx(1e-3, rel=0.05)


# --- the workloads' shared point store ---------------------------------------------------------------
def test_touches_the_store():
    assert touches_the_store_text("--- a/pohit/spice.py\n+++ b/pohit/spice.py\n@@\n")
    assert not touches_the_store_text("--- a/pohit/liberty/text.py\n+++ b/pohit/liberty/text.py\n@@\n")
    assert not any(touches_the_store(FAULTS / p) for p in ALL_PATCHES.values())


def touches_the_store_text(text: str) -> bool:
    return "pohit/spice.py" in re.findall(r"^\+\+\+ b/(\S+)", text, re.M)


@pytest.mark.slow
@pytest.mark.parametrize("fault, workload, reruns", [
    ("7.4", "timing", False),        # the Liberty writer only: every deck answered from the store
    ("7.6", "path", False),
    ("4.1", "ser", False),           # the clock period enters the written SER only
    ("7.1", "set", True),            # the strike deck template: its decks run again
    ("7.3", "timing", True),         # the extracted netlist every deck includes
])
def test_a_fault_reruns_only_the_decks_it_changes(outcome, fault, workload, reruns):
    """The control ran first in the shared store; a fault that leaves every deck as it was runs no
    ngspice process, one that changes a deck or an included file runs it again (its value comes
    from ngspice, not from the control's store)."""
    ctl, res = outcome(None, workload), outcome(fault, workload)
    assert ctl["ngspice"]["run"] + ctl["ngspice"]["reused"] > 0
    if reruns:
        assert res["ngspice"]["run"] > 0, res["ngspice"]
    else:
        assert res["ngspice"] == {"run": 0, "reused": ctl["ngspice"]["run"] + ctl["ngspice"]["reused"]}, \
            (res["ngspice"], ctl["ngspice"])
