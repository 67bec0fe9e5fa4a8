"""OpenSTA reads every written Liberty with no error and no warning (the specification, section 6.2).

OpenSTA prints its warnings and errors on stdout and exits 0 after most of them, so its exit code
alone proves nothing: the check runs pohit/checks/read_liberty.tcl, which prints marked lines
(@@READ, @@LIB, @@CELL, @@DONE), and fails on any other line of the log, Warning or Error or
anything it does not know. It also needs a positive confirmation: each file must have loaded one
library, of the name the file gives, holding exactly the cells the file defines.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import libread
from . import CheckError, existing_file, run_sta, tool

TCL = Path(__file__).with_name("read_liberty.tcl")

_READ = re.compile(r"^@@READ (\d+) (\S+)$")
_LIB = re.compile(r"^@@LIB (\d+) (\S+) (\d+)$")
_CELL = re.compile(r"^@@CELL (\d+) (\S+) (\S+)$")
_DONE = re.compile(r"^@@DONE (\d+)$")


@dataclass(frozen=True)
class LoadedLibrary:
    path: Path
    library: str
    cells: tuple          # sorted cell names OpenSTA reports


def file_cells(path: Path) -> tuple[str, set]:
    """(library name, cell names) as Pohit's own reader sees them in the file."""
    try:
        lib = libread.parse(Path(path).read_text())
    except libread.LibertyParseError as e:
        raise CheckError(f"{path}: Pohit's Liberty reader cannot read it: {e}") from None
    if lib.kind != "library":
        raise CheckError(f"{path}: top group is {lib.kind!r}, not library")
    return lib.name, {c.name for c in lib.sub("cell")}


def _tcl_word(p: Path) -> str:
    s = str(p)
    if any(ch in s for ch in "{}\\\n"):
        raise CheckError(f"path not usable in a Tcl list: {s!r}")
    return "{" + s + "}"


def parse_log(text: str, n_files: int) -> dict:
    """{file index: (library, [cells])} from the log of read_liberty.tcl; CheckError on any
    warning, error or line that is not one of the script's marked lines."""
    bad, reads, libs, cells, done = [], {}, {}, {}, None
    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
        if m := _READ.match(line):
            reads[int(m.group(1))] = m.group(2)
        elif m := _LIB.match(line):
            i = int(m.group(1))
            if i in libs:
                bad.append(f"more than one library from file {i}: {line}")
            libs[i] = (m.group(2), int(m.group(3)))
        elif m := _CELL.match(line):
            cells.setdefault(int(m.group(1)), []).append((m.group(2), m.group(3)))
        elif m := _DONE.match(line):
            done = int(m.group(1))
        else:
            bad.append(line)
    if bad:
        raise CheckError("OpenSTA printed lines other than the script's (warnings, errors or unknown):\n  "
                         + "\n  ".join(bad[:20]))
    if done is None:
        raise CheckError("OpenSTA did not finish read_liberty.tcl (no @@DONE line)")
    out = {}
    for i in range(n_files):
        if reads.get(i) != "1":
            raise CheckError(f"read_liberty of file {i} returned {reads.get(i)!r}, not 1")
        if i not in libs:
            raise CheckError(f"file {i} loaded no library in OpenSTA")
        name, count = libs[i]
        got = [c for lib, c in cells.get(i, []) if lib == name]
        if len(got) != count or len(cells.get(i, [])) != count:
            raise CheckError(f"library {name}: OpenSTA reports {count} cells but lists {len(got)}")
        out[i] = (name, sorted(got))
    if done != len(libs):
        raise CheckError(f"OpenSTA loaded {done} libraries, the log lists {len(libs)}")
    return out


def read_check(liberty_paths, run_dir, required_cells=()) -> list[LoadedLibrary]:
    """Read each Liberty file in OpenSTA; return what loaded, or raise CheckError.

    Each file must load one library of the name it gives, with exactly the cells it defines (as
    Pohit's reader parses the file), and each name of `required_cells` must be among them."""
    paths = [existing_file(Path(p).resolve(), "Liberty file") for p in
             ([liberty_paths] if isinstance(liberty_paths, (str, Path)) else liberty_paths)]
    if not paths:
        raise CheckError("no Liberty file given")
    tool("sta")  # fail at once, naming it, when OpenSTA is missing
    expected = [file_cells(p) for p in paths]
    names = [e[0] for e in expected]
    if len(set(names)) != len(names):
        raise CheckError(f"two files give the same library name: {names}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    wrapper = run_dir / "read_liberty_run.tcl"
    wrapper.write_text("set pohit_liberty_files [list " + " ".join(_tcl_word(p) for p in paths) + "]\n"
                       f"source {_tcl_word(TCL)}\n")
    log = run_sta(wrapper, run_dir, "opensta_read.log")
    loaded = parse_log(log, len(paths))
    out = []
    for i, p in enumerate(paths):
        name, cells = loaded[i]
        want_name, want_cells = expected[i]
        if name != want_name:
            raise CheckError(f"{p}: OpenSTA loaded library {name}, the file names {want_name}")
        if set(cells) != want_cells:
            raise CheckError(f"{p}: OpenSTA loaded cells {sorted(cells)}, the file defines {sorted(want_cells)}")
        missing = [c for c in required_cells if c not in cells]
        if missing:
            raise CheckError(f"{p}: library {name} lacks the required cells {missing}")
        out.append(LoadedLibrary(path=p, library=name, cells=tuple(cells)))
    return out
