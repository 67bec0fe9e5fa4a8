"""The main job as users run it, from a wheel.

A wheel built from this checkout is installed into a fresh venv and runs a small job from a folder
outside the checkout: SET of inv_1 and the timing of inv_1, nand2_1 and clkbuf_8 (an inverter, a
two-input gate and a buffer: the least library the specification, section 5, allows). It must
pass every check (exit 0) with one progress line per finished stage and cell.

The same job is then run into a folder that holds that complete output and a user's file, and
interrupted (SIGINT to its process group, as Ctrl-C on a terminal, twice) once its SET and its
first timing sweeps have kept their points: exit 130 with one line, the earlier output byte for
byte as it was. Run again, it reuses every kept point, SET's and the sweeps' alike, reruns none
(its processes run plus points reused equal the uninterrupted job's points), and writes a
Liberty and a .set.json byte-identical to the uninterrupted job's.

The uninterrupted job, and the run that resumes the interrupted one, read the point stores
tests/conftest.py's seed_points names (`--seed-points`; in CI the fixed sample's, which times the
same three cells); the run that is interrupted reads none: it must be running ngspice when the
interrupt comes.

The venv takes numpy, scipy and matplotlib from this test's own environment (a .pth line), so no
package registry is asked; the product's files come from the wheel alone.
"""
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from conftest import seed_points

REPO = Path(__file__).resolve().parents[1]
CORNER = Path("sky130_fd_sc_hd") / "tt_025C_1v80"
LIB = "pohit_sky130_fd_sc_hd__tt_025C_1v80.lib"
SET_JSON = "sky130_fd_sc_hd__inv_1.set.json"
JOB = ["--set-cells", "inv_1", "--timing-cells", "inv_1,nand2_1,clkbuf_8", "--workers", "2"]
KEPT_BEFORE_INTERRUPT = 62        # the interrupt comes once this many points are in the store: the DC
                                  # transfer of the three cells takes 6 (two decks each), SET of inv_1
                                  # 50, then the sweeps of inv_1 begin
POLLS = 6000                      # polls of the store (0.1 s apart) before the test gives up
PROGRESS = re.compile(r"^pohit: \[\s*\d+ s\] (?P<what>.+?): (?P<n>\d+) ngspice points \((?P<r>\d+) reused\); "
                      r"\d+ in the job so far(; .*)?$")


def _env():
    env = {k: v for k, v in os.environ.items() if k not in ("PYTHONPATH", "PYTHONHOME", "VIRTUAL_ENV")}
    env["MPLCONFIGDIR"] = env.get("MPLCONFIGDIR") or "/tmp/pohit-mpl"
    return env


def _run(cmd, **kw):
    r = subprocess.run([str(c) for c in cmd], capture_output=True, text=True, env=_env(), **kw)
    assert r.returncode == 0, f"{cmd} exited {r.returncode}:\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}"
    return r


@pytest.fixture(scope="module")
def installed(tmp_path_factory):
    """The `pohit` command of a venv that holds this checkout's wheel."""
    root = tmp_path_factory.mktemp("installed")
    src, dist = root / "src", root / "dist"
    # built from a copy of what the wheel is made of, so that the build writes nothing into the checkout
    shutil.copytree(REPO / "pohit", src / "pohit", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(REPO / "pyproject.toml", src / "pyproject.toml")
    _run([sys.executable, "-m", "pip", "wheel", "--no-deps", "--no-build-isolation", "-q", "-w", dist, src])
    (wheel,) = dist.glob("pohit-*.whl")
    venv = root / "venv"
    _run([sys.executable, "-m", "venv", venv])
    (site,) = (venv / "lib").glob("python*/site-packages")
    deps = [p for p in sys.path if p.endswith("site-packages") and Path(p).is_dir()]
    (site / "pohit_test_deps.pth").write_text("".join(f"{p}\n" for p in deps))
    _run([venv / "bin" / "python", "-m", "pip", "install", "-q", "--no-deps", "--no-index", wheel])
    r = _run([venv / "bin" / "python", "-c", "import pohit, pohit.checks as c; print(pohit.__file__); "
              "print(c.REFERENCE_DECKS)"], cwd=root)
    pkg, decks = r.stdout.split()
    assert Path(pkg).is_relative_to(site) and Path(decks).is_relative_to(site), r.stdout
    assert sorted(p.name for p in Path(decks).glob("*.sp")) == sorted(
        p.name for p in (REPO / "pohit" / "reference_decks").glob("*.sp"))
    return venv / "bin" / "pohit"


@pytest.fixture(scope="module")
def job_a(installed, tmp_path_factory):
    """The small job, uninterrupted, by the installed command, from outside the checkout. It reads
    the point stores tests/conftest.py's seed_points names (`--seed-points`; in CI the fixed
    sample's, which times the same three cells): a deck found there is answered from it and counted
    as reused, every other runs. The interrupted job below reads none: it must run ngspice."""
    root = tmp_path_factory.mktemp("job_a")
    seeds = [x for s in seed_points() for x in ("--seed-points", str(s))]
    r = subprocess.run([str(installed), "run", "--out", str(root / "out"), *JOB, *seeds], cwd=root,
                       capture_output=True, text=True, env=_env())
    return root / "out", r


def _tree(root: Path) -> dict:
    return {p.relative_to(root).as_posix(): p.read_bytes() for p in sorted(root.rglob("*")) if p.is_file()}


def _facts(out: Path) -> dict:
    return json.loads((out / CORNER / "summary.json").read_text())["facts"]


def test_the_installed_wheel_runs_a_small_job(job_a):
    out, r = job_a
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    summary = json.loads((out / CORNER / "summary.json").read_text())
    assert summary["gates"] and all(g["passed"] for g in summary["gates"].values())
    # the Yosys design and the timed paths are the ones the written cells make
    assert not any(k.startswith("Yosys maps mux_nor_aoi") for k in summary["gates"])
    paths = summary["gates"]["timed paths (9)"]["detail"]
    assert sorted(re.findall(r"(?:^|; )(\w+) (?:rise|fall):", paths)) == ["chain", "chain", "inv_buf", "inv_buf"], paths
    assert (out / CORNER / LIB).is_file() and (out / CORNER / SET_JSON).is_file()
    # the package ran from the venv, not from this checkout
    assert "at commit unknown (not a git checkout)" in (out / CORNER / "report.md").read_text()
    assert not out.with_name("out.partial").exists()


def test_progress_is_one_line_per_finished_stage_and_cell(job_a):
    out, r = job_a
    lines = r.stderr.splitlines()
    whats = []
    for line in lines:
        m = PROGRESS.match(line)
        assert m, f"not a progress line: {line!r}"
        whats.append(m.group("what"))
    cells = ("inv_1", "nand2_1", "clkbuf_8")
    want = ([f"extraction and LVS {c} (cell {k} of 3)" for k, c in enumerate(cells, 1)]
            + ["SET inv_1 (cell 1 of 1)"]
            + [f"timing sweeps {c} (cell {k} of 3)" for k, c in enumerate(cells, 1)]
            + [f"unseen points {c} (cell {k} of 3)" for k, c in enumerate(cells, 1)])
    assert whats[:len(want)] == want
    for k, c in enumerate(cells, 1):
        assert f"timing sweeps on the kit's plain netlist {c} (cell {k} of 3)" in whats
    for g in ("OpenSTA reads the library (6.2)", "Yosys maps adder2 (6.3)", "kit median (9)", "unseen points (9)",
              "timed paths (9)", "kit median, plain netlists (9)"):
        assert g in whats
    assert whats[-1] == "written"
    points = sum(int(PROGRESS.match(l).group("n")) for l in lines)
    facts = _facts(out)
    assert points == facts["ngspice_points_run"] + facts["ngspice_points_reused"] > 100


def test_interrupt_then_resume_reruns_no_finished_point(installed, job_a, tmp_path):
    out_a, ra = job_a
    assert ra.returncode == 0, ra.stderr[-3000:]
    out = tmp_path / "out"
    shutil.copytree(out_a, out, symlinks=True)          # an earlier, complete output of the same job
    (out / "notes.txt").write_text("a user's notes")
    before = _tree(out)
    part = out.with_name("out.partial")
    store = part / "runs" / "points"
    cmd = [str(installed), "run", "--out", str(out), *JOB]
    p = subprocess.Popen(cmd, cwd=tmp_path, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, env=_env(),
                         start_new_session=True)
    try:
        for _ in range(POLLS):
            if p.poll() is not None or (store.is_dir() and len(list(store.rglob("*.json"))) >= KEPT_BEFORE_INTERRUPT):
                break
            time.sleep(0.1)
        assert p.poll() is None, "the job ended before it could be interrupted"
        os.killpg(p.pid, signal.SIGINT)                  # Ctrl-C: the whole process group
        os.killpg(p.pid, signal.SIGINT)                  # and again, at once, as an impatient user does
        _, err = p.communicate()
    finally:
        if p.poll() is None:
            p.kill()
            p.wait()
    assert p.returncode == 130, err[-3000:]
    said = [l for l in err.splitlines() if not PROGRESS.match(l)]
    assert len(said) == 1 and said[0].startswith(f"pohit: interrupted; {out} is as it was") and str(part) in said[0]
    assert "Traceback" not in err
    assert _tree(out) == before                          # the earlier output, byte for byte
    kept = {q.stem for q in store.rglob("*.json")}
    assert len(kept) >= KEPT_BEFORE_INTERRUPT

    # the same command resumes it; it also reads the seed stores the uninterrupted job read (in CI the
    # fixed sample's): a deck of neither store runs
    seeds = [x for s in seed_points() for x in ("--seed-points", str(s))]
    r = subprocess.run(cmd + seeds, cwd=tmp_path, capture_output=True, text=True, env=_env())
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    facts, facts_a = _facts(out), _facts(out_a)
    assert facts["resumed_an_unfinished_run"] is True and facts_a["resumed_an_unfinished_run"] is False
    reused = {q: q.read_text().split()[0] for q in (out / "runs").rglob("*.reused")}
    # every kept point answered from the store, none run again (a kept point run again would be
    # counted as run, not reused); without seed stores the reused are exactly the kept
    assert kept <= set(reused.values()) and facts["ngspice_points_reused"] == len(reused)
    if not seeds:
        assert set(reused.values()) == kept and len(reused) == len(kept)
    for stage in ("set", "timing"):                      # SET's points and the sweeps' were both reused
        assert any(q.is_relative_to(out / "runs" / stage) for q in reused), stage
    # the job's decks: the uninterrupted job ran them or read them from a seed store (job_a)
    decks_a = facts_a["ngspice_points_run"] + facts_a["ngspice_points_reused"]
    assert facts["ngspice_points_run"] + facts["ngspice_points_reused"] == decks_a
    assert len(list((out / "runs").rglob("*.ngspice_s"))) == facts["ngspice_points_run"]
    assert len(list((out / "runs" / "points").rglob("*.json"))) == len(list((out_a / "runs" / "points").rglob("*.json")))
    for f in (LIB, SET_JSON):
        assert (out / CORNER / f).read_bytes() == (out_a / CORNER / f).read_bytes(), f
    assert (out / "notes.txt").read_text() == "a user's notes"
    assert not part.exists()
