"""The `pohit` command: the preflight refuses a job that cannot run before anything is deleted or
run (exit 2), with one line, and the earlier output stays byte for byte; a failed check is exit 1
with the run in place; an internal error is exit 3 with the earlier output as it was and the
traceback kept in the run folder. (Interrupt and resume, exit 130 and exit 0: test_installed.py.)"""
import json
import os
import shutil
import subprocess
import sys
from contextlib import contextmanager

import pytest

from pohit import flow, outdir, provenance
from pohit.checks import CheckError
from pohit.cli import main
from pohit.stages import report as report_stage
from pohit.stages import set_stage

from checks_support import read_only

CORNER = "sky130_fd_sc_hd/tt_025C_1v80"


def _earlier(out):
    """An earlier run's output (on Pohit's list) and a user's files beside it."""
    ours = {f"{CORNER}/report.md": "earlier report", f"{CORNER}/sky130_fd_sc_hd__nand2_1.set.json": "{}",
            f"{CORNER}/pohit_sky130_fd_sc_hd__tt_025C_1v80.lib": "library (x) {}", "UNMET.md": "earlier list",
            "runs/extract/nand2_1/magic.log": "log"}
    for r, text in ours.items():
        (out / r).parent.mkdir(parents=True, exist_ok=True)
        (out / r).write_text(text)
    (out / outdir.MANIFEST).write_text("".join(f"{r}\n" for r in sorted(ours)))
    (out / "notes.txt").write_text("a user's notes")
    (out / CORNER / "my_plot.pdf").write_text("a user's plot")
    return ours


def _tree(root):
    return {p.relative_to(root).as_posix(): (p.read_bytes() if p.is_file() else None)
            for p in sorted(root.rglob("*"))}


def _one_line(err: str) -> str:
    lines = [l for l in err.splitlines() if l.strip()]
    assert len(lines) == 1, err
    assert "Traceback" not in err
    return lines[0]


REFUSALS = {
    "wrong kit": (["--kit", "nokit"], "nokit"),
    "corner the kit lacks": (["--corner", "tt_033C_1v80"], "reference Liberty missing"),
    "corner not built": (["--corner", "ss_100C_1v60"], "corner ss_100C_1v60 of sky130A is not built yet"),
    "cell the kit lacks": (["--set-cells", "nocell_1", "--timing-cells", "none"], "nocell_1"),
    "SET cell without a reference deck": (["--set-cells", "nand2_1", "--timing-cells", "none"],
                                          "SET of nand2_1: no separately written reference deck"),
    "timing cells without a two-input gate and a buffer": (["--set-cells", "none", "--timing-cells", "inv_1,nor3_2"],
                                                            "lack two-input gate and buffer"),
    "timing cells without an inverter": (["--set-cells", "none", "--timing-cells", "nand2_1,clkbuf_8"],
                                         "lack inverter"),
    "an exclusive-or is no two-input gate": (["--set-cells", "none", "--timing-cells", "inv_1,xor2_1,clkbuf_8"],
                                             "lack two-input gate"),
    "cells that make no timed path": (["--set-cells", "none", "--timing-cells", "inv_2,nand2_1,buf_1"],
                                      "no timed path is made of the timing cells"),
    "out without a name of its own": (["--out", "/"], "name a folder of its own"),
    "nothing asked": (["--set-cells", "none", "--timing-cells", "none"], "nothing to run"),
    "no worker": (["--workers", "0"], "--workers 0"),
    "workers not a number": (["--workers", "two"], "invalid int value"),
    # ihp-sg13g2 (the specification, section 2.4): refused as sky130A's are
    "ihp-sg13g2 corner not built": (["--kit", "ihp-sg13g2", "--corner", "slow_1p08V_125C"],
                                    "corner slow_1p08V_125C of ihp-sg13g2 is not built yet"),
    "ihp-sg13g2 given a corner of sky130A's form": (["--kit", "ihp-sg13g2", "--corner", "tt_025C_1v80"],
                                                    "is not of ihp-sg13g2's form"),
    "ihp-sg13g2 cell the kit lacks": (["--kit", "ihp-sg13g2", "--set-cells", "nocell_1"], "nocell_1"),
    "ihp-sg13g2 SET cell without a reference deck": (["--kit", "ihp-sg13g2", "--set-cells", "nand2_1"],
                                                     "SET of nand2_1: no separately written reference deck"),
    "ihp-sg13g2 timing, not built yet": (["--kit", "ihp-sg13g2", "--timing-cells", "inv_1"],
                                         "timing of sg13g2_stdcell (ihp-sg13g2) is not built yet"),
    "a seed store that is no folder": (["--set-cells", "inv_1", "--timing-cells", "none", "--seed-points",
                                        "/tmp/pohit-no-such-seed/points"], "--seed-points /tmp/pohit-no-such-seed/points: no such folder"),
}


@pytest.mark.parametrize("args, says", REFUSALS.values(), ids=REFUSALS.keys())
def test_refused_before_anything_is_touched(tmp_path, capsys, args, says):
    out = tmp_path / "out"
    _earlier(out)
    before = _tree(tmp_path)
    with pytest.raises(SystemExit) if "two" in args else _nothing() as e:
        rc = main(["run", "--out", str(out)] + args)    # a second --out, where one is given, wins
    rc = e.value.code if "two" in args else rc
    assert rc == 2
    assert says in _one_line(capsys.readouterr().err)
    assert _tree(tmp_path) == before                   # no partial folder either


@contextmanager
def _nothing():
    yield None


@pytest.mark.parametrize("cells", ["inv_1", "inv_2,nand2_1,buf_1"])
def test_timing_refusal_cites_the_specification(tmp_path, capsys, cells):
    assert main(["run", "--out", str(tmp_path / "out"), "--set-cells", "none", "--timing-cells", cells]) == 2
    line = _one_line(capsys.readouterr().err)
    assert "section 5" in line and "inverter, a two-input gate and a buffer" in line


@pytest.mark.parametrize("name", ["my out", "out;x", "out{1}", "out$x"])
def test_an_out_path_the_tools_cannot_take_is_refused(tmp_path, capsys, name):
    assert main(["run", "--out", str(tmp_path / name), "--set-cells", "inv_1", "--timing-cells", "none"]) == 2
    assert "which the Magic, Yosys and OpenSTA scripts of the run cannot take" in _one_line(capsys.readouterr().err)
    assert list(tmp_path.iterdir()) == []


def _path_without(tmp_path, *gone):
    """A PATH of links to every tool Pohit runs but `gone`."""
    b = tmp_path / "bin"
    b.mkdir()
    for t in ("ngspice", "magic", "netgen", "sta", "yosys", "git"):
        if t not in gone and shutil.which(t):
            (b / t).symlink_to(shutil.which(t))
    return str(b)


@pytest.mark.parametrize("gone, args, says", [
    ("ngspice", ["--timing-cells", "none"], "ngspice (needed by SET)"),
    ("yosys", ["--set-cells", "none", "--timing-cells", "inv_1,nand2_1,clkbuf_8"], "yosys (needed by timing"),
    ("magic", ["--timing-cells", "none"], "magic (needed by extraction and LVS)"),
    ("netgen", ["--set-cells", "inv_1", "--timing-cells", "none"], "netgen"),
    ("sta", ["--set-cells", "none", "--timing-cells", "inv_1,nand2_1,clkbuf_8"], "sta (needed by timing"),
])
def test_missing_tool_is_refused(tmp_path, monkeypatch, capsys, gone, args, says):
    out = tmp_path / "out"
    _earlier(out)
    before = _tree(out)
    monkeypatch.setenv("PATH", _path_without(tmp_path, gone))
    assert main(["run", "--out", str(out)] + args) == 2
    line = _one_line(capsys.readouterr().err)
    assert line.startswith("pohit: not on PATH: ") and says in line
    assert _tree(out) == before and not outdir.partial_of(out).exists()


def test_set_alone_does_not_need_sta_or_yosys(tmp_path, monkeypatch):
    from pohit.preflight import missing_tools
    monkeypatch.setenv("PATH", _path_without(tmp_path, "sta", "yosys"))
    assert missing_tools(["inv_1"], []) == {}
    assert set(missing_tools(["inv_1"], ["inv_1"])) == {"sta", "yosys"}


def test_out_that_is_a_file_is_refused(tmp_path, capsys):
    f = tmp_path / "out"
    f.write_text("a file of the user's")
    assert main(["run", "--out", str(f)]) == 2
    assert "is a file, not a folder" in _one_line(capsys.readouterr().err)
    assert f.read_text() == "a file of the user's" and not outdir.partial_of(f).exists()


def test_read_only_out_is_refused(tmp_path, capsys):
    out = tmp_path / "out"
    _earlier(out)
    before = _tree(tmp_path)
    with read_only(out):
        assert main(["run", "--out", str(out)]) == 2
    line = _one_line(capsys.readouterr().err)
    assert line.startswith(f"pohit: --out {out} cannot be written")
    assert _tree(tmp_path) == before


def test_read_only_folder_around_out_is_refused(tmp_path, capsys):
    """out does not exist yet and the folder that would hold it and its partial run is read-only."""
    parent = tmp_path / "p"
    parent.mkdir()
    with read_only(parent):
        assert main(["run", "--out", str(parent / "out")]) == 2
    assert "cannot be written" in _one_line(capsys.readouterr().err)
    assert list(parent.iterdir()) == []


def test_a_file_pohit_did_not_write_is_never_replaced(tmp_path, capsys):
    """report.md in the corner folder with no list of Pohit's files (a user's, or an older run's):
    refused, nothing touched."""
    out = tmp_path / "out"
    (out / CORNER).mkdir(parents=True)
    (out / CORNER / "report.md").write_text("mine")
    before = _tree(tmp_path)
    assert main(["run", "--out", str(out)]) == 2
    assert "did not write" in _one_line(capsys.readouterr().err)
    assert _tree(tmp_path) == before


def _fail_set(monkeypatch, exc):
    import pohit.set.characterise as ch

    def boom(*a, **k):
        raise exc
    monkeypatch.setattr(ch, "characterise_cell", boom)


def _inv_1_set(out) -> int:
    """The job: SET of inv_1 into `out`, one worker."""
    return main(["run", "--out", str(out), "--set-cells", "inv_1", "--timing-cells", "none", "--workers", "1"])


def _said(capsys) -> list:
    """What the command said on stderr besides its progress lines."""
    return [l for l in capsys.readouterr().err.splitlines() if not l.startswith("pohit: [")]


def _over_earlier(tmp_path, run):
    """`run(out)` into an out that holds an earlier output: (out, its tree before, exit code)."""
    out = tmp_path / "out"
    _earlier(out)
    before = _tree(out)
    return out, before, run(out)


def _set_stage(monkeypatch, passed: bool):
    """The SET stage replaced by one that records a check (passed or failed, planted by the test)
    and makes nothing else: the run is complete once inv_1's LVS has run."""
    def stage(kit, cells, out_dir, runs, extracted, res, **kw):
        res.gate("planted check", passed, "planted by the test")
    monkeypatch.setattr(set_stage, "run_set", stage)


def test_a_failed_check_is_exit_1_and_the_run_moves_in(tmp_path, monkeypatch, capsys):
    """Every product was made and a check failed: exit 1, the run is moved into out with its
    report, summary and UNMET.md; the earlier run's listed files are replaced, the user's files
    stay, and the list names this run's files."""
    out = tmp_path / "out"
    ours = _earlier(out)
    _set_stage(monkeypatch, passed=False)
    rc = _inv_1_set(out)
    assert rc == 1
    err = capsys.readouterr().err
    assert "pohit: 1 checks failed: planted check" in err and "Traceback" not in err
    d = out / CORNER
    summary = json.loads((d / "summary.json").read_text())
    assert summary["gates"]["LVS inv_1"]["passed"] is True
    assert summary["gates"]["planted check"] == {"passed": False, "detail": "planted by the test"}
    assert "FAIL" in (d / "report.md").read_text() and "planted check" in (out / "UNMET.md").read_text()
    for r in ours:
        if r not in (f"{CORNER}/report.md", "UNMET.md"):
            assert not (out / r).exists(), r                  # the earlier run's, on the list: replaced
    assert (out / "notes.txt").read_text() == "a user's notes"
    assert (d / "my_plot.pdf").read_text() == "a user's plot"
    listed = outdir.read_manifest(out)
    assert f"{CORNER}/summary.json" in listed and "notes.txt" not in listed and f"{CORNER}/my_plot.pdf" not in listed
    assert (out / "runs" / "extract" / "inv_1" / "sky130_fd_sc_hd__inv_1.rc.spice").is_file()
    assert not outdir.partial_of(out).exists()


def test_every_check_passing_is_exit_0(tmp_path, monkeypatch, capsys):
    out = tmp_path / "out"
    _set_stage(monkeypatch, passed=True)
    assert _inv_1_set(out) == 0
    assert (out / CORNER / "report.md").is_file() and not outdir.partial_of(out).exists()


def test_a_run_that_did_not_make_all_it_was_asked_stays_partial(tmp_path, monkeypatch, capsys):
    """SET of inv_1 does not run (an error raised in the test, after the preflight): exit 1, the
    earlier output byte for byte as it was, the run with its report in out.partial."""
    _fail_set(monkeypatch, CheckError("planted by the test"))
    out, before, rc = _over_earlier(tmp_path, _inv_1_set)
    assert rc == 1
    said = _said(capsys)
    part = outdir.partial_of(out)
    assert said == [f"pohit: 1 checks failed: SET of inv_1 ran; the run was not moved into place: it stays in "
                    f"{part} and {out} is as it was"]
    assert _tree(out) == before
    summary = json.loads((part / CORNER / "summary.json").read_text())
    assert summary["gates"]["SET of inv_1 ran"] == {"passed": False, "detail": "CheckError: planted by the test"}
    assert "SET of inv_1 ran" in (part / "UNMET.md").read_text()


def test_a_run_that_cannot_be_moved_in_stays_partial(tmp_path, monkeypatch, capsys):
    _set_stage(monkeypatch, passed=True)

    def refuse(part, out_, corner_dir):
        raise outdir.CommitError("planted by the test")
    monkeypatch.setattr(outdir, "commit", refuse)
    out, before, rc = _over_earlier(tmp_path, _inv_1_set)
    assert rc == 1
    said = _said(capsys)
    assert len(said) == 1 and said[0].startswith("pohit: 1 checks failed: output moved into place")
    assert _tree(out) == before and (outdir.partial_of(out) / CORNER / "report.md").is_file()


def test_an_internal_error_is_exit_3_and_keeps_the_earlier_output(tmp_path, monkeypatch, capsys):
    _fail_set(monkeypatch, ZeroDivisionError("planted by the test"))
    out, before, rc = _over_earlier(tmp_path, _inv_1_set)
    assert rc == 3
    line = _said(capsys)
    assert len(line) == 1 and "internal error in SET of inv_1 ran" in line[0] and "Traceback" not in line[0]
    assert _tree(out) == before
    part = outdir.partial_of(out)
    log = part / "runs" / "pohit-error.log"
    assert str(log) in line[0]
    assert "Traceback" in log.read_text() and "ZeroDivisionError: planted by the test" in log.read_text()
    assert (part / CORNER / "report.md").is_file()          # what was computed is kept, in the partial run


def test_an_internal_error_outside_the_stages_is_exit_3(tmp_path, monkeypatch, capsys):
    def boom(*a, **k):
        raise KeyError("planted by the test")
    monkeypatch.setattr(report_stage, "write_report", boom)
    _fail_set(monkeypatch, CheckError("quick"))
    out, before, rc = _over_earlier(tmp_path, _inv_1_set)
    assert rc == 3
    line = _one_line("\n".join(_said(capsys)))
    assert "internal error: KeyError" in line
    log = outdir.partial_of(out) / "runs" / "pohit-error.log"
    assert str(log) in line and "KeyError: 'planted by the test'" in log.read_text()
    assert _tree(out) == before


def test_console_script_help():
    r = subprocess.run([sys.executable, "-m", "pohit.cli", "run", "--help"], capture_output=True, text=True)
    assert r.returncode == 0 and "--timing-cells" in r.stdout and "130 interrupted" in " ".join(r.stdout.split())


def test_preflight_chooses_the_paths_the_cells_make(kit):
    from pohit.preflight import check
    from pohit.checks import path
    p = check("sky130A", "tt_025C_1v80", "/tmp/pohit-preflight-unused", [], ["inv_1", "nand2_1", "clkbuf_8"], 1)
    assert [s.name for s in p.paths] == ["chain", "inv_buf"]
    assert p.kinds == {"inv_1": "inverter", "nand2_1": "two-input gate", "clkbuf_8": "buffer"}
    full = check("sky130A", "tt_025C_1v80", "/tmp/pohit-preflight-unused", [], flow.DEFAULT_TIMING_CELLS, 1)
    assert full.paths == path.PATHS
    assert full.kinds["nor3_2"] is None and full.kinds["fa_1"] is None


def test_a_cell_that_misses_the_kit_median_is_left_out_and_fails(tmp_path, monkeypatch, kit, extracted):
    """inv_1's delays scaled by 1.5 after its sweep (this test's own change, made in the test):
    the cell is left out of the written library, stands in UNMET.md with its measured median,
    and the kit median gate and the library's cell check fail. (run_timing on inv_1 alone: every
    cell asked is left out, so no library is written and its checks do not run.)"""
    import pohit.timing.nldm as nldm
    real = nldm.characterise_cell

    def scaled(kit, cell, netlist, run_dir, **kw):
        ct = real(kit, cell, netlist, run_dir, **kw)
        for a in ct.arcs:
            for k in ("cell_rise", "cell_fall"):
                a.tables[k] = a.tables[k] * 1.5
        return ct
    monkeypatch.setattr(nldm, "characterise_cell", scaled)
    res = flow.Outcome()
    out_dir, runs = tmp_path / "lib", tmp_path / "runs"
    out_dir.mkdir()
    lib = flow.run_timing(kit, ["inv_1"], out_dir, runs, {"inv_1": extracted("inv_1")}, res, 2)
    assert lib is None
    g = res.gates
    assert g["kit median (9)"]["passed"] is False and "inv_1 tables" in g["kit median (9)"]["detail"]
    assert g["the library holds every cell asked (5)"]["passed"] is False
    rows = [r for r in res.unmet if r.item == "timing of inv_1"]
    assert len(rows) == 1 and "NOT on the known-miss list" in rows[0].reason
    median = float(rows[0].measured.split("median ")[-1].split("%")[0])
    assert 10.0 < median < 60.0


def test_the_commit_named_is_the_checkout_the_package_runs_from(tmp_path):
    """A package installed into a venv inside a clone (site-packages below the clone's top folder)
    does not run the clone's commit: only a checkout's own top folder names one."""
    repo = provenance.CHECKOUT
    head = subprocess.run(["git", "-C", str(repo), "rev-parse", "--short=12", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()
    assert provenance.git_commit(repo).split("+")[0] == head
    assert provenance.git_commit(repo / "pohit") == "unknown (not a git checkout)"
    assert provenance.git_commit(tmp_path) == "unknown (not a git checkout)"


def _logic(inputs, function):
    from pohit.timing.arcs import CellLogic, parse_function
    return CellLogic(cell="c", inputs=list(inputs), outputs={"Y": parse_function(function)}, arcs=[])


@pytest.mark.parametrize("inputs, function, kind", [
    (["A"], "!A", "inverter"),
    (["A"], "A", "buffer"),
    (["A", "B"], "!(A&B)", "two-input gate"),
    (["A", "B"], "(A|B)", "two-input gate"),
    (["A", "B"], "(A&!B)", "two-input gate"),          # unate in each input, the one negative
    (["A", "B"], "(A^B)", None),                       # binate in both: just past, on the other side
    (["A", "B"], "!(A^B)", None),
    (["A", "B"], "!A", None),                          # two pins, but a function of one
    (["A", "B", "C"], "!(A&B&C)", None),
])
def test_cell_kind_on_both_sides(inputs, function, kind):
    from pohit.preflight import cell_kind
    assert cell_kind(_logic(inputs, function)) == kind


def test_a_cell_of_two_outputs_is_no_kind():
    from pohit.preflight import cell_kind
    from pohit.timing.arcs import CellLogic, parse_function
    two = CellLogic(cell="c", inputs=["A"], outputs={"Y": parse_function("!A"), "Z": parse_function("A")}, arcs=[])
    assert cell_kind(two) is None


@pytest.mark.parametrize("path, bad", [("/tmp/out", []), ("/tmp/my out", [" "]), ("/tmp/o;x", [";"]),
                                       ("/tmp/o{1}", ["{", "}"]), ("/tmp/o$x", ["$"]), ('/tmp/o"', ['"']),
                                       ("/tmp/o[1]", ["[", "]"]), ("/tmp/o\\x", ["\\"]), ("/tmp/o\tx", ["\t"])])
def test_one_rule_for_paths_the_tools_cannot_take(path, bad):
    from pohit.checks import unsafe_in_path
    from pohit.checks.yosys import _path
    assert unsafe_in_path(path) == sorted(bad)
    if bad:
        with pytest.raises(CheckError, match="not usable in a yosys script"):
            _path(path)
    else:
        assert _path(path) == path
