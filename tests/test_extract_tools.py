"""Stage 2's tools missing or silent: Magic not on PATH, Netgen that writes no report, and stale
outputs of an earlier run left in the run folder (a check that can't run fails; the house rules)."""
import shutil
import stat

import pytest

from pohit.extract import ExtractError, LvsError, extract_cell, lvs


def _fake_tool(bindir, name, body="exit 0\n"):
    """An executable `name` in bindir that runs `body` with /bin/sh (and writes nothing)."""
    bindir.mkdir(parents=True, exist_ok=True)
    p = bindir / name
    p.write_text("#!/bin/sh\n" + body)
    p.chmod(p.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    return p


def test_missing_magic_fails_naming_it(kit, tmp_path, monkeypatch):
    """PATH holds no magic: extract_cell raises ExtractError naming magic.
    Catches: _tool() returning a bare name or None instead of raising (subprocess would then
    raise FileNotFoundError/TypeError, not ExtractError), or a message that names another tool."""
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ExtractError, match="magic is not on PATH"):
        extract_cell(kit, "inv_1", tmp_path / "x")


def test_magic_that_extracts_nothing_fails(kit, tmp_path, monkeypatch):
    """A `magic` that exits 0, claims to extract and writes no netlist: ExtractError.
    Catches: trusting Magic's exit status alone (it is 0 here) instead of looking for the two
    netlists."""
    bindir = tmp_path / "bin"
    _fake_tool(bindir, "magic", 'echo "Extracting sky130_fd_sc_hd__inv_1 into sky130_fd_sc_hd__inv_1.ext:"\nexit 0\n')
    monkeypatch.setenv("PATH", str(bindir))
    with pytest.raises(ExtractError, match="did not extract"):
        extract_cell(kit, "inv_1", tmp_path / "x")


def test_magic_silent_over_stale_netlists_fails(extracted, kit, tmp_path, monkeypatch):
    """An earlier run's netlists sit in the run folder and `magic` (exit 0) writes nothing new:
    ExtractError, not the old netlists read as this run's.
    Catches: dropping the unlink of <cell>.lvs.spice / <cell>.rc.spice before the run."""
    ex = extracted("inv_1")
    run = tmp_path / "x"
    run.mkdir()
    shutil.copy(ex.lvs_netlist, run / ex.lvs_netlist.name)
    shutil.copy(ex.rc_netlist, run / ex.rc_netlist.name)
    bindir = tmp_path / "bin"
    _fake_tool(bindir, "magic", 'echo "Extracting sky130_fd_sc_hd__inv_1 into sky130_fd_sc_hd__inv_1.ext:"\nexit 0\n')
    monkeypatch.setenv("PATH", str(bindir))
    with pytest.raises(ExtractError, match="did not extract"):
        extract_cell(kit, "inv_1", run)


def test_netgen_that_writes_no_report_fails(extracted, kit, tmp_path, monkeypatch):
    """A `netgen` that exits 0 and writes nothing: LvsError (Netgen exits 0 on a mismatch too,
    so only its report decides).
    Catches: taking exit status 0 as a match, or returning without a report."""
    ex = extracted("inv_1")
    bindir = tmp_path / "bin"
    _fake_tool(bindir, "netgen")
    monkeypatch.setenv("PATH", str(bindir))
    with pytest.raises(LvsError, match="wrote no report"):
        lvs(kit, ex.lvs_netlist, "inv_1", tmp_path / "lvs")


def test_netgen_silent_over_stale_report_fails(extracted, kit, tmp_path, monkeypatch):
    """A matching report of an earlier run sits in the run folder and `netgen` (exit 0) writes
    nothing: LvsError, not the old 'Circuits match uniquely' read as this run's.
    Catches: dropping the unlink of <cell>.lvs.out before the run."""
    ex = extracted("inv_1")
    run = tmp_path / "lvs"
    run.mkdir()
    old = ex.lvs_netlist.parent / "sky130_fd_sc_hd__inv_1.lvs.out"
    assert "Circuits match uniquely" in old.read_text()
    shutil.copy(old, run / old.name)
    bindir = tmp_path / "bin"
    _fake_tool(bindir, "netgen")
    monkeypatch.setenv("PATH", str(bindir))
    with pytest.raises(LvsError, match="wrote no report"):
        lvs(kit, ex.lvs_netlist, "inv_1", run)
