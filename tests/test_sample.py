"""The committed sample of the main job: what the issue asks it to hold, readable by OpenSTA."""
import json
import re
from pathlib import Path

from pohit.checks import opensta

SAMPLE = Path(__file__).resolve().parents[1] / "samples" / "sky130_fd_sc_hd" / "tt_025C_1v80"


def test_report_names_its_run():
    text = (SAMPLE / "report.md").read_text()
    assert re.search(r"Made by `pohit run [^`]*` at commit [0-9a-f]{12} on \d{4}-\d\d-\d\d \d\d:\d\d UTC", text)


def test_set_json_holds_every_field():
    doc = json.loads((SAMPLE / "sky130_fd_sc_hd__inv_1.set.json").read_text())
    assert doc["cell"] == "sky130_fd_sc_hd__inv_1" and doc["corner"] == "tt_025C_1v80"
    assert {s["state"] for s in doc["states"]} == {0, 1}
    for s in doc["states"]:
        for k in ("pin", "vector", "qcrit_fC", "qmax_fC", "area_cm2", "model", "baseline_fits_in_q",
                  "samples_direct", "bisection_crossing_runs", "transients"):
            assert k in s, k
        assert s["model"]["form"] == "pchip" and s["model"]["points"]
        for d in ("3", "4"):
            assert s["baseline_fits_in_q"][d]["coef_ps"]
        pb = s["playback"]
        assert pb["unseen_count"] == len(pb["unseen_fC"]) > 0
        for k in ("written", "baseline3", "baseline4"):
            assert pb["by_model"][k]["worst_error_ps"] >= 0
        assert s["transients"]["outside_the_two_checks"] <= 20
        assert s["qmax_fC"] > s["qcrit_fC"] > 0 and s["area_cm2"] > 0
    assert "borrowed" in doc and "4.1" in doc["borrowed"]["note"]


def test_both_states_of_inv_1_are_written():
    """inv_1's W(Q), Ppulse(W) and quadratic tables for both states, made by the main job, and
    the histogram."""
    for s in (0, 1):
        for k in ("wq", "ppulse", "quadratic"):
            assert (SAMPLE / f"sky130_fd_sc_hd__inv_1.Y_{s}.{k}.csv").is_file(), (s, k)
    assert (SAMPLE / "sky130_fd_sc_hd__inv_1.set_errors.png").stat().st_size > 10000


def test_left_out_states_have_no_tables():
    doc = json.loads((SAMPLE / "sky130_fd_sc_hd__inv_1.set.json").read_text())
    for s in doc["states"]:
        tag = f"sky130_fd_sc_hd__inv_1.{s['pin']}_{s['state']}"
        has = (SAMPLE / f"{tag}.wq.csv").exists() or (SAMPLE / f"{tag}.ppulse.csv").exists()
        assert has == bool(s["passed"]), tag


def test_sample_liberty_reads_clean(tmp_path):
    libs = opensta.read_check([SAMPLE / "pohit_sky130_fd_sc_hd__tt_025C_1v80.lib"], tmp_path,
                              required_cells=["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1",
                                              "sky130_fd_sc_hd__clkbuf_8"])
    assert len(libs) == 1
