"""The output folder: each run is written into a folder beside it and moved into place only when
the run has ended and its checks are written; Pohit never deletes a file it did not write.

- `<out>.partial` (partial_of) is the run as it is being made. An interrupted run, or one that
  ended in an internal error, stays there under that name and leaves `<out>` as it was. Its
  `runs/points/` holds the point store (pohit.spice): the same command run again resumes in it
  and reruns no finished ngspice point. It is Pohit's own folder, marked by its `.pohit-partial`
  file; a new run empties it of all but the point store.
- `<out>/.pohit-files` lists every file Pohit wrote into `<out>`, one relative path a line.
- A run of one library and corner owns, in `<out>`, the files of that list under
  `<library>/<corner>/`, under `runs/`, and `UNMET.md`. When the run ends, those files of the
  earlier run are removed, this run's files are moved in, and the list is written anew. Any other
  file stays as it was. A file in the places the run writes that is not on the list (a user's, or
  one of a run that kept no list) is never replaced: the preflight refuses the job instead.
"""
from __future__ import annotations

import datetime
import fnmatch
import json
import os
import shutil
import signal
import socket
from pathlib import Path

from .errors import Refused

MANIFEST = ".pohit-files"
MARKER = ".pohit-partial"
PARTIAL_SUFFIX = ".partial"
POINTS = Path("runs") / "points"
# what a run writes in its <library>/<corner>/ folder (pohit.flow, pohit.set.write, pohit.liberty)
CORNER_FILES = ("*.lib", "*.set.json", "*.csv", "*.png", "report.md", "summary.json")


def partial_of(out: Path) -> Path:
    out = Path(out)
    return out.with_name(out.name + PARTIAL_SUFFIX)


def read_manifest(out: Path) -> set:
    p = Path(out) / MANIFEST
    if not p.is_file():
        return set()
    return {line for line in p.read_text().splitlines() if line.strip()}


def _owned(rel: str, corner_dir: str) -> bool:
    """Is `rel` (a path relative to <out>) in a place a run of corner_dir writes?"""
    return rel == "UNMET.md" or rel.startswith("runs/") or rel.startswith(corner_dir + "/")


def _probe_writable(folder: Path, what: str) -> None:
    """Refused unless a file can be made and removed in `folder` (tried for real: permission bits
    do not bind every user)."""
    probe = folder / f".pohit-probe-{os.getpid()}"
    try:
        probe.write_text("")
        probe.unlink()
    except OSError as e:
        raise Refused(f"{what} {folder} cannot be written: {e.strerror or e}") from None


def _pid_alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def conflicts(out: Path, corner_dir: str) -> list:
    """Files in the places a run of corner_dir writes in `out` that Pohit's list does not hold."""
    out = Path(out)
    if not out.is_dir():
        return []
    listed = read_manifest(out)
    found = []
    if (out / "UNMET.md").exists() and "UNMET.md" not in listed:
        found.append("UNMET.md")
    runs = out / "runs"
    if runs.exists():
        for p in sorted(runs.rglob("*")):
            if not p.is_dir() and p.relative_to(out).as_posix() not in listed:
                found.append(p.relative_to(out).as_posix())
    cdir = out / corner_dir
    if cdir.is_dir():
        for p in sorted(cdir.iterdir()):
            rel = p.relative_to(out).as_posix()
            if rel not in listed and any(fnmatch.fnmatch(p.name, pat) for pat in CORNER_FILES):
                found.append(rel)
    return found


def preflight(out: Path, corner_dir: str) -> None:
    """Refused unless `out` can take a run of corner_dir: a folder (or not there yet) that can be
    written, its parent writable (for the partial folder), no other run writing into it, and no
    file in its places that Pohit did not write."""
    out = Path(out)
    if out.exists() and not out.is_dir():
        raise Refused(f"--out {out} is a file, not a folder")
    parent = out.parent
    while not parent.exists():
        parent = parent.parent
    if not parent.is_dir():
        raise Refused(f"--out {out}: {parent} is not a folder")
    _probe_writable(parent, "the folder that holds --out,")
    if out.is_dir():
        _probe_writable(out, "--out")
    part = partial_of(out)
    if part.exists():
        if not part.is_dir() or not (part / MARKER).is_file():
            raise Refused(f"{part} is in the way: Pohit keeps an unfinished run there, and this one is not Pohit's "
                          f"(no {MARKER} file); move it away")
        _probe_writable(part, "the unfinished run")
        try:
            m = json.loads((part / MARKER).read_text())
        except ValueError:
            m = {}
        if m.get("host") == socket.gethostname() and isinstance(m.get("pid"), int) and m["pid"] != os.getpid() \
                and _pid_alive(m["pid"]):
            raise Refused(f"another Pohit run (pid {m['pid']}) is writing {part}")
    found = conflicts(out, corner_dir)
    if found:
        more = f" and {len(found) - 3} more" if len(found) > 3 else ""
        raise Refused(f"--out {out} holds files that Pohit did not write where this run writes "
                      f"({', '.join(found[:3])}{more}; not in {out / MANIFEST}): Pohit never replaces them; "
                      "move them away or choose another --out")


def _remove(p: Path) -> None:
    if p.is_dir() and not p.is_symlink():
        shutil.rmtree(p)
    else:
        p.unlink()


def begin(out: Path, command: str) -> tuple[Path, bool]:
    """The partial folder of `out`, made ready for a run: (folder, True when it resumes an earlier
    unfinished run's point store). Everything in it but the point store is removed first."""
    part = partial_of(out)
    resumed = (part / POINTS).is_dir() and any((part / POINTS).iterdir())
    if part.is_dir():
        for p in part.iterdir():
            if p.name == MARKER:
                continue
            if p.name == "runs" and p.is_dir():
                for q in p.iterdir():
                    if q.name != POINTS.name:
                        _remove(q)
                continue
            _remove(p)
    part.mkdir(parents=True, exist_ok=True)
    (part / MARKER).write_text(json.dumps({
        "pid": os.getpid(), "host": socket.gethostname(), "command": command,
        "started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")}) + "\n")
    return part, resumed


def _files(folder: Path) -> list:
    return sorted(p.relative_to(folder).as_posix() for p in folder.rglob("*")
                  if not p.is_dir() and p.name != MARKER)


def commit(part: Path, out: Path, corner_dir: str) -> list:
    """Move the finished run in `part` into `out`: remove the earlier run's files of corner_dir
    (those on Pohit's list only), move this run's in, write the list, remove `part`. SIGINT waits
    until it is done. Refused, with nothing moved, if a file Pohit did not write is in the way.
    Returns the files moved in (paths in `out`)."""
    part, out = Path(part), Path(out)
    new = _files(part)
    out.mkdir(parents=True, exist_ok=True)
    listed = read_manifest(out)
    in_way = [r for r in new if (out / r).exists() and r not in listed]
    if in_way:
        raise Refused(f"{out} holds files Pohit did not write where this run writes ({', '.join(in_way[:3])}); "
                      f"the finished run stays in {part}")
    blocked = False
    try:
        signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})
        blocked = True
    except (AttributeError, ValueError, OSError):
        pass
    try:
        old = sorted(r for r in listed if _owned(r, corner_dir))
        dirs = set()
        for r in old:
            p = out / r
            if p.is_file() or p.is_symlink():
                p.unlink()
            dirs.update(q for q in p.parents if out in q.parents)
        for d in sorted(dirs, key=lambda q: len(q.parts), reverse=True):
            try:
                d.rmdir()                      # only when empty: another file stays, and so does its folder
            except OSError:
                pass
        for r in new:
            (out / r).parent.mkdir(parents=True, exist_ok=True)
            os.replace(part / r, out / r)
        keep = (listed - set(old)) | set(new)
        tmp = out / f"{MANIFEST}.tmp"
        tmp.write_text("".join(f"{r}\n" for r in sorted(keep)))
        os.replace(tmp, out / MANIFEST)
        shutil.rmtree(part)
    finally:
        if blocked:
            signal.pthread_sigmask(signal.SIG_UNBLOCK, {signal.SIGINT})
    return [out / r for r in new]
