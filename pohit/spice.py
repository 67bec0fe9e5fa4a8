"""Run ngspice in batch mode in a run folder and parse what its .measure / meas lines print.

One ngspice process per call, one thread (`set num_threads=1` in the run folder's .spiceinit),
no time limit in seconds. A deck may hold many points (an alterparam/reset loop); each point
starts with an `echo "@@POINT <label>"` line, and the measures printed after it belong to it.

Anything this module cannot account for raises SpiceError: a non-zero exit, an ngspice error
line, a measure line whose value does not parse, an expected measure that is missing, or a
measure that failed where the caller did not allow it.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

_MEAS = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)(?:\s+(?:targ|trig|at|from|to)\s*=.*)?\s*$")
_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)\s.*failed!\s*$", re.I)
_POINT = re.compile(r"^@@POINT\s+(\S+)\s*$")
_ERROR = re.compile(r"^\s*(Error|ERROR|[Ff]atal)\b|.*(no such command available|unknown command|Expression err|Undefined parameter)")
_MEAS_ERROR = re.compile(r"^\s*Error: measure\s")
# Errors ngspice prints about a measure whose result we then read as failed, and the note
# it prints when `$&name` of a failed measure is echoed.
_BENIGN_ERROR = re.compile(r"^\s*Error: (measure\s|&\w+: no such variable)")


class SpiceError(Exception):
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


def run_deck(deck: str, run_dir: Path, name: str = "deck", expect=(), allow_failed=()) -> SpiceResult:
    """Write `deck` as run_dir/name.sp, run ngspice on it there, parse its measures."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    sp = run_dir / f"{name}.sp"
    sp.write_text(deck)
    # stderr is merged into stdout so that each message stays at its point in the run
    t = time.perf_counter()
    proc = subprocess.run([ngspice_path(), "-b", sp.name], cwd=run_dir, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    elapsed = time.perf_counter() - t
    out = proc.stdout
    (run_dir / f"{name}.log").write_text(out)
    # the process's wall time, summed per cell by ngspice_seconds()
    (run_dir / f"{name}{TIME_SUFFIX}").write_text(f"{elapsed:.6f}\n")
    if proc.returncode != 0:
        tail = "\n".join(out.strip().splitlines()[-8:])
        raise SpiceError(f"ngspice exited {proc.returncode} on {sp}:\n{tail}")
    try:
        points = parse_output(out, expect=expect, allow_failed=allow_failed)
    except SpiceError as e:
        raise type(e)(f"{e} (deck {sp})") from None
    return SpiceResult(points=points, stdout=out, run_dir=run_dir, extra={"elapsed_s": elapsed})


TIME_SUFFIX = ".ngspice_s"


def ngspice_seconds(folder: Path) -> tuple[int, float]:
    """(processes, summed wall seconds) of every ngspice run that run_deck made under `folder`."""
    n, total = 0, 0.0
    for f in sorted(Path(folder).rglob(f"*{TIME_SUFFIX}")):
        try:
            total += float(f.read_text())
        except ValueError:
            raise SpiceError(f"unreadable run time in {f}") from None
        n += 1
    return n, total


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
