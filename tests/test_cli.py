"""The `pohit` command: bad input gets a clear error; a stage that fails is reported as failed,
and what was already computed (extractions, report, UNMET.md) is still written."""
import json
import subprocess
import sys

import pytest

from pohit import flow
from pohit.cli import main


def test_wrong_kit_is_a_clear_error(tmp_path, capsys):
    assert main(["run", "--kit", "nokit", "--out", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err


def test_wrong_corner_is_a_clear_error(tmp_path, capsys):
    assert main(["run", "--corner", "tt_033C_1v80", "--out", str(tmp_path)]) == 2
    assert "reference Liberty missing" in capsys.readouterr().err


def test_bad_workers_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        main(["run", "--workers", "0", "--out", str(tmp_path)])


def test_failed_stage_fails_the_run_and_keeps_what_was_made(tmp_path, monkeypatch, capsys):
    """No separately written reference deck for the SET playback: each SET cell fails its own
    "SET of <cell> ran" check (never skipped; the other cells go on), the command exits 1, and the
    report, summary and UNMET.md are written."""
    monkeypatch.setattr(flow, "reference_set_deck", lambda cell: tmp_path / "none.sp")
    rc = main(["run", "--out", str(tmp_path / "out"), "--timing-cells", "none", "--workers", "1"])
    assert rc == 1
    err = capsys.readouterr().err
    d = tmp_path / "out" / "sky130_fd_sc_hd" / "tt_025C_1v80"
    summary = json.loads((d / "summary.json").read_text())
    assert summary["gates"]["LVS inv_1"]["passed"] is True
    unmet = (tmp_path / "out" / "UNMET.md").read_text()
    for cell in flow.DEFAULT_SET_CELLS:
        g = f"SET of {cell} ran"
        assert g in err
        assert summary["gates"][g]["passed"] is False
        assert "reference deck" in summary["gates"][g]["detail"]
        assert g in unmet
    assert "SET stage ran" not in summary["gates"]      # the stage itself ended; each cell failed apart
    assert "FAIL" in (d / "report.md").read_text()
    assert (tmp_path / "out" / "runs" / "extract" / "inv_1" / "sky130_fd_sc_hd__inv_1.rc.spice").is_file()


def test_console_script_help():
    r = subprocess.run([sys.executable, "-m", "pohit.cli", "run", "--help"], capture_output=True, text=True)
    assert r.returncode == 0 and "--timing-cells" in r.stdout


def test_nothing_to_run_is_refused(tmp_path, capsys):
    assert main(["run", "--set-cells", "none", "--timing-cells", "none", "--out", str(tmp_path)]) == 2
    assert "nothing to run" in capsys.readouterr().err


def test_a_run_starts_afresh(tmp_path, monkeypatch):
    """A table left by an earlier run must not stand beside a new report."""
    stale = tmp_path / "out" / "sky130_fd_sc_hd" / "tt_025C_1v80" / "sky130_fd_sc_hd__inv_1.Y_0.wq.csv"
    stale.parent.mkdir(parents=True)
    stale.write_text("q_fC,w_ps\n")
    monkeypatch.setattr(flow, "reference_set_deck", lambda cell: tmp_path / "none.sp")
    main(["run", "--out", str(tmp_path / "out"), "--timing-cells", "none", "--workers", "1"])
    assert not stale.exists()


@pytest.mark.slow
def test_a_cell_that_misses_the_kit_median_is_left_out_and_fails(tmp_path, monkeypatch):
    """inv_1's delays scaled by 1.5 after its sweep (this test's own change, made in the test):
    the cell is left out of the written library, stands in UNMET.md with its measured median,
    and the kit median gate and the library's cell check fail."""
    import pohit.timing.nldm as nldm
    real = nldm.characterise_cell

    def scaled(kit, cell, netlist, run_dir, **kw):
        ct = real(kit, cell, netlist, run_dir, **kw)
        if getattr(ct, "info", {}).get("netlist_kind") != "plain" and "plain" not in str(run_dir):
            for a in ct.arcs:
                for k in ("cell_rise", "cell_fall"):
                    a.tables[k] = a.tables[k] * 1.5
        return ct
    monkeypatch.setattr(nldm, "characterise_cell", scaled)
    out = tmp_path / "out"
    rc = main(["run", "--out", str(out), "--set-cells", "none", "--timing-cells", "inv_1", "--workers", "2"])
    assert rc == 1
    summary = json.loads((out / "sky130_fd_sc_hd" / "tt_025C_1v80" / "summary.json").read_text())
    g = summary["gates"]
    assert g["kit median (9)"]["passed"] is False and "inv_1 tables" in g["kit median (9)"]["detail"]
    assert g["the library holds every cell asked (5)"]["passed"] is False
    unmet = (out / "UNMET.md").read_text()
    row = [l for l in unmet.splitlines() if l.startswith("| timing of inv_1 |")]
    assert len(row) == 1 and "median" in row[0]
    median = float(row[0].split("median ")[-1].split("%")[0])
    assert 10.0 < median < 60.0


def test_unknown_cell_is_a_clear_error(tmp_path, capsys):
    assert main(["run", "--set-cells", "nocell_1", "--timing-cells", "none", "--out", str(tmp_path)]) == 2
    assert "nocell_1" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()
