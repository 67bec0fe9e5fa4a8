"""Run ngspice in batch mode in a run folder and parse what its .measure / meas lines print.

One ngspice process per call, one thread (`set num_threads=1` in the run folder's .spiceinit),
no time limit in seconds. A deck may hold many points (an alterparam/reset loop); each point
starts with an `echo "@@POINT <label>"` line, and the measures printed after it belong to it.

Anything this module cannot account for raises SpiceError: a non-zero exit, an ngspice error
line, a measure line whose value does not parse, an expected measure that is missing, or a
measure that failed where the caller did not allow it.

The point store (use_store): while a job runs, every ngspice process that ends with exit 0 is
kept in the store, keyed by its deck's text with each included file named by its contents, not
its path (keyed_text), the .spiceinit and ngspice's path and version, and a deck whose key is
there is not run again: its kept output is parsed as if ngspice had just printed it. A rerun of
an interrupted job thus recomputes no finished point; seed stores (other runs' stores, read only)
answer a deck the store lacks. counts() says how many processes a job ran and how many it reused.

Interrupts: abort() stops every running ngspice process (each runs in a session of its own, so a
Ctrl-C on the terminal reaches only Pohit, which then stops them) and makes every later call
raise Interrupted; a process stopped so is never kept in the store.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from .errors import PohitError

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

_MEAS = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)(?:\s+(?:targ|trig|at|from|to)\s*=.*)?\s*$")
_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)\s.*failed!\s*$", re.I)
_POINT = re.compile(r"^@@POINT\s+(\S+)\s*$")
_ERROR = re.compile(r"^\s*(Error|ERROR|[Ff]atal)\b|.*(no such command available|unknown command|Expression err|Undefined parameter)")
_MEAS_ERROR = re.compile(r"^\s*Error: measure\s")
# Errors ngspice prints about a measure whose result Pohit then reads as failed, and the note
# it prints when `$&name` of a failed measure is echoed.
_BENIGN_ERROR = re.compile(r"^\s*Error: (measure\s|&\w+: no such variable)")


class SpiceError(PohitError):
    """ngspice did not give a result this module can account for."""


class MeasureFailed(SpiceError):
    """A measure the caller needs came out 'failed'."""


@dataclass
class SpiceResult:
    points: list[tuple[str, dict]]          # (label, {measure: float or None for failed})
    stdout: str
    run_dir: Path
    extra: dict = field(default_factory=dict)

    def only(self) -> dict:
        if len(self.points) != 1:
            raise SpiceError(f"expected one point, got {len(self.points)} in {self.run_dir}")
        return self.points[0][1]


def ngspice_path() -> str:
    p = shutil.which("ngspice")
    if not p:
        raise SpiceError("ngspice is not on PATH")
    return p


def parse_output(text: str, expect: tuple[str, ...] | list[str] = (), allow_failed=()) -> list[tuple[str, dict]]:
    """Parse ngspice's printed output into points of measures.

    Names are lower-cased as ngspice prints them. `expect` lists the measures every point must
    hold; `allow_failed` those that may come out failed (returned as None)."""
    expect = [e.lower() for e in expect]
    allow = {a.lower() for a in allow_failed}
    points: list[tuple[str, dict]] = []
    cur_label, cur = "0", {}
    seen_marker = False
    for raw in text.splitlines():
        line = raw.rstrip()
        m = _POINT.match(line.strip())
        if m:
            if seen_marker or cur:
                points.append((cur_label, cur))
            cur_label, cur, seen_marker = m.group(1), {}, True
            continue
        m = _FAILED.match(line)
        if m:
            cur[m.group(1).lower()] = None
            continue
        if _ERROR.match(line) and not _BENIGN_ERROR.match(line):
            raise SpiceError(f"ngspice error: {line.strip()}")
        m = _MEAS.match(line)
        if m and m.group(1).lower() in expect:
            name, val = m.group(1).lower(), m.group(2)
            if val.lower() == "failed":
                cur[name] = None
                continue
            try:
                cur[name] = float(val)
            except ValueError:
                raise SpiceError(f"unparsed measure line: {line.strip()!r}") from None
    if seen_marker or cur:
        points.append((cur_label, cur))
    for label, meas in points:
        for e in expect:
            if e not in meas:
                raise SpiceError(f"measure {e} missing at point {label}")
            if meas[e] is None and e not in allow:
                raise MeasureFailed(f"measure {e} failed at point {label}")
    if expect and not points:
        raise SpiceError("no measures printed")
    return points


class Interrupted(KeyboardInterrupt):
    """The job was interrupted: no ngspice process is started, and none stopped by it is kept."""


_ABORT = threading.Event()
_RUNNING: set = set()
_LOCK = threading.RLock()
_STATE = {"store": None, "seeds": (), "run": 0, "reused": 0}
_DIGESTS: dict = {}
_INCLUDE = re.compile(r"""^[ \t]*(?:\.(?:include|inc|lib)|pre_osdi|osdi)[ \t]+(?:"([^"]+)"|'([^']+)'|(\S+))""",
                      re.I | re.M)
STORE_FORMAT = "pohit point store 2"   # 2: included files named by their contents, not their paths


def use_store(folder: Path | None, seeds=()) -> None:
    """A job starts: keep and reuse finished ngspice points in `folder`, counts from 0, an earlier
    abort() forgotten. seeds: other stores, read only, that a deck missing from `folder` is looked
    up in next (an entry found there is copied into `folder` and counted as reused). None: the job
    has ended, no store (counts and an abort stand)."""
    if folder is None:
        with _LOCK:
            _STATE.update(store=None, seeds=())
        return
    Path(folder).mkdir(parents=True, exist_ok=True)
    seeds = tuple(Path(s) for s in seeds)
    for s in seeds:
        if not s.is_dir():
            raise SpiceError(f"point store to read from {s} is not a folder")
    with _LOCK:
        _STATE.update(store=Path(folder), seeds=seeds, run=0, reused=0)
        _ABORT.clear()


def counts() -> dict:
    """{"run": ngspice processes run, "reused": decks answered from the store} since use_store."""
    with _LOCK:
        return {"run": _STATE["run"], "reused": _STATE["reused"]}


def abort() -> None:
    """Stop every running ngspice process; every later run_deck raises Interrupted. It takes no
    lock, so that a signal handler may call it while its own thread holds one."""
    _ABORT.set()
    for p in list(_RUNNING):
        _stop(p)


def _stop(p) -> None:
    try:
        p.terminate()
    except ProcessLookupError:
        pass


def _file_digest(p: Path) -> str:
    try:
        st = p.stat()
    except OSError:
        return "missing"
    k = (str(p), st.st_mtime_ns, st.st_size)
    if k not in _DIGESTS:
        h = hashlib.sha256()
        with open(p, "rb") as fh:
            for chunk in iter(lambda: fh.read(1 << 20), b""):
                h.update(chunk)
        _DIGESTS[k] = h.hexdigest()
    return _DIGESTS[k]


_VERSION: list = []


def ngspice_version() -> str:
    """What `ngspice -v` prints (once per process): part of every key, so that points of another
    ngspice are never reused."""
    if not _VERSION:
        exe = ngspice_path()
        try:
            r = subprocess.run([exe, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
            _VERSION.append(f"{exe}\n{r.stdout.strip()}")
        except OSError as e:
            raise SpiceError(f"ngspice -v: {e}") from None
    return _VERSION[0]


def keyed_text(deck: str, run_dir: Path) -> str:
    """The deck's text as the store keys it: each file it includes (.include, .inc, .lib) or loads
    as a compiled model (pre_osdi, osdi; a relative path is read from run_dir, as ngspice would)
    named by the SHA-256 of its contents instead of its path. Two decks that differ only in where
    the same files lie are the same circuit and give the same output, so they share a key: a run
    folder or an extraction elsewhere (a test's temporary folder, a copy of the project) still
    finds a point that ran before."""
    def named(m):
        name = next(g for g in m.groups() if g)
        p = Path(name) if os.path.isabs(name) else Path(run_dir) / name
        return m.group(0).replace(name, f"<sha256 {_file_digest(p)}>")
    return _INCLUDE.sub(named, deck)


def deck_key(deck: str, run_dir: Path) -> str:
    """The store's key of a deck: its text with every included file named by its contents
    (keyed_text), the .spiceinit, and the ngspice that runs it (its path and version)."""
    h = hashlib.sha256()
    for part in (STORE_FORMAT, SPICEINIT, ngspice_version(), keyed_text(deck, run_dir)):
        h.update(part.encode())
        h.update(b"\0")
    return h.hexdigest()


def _stored(key: str) -> Path:
    return _STATE["store"] / key[:2] / f"{key}.json"


def _seeded(key: str) -> Path | None:
    """The entry of `key` in the first seed store that holds it, copied into the store (whole or
    not at all); None when no seed holds it."""
    for s in _STATE["seeds"]:
        src = s / key[:2] / f"{key}.json"
        if src.is_file():
            dst = _stored(key)
            dst.parent.mkdir(parents=True, exist_ok=True)
            tmp = dst.with_name(f"{dst.name}.{os.getpid()}.{threading.get_ident()}.tmp")
            shutil.copyfile(src, tmp)
            os.replace(tmp, dst)
            return dst
    return None


def _keep(key: str, name: str, deck: str, keyed: str, elapsed: float, out: str) -> None:
    p = _stored(key)
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_name(f"{p.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text(json.dumps({"name": name, "deck": deck, "keyed": keyed, "elapsed_s": elapsed, "stdout": out}))
    os.replace(tmp, p)          # whole or not at all: an interrupt never leaves half an entry


def _run_ngspice(sp: Path, run_dir: Path) -> tuple[int, str, float, float]:
    t, start = time.perf_counter(), time.time()
    proc = subprocess.Popen([ngspice_path(), "-b", sp.name], cwd=run_dir, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, start_new_session=True)
    with _LOCK:
        _RUNNING.add(proc)
    if _ABORT.is_set():                  # abort() came after run_deck's check and before the add
        _stop(proc)
    try:
        out, _ = proc.communicate()
    finally:
        with _LOCK:
            _RUNNING.discard(proc)
    if _ABORT.is_set():
        raise Interrupted(f"interrupted: ngspice on {sp} was stopped")
    return proc.returncode, out, time.perf_counter() - t, start


def run_deck(deck: str, run_dir: Path, name: str = "deck", expect=(), allow_failed=()) -> SpiceResult:
    """Write `deck` as run_dir/name.sp, run ngspice on it there (or take its output from the
    point store), parse its measures."""
    if _ABORT.is_set():
        raise Interrupted("interrupted: no new ngspice run is started")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    sp = run_dir / f"{name}.sp"
    sp.write_text(deck)
    key = deck_key(deck, run_dir) if _STATE["store"] is not None else None
    kept = _stored(key) if key else None
    if kept is not None and not kept.is_file():
        kept = _seeded(key) or kept
    reused = kept is not None and kept.is_file()
    if reused:
        try:
            entry = json.loads(kept.read_text())
            out, elapsed, rc = entry["stdout"], float(entry["elapsed_s"]), 0
        except (ValueError, KeyError, TypeError) as e:
            raise SpiceError(f"point store entry {kept} of deck {sp} is unreadable: {e}") from None
        if entry.get("keyed") != keyed_text(deck, run_dir):
            raise SpiceError(f"point store entry {kept} holds another deck than {sp} under the same key")
        (run_dir / f"{name}.log").write_text(out)
        (run_dir / f"{name}{REUSED_SUFFIX}").write_text(f"{key} {_transients(out)}\n")
        (run_dir / f"{name}{TIME_SUFFIX}").unlink(missing_ok=True)
        with _LOCK:
            _STATE["reused"] += 1
    else:
        # stderr is merged into stdout so that each message stays at its point in the run
        rc, out, elapsed, start = _run_ngspice(sp, run_dir)
        (run_dir / f"{name}.log").write_text(out)
        # the process's wall time (summed per cell by ngspice_seconds), its start and end (seconds
        # since the epoch) and its transients: read by pohit.runtime's time table
        (run_dir / f"{name}{TIME_SUFFIX}").write_text(
            f"{elapsed:.6f} {start:.6f} {start + elapsed:.6f} {_transients(out)}\n")
        (run_dir / f"{name}{REUSED_SUFFIX}").unlink(missing_ok=True)
        with _LOCK:
            _STATE["run"] += 1
        if key and rc == 0:
            _keep(key, name, deck, keyed_text(deck, run_dir), elapsed, out)
    if rc != 0:
        tail = "\n".join(out.strip().splitlines()[-8:])
        raise SpiceError(f"ngspice exited {rc} on {sp}:\n{tail}")
    try:
        points = parse_output(out, expect=expect, allow_failed=allow_failed)
    except SpiceError as e:
        raise type(e)(f"{e} (deck {sp})") from None
    return SpiceResult(points=points, stdout=out, run_dir=run_dir, extra={"elapsed_s": elapsed, "reused": reused})


REUSED_SUFFIX = ".reused"
TIME_SUFFIX = ".ngspice_s"


def _transients(out: str) -> int:
    """Transients a process ran: its `@@POINT` lines (a deck without them runs one)."""
    return max(1, sum(1 for line in out.splitlines() if _POINT.match(line.strip())))


@dataclass(frozen=True)
class Process:
    """One deck run_deck ran (or answered from the point store: reused, no times)."""
    path: Path                  # the deck's .sp
    seconds: float
    start: float | None
    end: float | None
    transients: int
    reused: bool


def processes(folder: Path) -> list[Process]:
    """Every deck run_deck ran or reused under `folder`, from the records it writes beside each."""
    out = []
    for f in sorted(Path(folder).rglob(f"*{TIME_SUFFIX}")):
        parts = f.read_text().split()
        try:
            if len(parts) != 4:
                raise ValueError(parts)
            s, a, b, n = float(parts[0]), float(parts[1]), float(parts[2]), int(parts[3])
        except ValueError:
            raise SpiceError(f"unreadable run record {f}: {f.read_text()!r}") from None
        out.append(Process(f.with_name(f.name[:-len(TIME_SUFFIX)] + ".sp"), s, a, b, n, False))
    for f in sorted(Path(folder).rglob(f"*{REUSED_SUFFIX}")):
        parts = f.read_text().split()
        try:
            n = int(parts[1])
        except (IndexError, ValueError):
            raise SpiceError(f"unreadable reuse record {f}: {f.read_text()!r}") from None
        out.append(Process(f.with_name(f.name[:-len(REUSED_SUFFIX)] + ".sp"), 0.0, None, None, n, True))
    return out


def ngspice_seconds(folder: Path) -> tuple[int, float]:
    """(processes, summed wall seconds) of every ngspice run that run_deck made under `folder`
    (a deck answered from the point store is not a process of this run: reused_points counts
    those)."""
    ran = [p for p in processes(folder) if not p.reused]
    return len(ran), sum(p.seconds for p in ran)


def reused_points(folder: Path) -> int:
    """Decks under `folder` that run_deck answered from the point store."""
    return sum(1 for _ in Path(folder).rglob(f"*{REUSED_SUFFIX}"))


def render(template: str, **values) -> str:
    """Fill a deck template's {{name}} fields; a field left unfilled or a value not used raises."""
    out = template
    for k, v in values.items():
        key = "{{" + k + "}}"
        if key not in out:
            raise SpiceError(f"template has no field {k}")
        out = out.replace(key, str(v))
    left = re.findall(r"\{\{(\w+)\}\}", out)
    if left:
        raise SpiceError(f"template fields left unfilled: {sorted(set(left))}")
    return out


def deck_template(name: str) -> str:
    p = Path(__file__).parent / "decks" / name
    if not p.is_file():
        raise SpiceError(f"no deck template {name}")
    return p.read_text()
