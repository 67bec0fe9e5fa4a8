"""The output folder (pohit.outdir): a run is made beside the output and moved in at the end; only
files on Pohit's list are ever removed or replaced; the partial folder keeps its point store."""
import errno
import json
import os
import signal
import subprocess
import sys

import pytest

from checks_support import read_only
from pohit import outdir
from pohit.errors import Refused

CORNER = "sky130_fd_sc_hd/tt_025C_1v80"
OTHER = "sky130_fd_sc_hd/tt_100C_1v80"


def _write(root, rel, text="x"):
    p = root / rel
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


def _tree(root):
    return {p.relative_to(root).as_posix(): p.read_bytes() for p in sorted(root.rglob("*")) if p.is_file()}


def _earlier(out):
    """An earlier run's output of CORNER and of OTHER, on the list, and a user's files beside it."""
    ours = [f"{CORNER}/report.md", f"{CORNER}/old_cell.set.json", f"{OTHER}/report.md", "UNMET.md", "runs/a/deck.log"]
    for r in ours:
        _write(out, r, f"earlier {r}")
    _write(out, outdir.MANIFEST, "".join(f"{r}\n" for r in ours))
    _write(out, "notes.txt", "a user's notes")
    _write(out, f"{CORNER}/my_plot.pdf", "a user's plot")
    return ours


def _partial(out, files):
    held = outdir.begin(out, "pohit run (test)")
    for r in files:
        _write(held.path, r, f"new {r}")
    held.release()
    return held.path


def test_commit_replaces_only_listed_files_of_its_corner(tmp_path):
    out = tmp_path / "out"
    _earlier(out)
    new = [f"{CORNER}/report.md", f"{CORNER}/new_cell.set.json", "UNMET.md", "runs/b/deck.log"]
    part = _partial(out, new)
    moved, signalled = outdir.commit(part, out, CORNER)
    assert not signalled
    assert sorted(p.relative_to(out).as_posix() for p in moved) == sorted(new)
    t = _tree(out)
    for r in new:
        assert t[r] == f"new {r}".encode()
    assert f"{CORNER}/old_cell.set.json" not in t and "runs/a/deck.log" not in t     # the earlier run's, listed
    assert not (out / "runs" / "a").exists()                                         # its emptied folder too
    assert t[f"{OTHER}/report.md"] == f"earlier {OTHER}/report.md".encode()           # another corner's stays
    assert t["notes.txt"] == b"a user's notes" and t[f"{CORNER}/my_plot.pdf"] == b"a user's plot"
    assert set(outdir.read_manifest(out)) == set(new) | {f"{OTHER}/report.md"}
    assert not part.exists()


def test_commit_refuses_a_file_that_is_not_listed_and_moves_nothing(tmp_path):
    out = tmp_path / "out"
    _earlier(out)
    _write(out, f"{CORNER}/summary.json", "a file nobody listed")
    part = _partial(out, [f"{CORNER}/summary.json", f"{CORNER}/report.md"])
    before = _tree(out)
    with pytest.raises(outdir.CommitError, match="did not write"):
        outdir.commit(part, out, CORNER)
    assert _tree(out) == before
    assert (part / CORNER / "summary.json").is_file()


@pytest.mark.parametrize("fail_at", [1, 4, 7, 9])
def test_a_commit_that_fails_midway_puts_everything_back(tmp_path, monkeypatch, fail_at):
    """The k-th file move fails (EXDEV, as from a folder on another file system): the earlier
    output is back as it was, byte for byte, and the run is whole in its partial folder. Moves 1 to 4
    set the earlier run's files aside, 5 to 8 move this run's in, 9 replaces the list."""
    out = tmp_path / "out"
    _earlier(out)
    new = [f"{CORNER}/report.md", f"{CORNER}/new_cell.set.json", "UNMET.md", "runs/b/deck.log"]
    part = _partial(out, new)
    before, made = _tree(out), _tree(part)
    real, calls = os.replace, []

    def replace(a, b):
        calls.append((a, b))
        if len(calls) == fail_at:
            raise OSError(errno.EXDEV, "Invalid cross-device link", str(a))
        return real(a, b)
    monkeypatch.setattr(os, "replace", replace)
    with pytest.raises(outdir.CommitError, match=f"{out} is as it was and the run stays in"):
        outdir.commit(part, out, CORNER)
    monkeypatch.setattr(os, "replace", real)
    assert _tree(out) == before
    assert {k: v for k, v in _tree(part).items() if k != outdir.MARKER} == \
        {k: v for k, v in made.items() if k != outdir.MARKER}


def test_an_interrupt_during_a_commit_waits_for_it_and_is_reported(tmp_path, monkeypatch):
    out = tmp_path / "out"
    _earlier(out)
    part = _partial(out, [f"{CORNER}/report.md", "UNMET.md"])
    real, calls = os.replace, []
    handler = signal.getsignal(signal.SIGINT)

    def replace(a, b):
        calls.append(a)
        if len(calls) == 2:
            os.kill(os.getpid(), signal.SIGINT)          # Ctrl-C in the middle of the moves
        return real(a, b)
    monkeypatch.setattr(os, "replace", replace)
    moved, signalled = outdir.commit(part, out, CORNER)  # no KeyboardInterrupt out of it
    monkeypatch.setattr(os, "replace", real)
    assert signalled and len(moved) == 2 and not part.exists()
    assert (out / CORNER / "report.md").read_text() == f"new {CORNER}/report.md"
    assert signal.getsignal(signal.SIGINT) is handler                  # the caller's handler is back


@pytest.mark.parametrize("rel", [f"{CORNER}/report.md", f"{CORNER}/x.lib", f"{CORNER}/a.csv", "UNMET.md",
                                 "runs/extract/x.log", f"{CORNER}/c.set.json", f"{CORNER}/h.png"])
def test_preflight_refuses_an_unlisted_file_where_a_run_writes(tmp_path, rel):
    out = tmp_path / "out"
    _write(out, rel, "not Pohit's")
    with pytest.raises(Refused, match="did not write"):
        outdir.preflight(out, CORNER)


def test_preflight_lets_other_files_be(tmp_path):
    out = tmp_path / "out"
    _earlier(out)
    _write(out, f"{OTHER}/x.lib", "another corner's, not listed")      # not a place this corner's run writes
    outdir.preflight(out, CORNER)


def test_preflight_refuses_a_file_for_out(tmp_path):
    f = _write(tmp_path, "out", "a file")
    with pytest.raises(Refused, match="is a file"):
        outdir.preflight(f, CORNER)


def test_preflight_refuses_a_partial_folder_that_is_not_pohits(tmp_path):
    out = tmp_path / "out"
    _write(tmp_path, "out.partial/thing", "not Pohit's")
    with pytest.raises(Refused, match="not Pohit's"):
        outdir.preflight(out, CORNER)


def test_a_folder_another_run_holds_is_refused(tmp_path):
    """Another process holds the partial folder (its lock, as a running job does): the preflight
    and begin() refuse; once it has ended, the folder may be resumed."""
    out = tmp_path / "out"
    held = outdir.begin(out, "first")
    held.release()
    marker = outdir.partial_of(out) / outdir.MARKER
    code = ("import fcntl, os, sys, time\n"
            f"fd = os.open({str(marker)!r}, os.O_RDWR)\n"
            "fcntl.flock(fd, fcntl.LOCK_EX)\nprint('locked', flush=True)\nsys.stdin.read()\n")
    p = subprocess.Popen([sys.executable, "-c", code], stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    try:
        assert p.stdout.readline().strip() == "locked"
        with pytest.raises(Refused, match="another Pohit run is writing"):
            outdir.preflight(out, CORNER)
        with pytest.raises(Refused, match="another Pohit run is writing"):
            outdir.begin(out, "second")
    finally:
        p.stdin.close()
        p.wait()
    outdir.preflight(out, CORNER)
    outdir.begin(out, "third").release()


def test_two_runs_in_one_process_cannot_hold_one_folder(tmp_path):
    out = tmp_path / "out"
    held = outdir.begin(out, "first")
    try:
        with pytest.raises(Refused, match="another Pohit run is writing"):
            outdir.begin(out, "second")
    finally:
        held.release()


@pytest.mark.parametrize("out", ["/", "/tmp/.."])
def test_an_out_without_a_name_of_its_own_is_refused(out):
    with pytest.raises(Refused, match="name a folder of its own"):
        outdir.preflight(__import__("pathlib").Path(out), CORNER)


def test_an_out_on_another_file_system_is_refused(tmp_path, monkeypatch):
    """out is a mount point (its device differs from its parent's, where the partial run is made):
    a run could not be moved into it, so it is refused before it starts."""
    out = tmp_path / "out"
    out.mkdir()
    real = os.stat

    def stat(p, *a, **k):
        st = real(p, *a, **k)
        if os.fspath(p) == os.fspath(out):
            return os.stat_result((st.st_mode, st.st_ino, st.st_dev + 1) + tuple(st)[3:])
        return st
    monkeypatch.setattr(os, "stat", stat)
    with pytest.raises(Refused, match="on another file system"):
        outdir.preflight(out, CORNER)


def test_a_read_only_folder_inside_out_is_refused(tmp_path):
    """The commit removes the earlier run's files from out/runs/a: that folder must be writable too."""
    out = tmp_path / "out"
    _earlier(out)
    with read_only(out / "runs" / "a"):
        with pytest.raises(Refused, match="runs/a cannot be written"):
            outdir.preflight(out, CORNER)


def test_begin_keeps_the_point_store_and_empties_the_rest(tmp_path):
    out = tmp_path / "out"
    held = outdir.begin(out, "first")
    part = held.path
    held.release()
    assert not held.resumed
    _write(part, "runs/points/ab/abcd.json", "{}")
    _write(part, "runs/set/inv_1/deck.sp", "old")
    _write(part, f"{CORNER}/report.md", "old")
    _write(part, "UNMET.md", "old")
    held = outdir.begin(out, "second")
    held.release()
    assert held.path == part and held.resumed
    assert _tree(part) == {"runs/points/ab/abcd.json": b"{}", outdir.MARKER: (part / outdir.MARKER).read_bytes()}
    assert json.loads((part / outdir.MARKER).read_text())["pid"] == os.getpid()
