"""The output folder (pohit.outdir): a run is made beside the output and moved in at the end; only
files on Pohit's list are ever removed or replaced; the partial folder keeps its point store."""
import json
import os

import pytest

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
    part, resumed = outdir.begin(out, "pohit run (test)")
    for r in files:
        _write(part, r, f"new {r}")
    return part


def test_commit_replaces_only_listed_files_of_its_corner(tmp_path):
    out = tmp_path / "out"
    _earlier(out)
    new = [f"{CORNER}/report.md", f"{CORNER}/new_cell.set.json", "UNMET.md", "runs/b/deck.log"]
    part = _partial(out, new)
    moved = outdir.commit(part, out, CORNER)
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
    with pytest.raises(Refused, match="did not write"):
        outdir.commit(part, out, CORNER)
    assert _tree(out) == before
    assert (part / CORNER / "summary.json").is_file()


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
    _write(tmp_path, "out.partial/thing", "someone's")
    with pytest.raises(Refused, match="not Pohit's"):
        outdir.preflight(out, CORNER)


def test_preflight_refuses_while_another_run_writes(tmp_path):
    import socket
    import subprocess
    out = tmp_path / "out"
    part = outdir.partial_of(out)
    part.mkdir()
    p = subprocess.Popen(["sleep", "30"])
    try:
        (part / outdir.MARKER).write_text(json.dumps({"pid": p.pid, "host": socket.gethostname()}))
        with pytest.raises(Refused, match=f"pid {p.pid}"):
            outdir.preflight(out, CORNER)
    finally:
        p.kill()
        p.wait()
    outdir.preflight(out, CORNER)                     # that run has ended: its folder may be resumed


def test_begin_keeps_the_point_store_and_empties_the_rest(tmp_path):
    out = tmp_path / "out"
    part, resumed = outdir.begin(out, "first")
    assert not resumed
    _write(part, "runs/points/ab/abcd.json", "{}")
    _write(part, "runs/set/inv_1/deck.sp", "old")
    _write(part, f"{CORNER}/report.md", "old")
    _write(part, "UNMET.md", "old")
    part2, resumed = outdir.begin(out, "second")
    assert part2 == part and resumed
    assert _tree(part) == {"runs/points/ab/abcd.json": b"{}", outdir.MARKER: (part / outdir.MARKER).read_bytes()}
    assert json.loads((part / outdir.MARKER).read_text())["pid"] == os.getpid()
