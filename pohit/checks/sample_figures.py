"""The fixed sample's figures against the committed full run's (the specification, section 6.1).

A run of a fixed sample (pohit.ci_sample) writes the models of its cells afresh; each figure it
writes for a sampled cell must equal the committed full run's for that cell, as written text, its
numbers compared as the figures they are (same_text, below; a committed sample made by older code,
or a change that moves a figure without the sample being made again, shows here):
  - each SET cell's <cell>.set.json, its W(Q), Ppulse(W) and quadratic CSV tables and its error
    histogram <cell>.set_errors.png (its pixels); its set_ranking.csv row (every column but the
    rank, which counts the other cells); in the second kit's set_side_by_side.csv, the columns of
    that kit's sampled cells (the other kit's half of a row depends on which of its cells ran);
  - each timing cell's group in the written Liberty (text), or its absence from both. The full
    run characterises every SET cell, the sample only its own SET cells, so the SET attributes
    (pohit.liberty.SET_ATTRIBUTES: set_least_qcrit_at_0_fc, set_least_qcrit_at_1_fc and
    set_ser_per_s) of a cell the sample times but does not run for SET are taken out of both
    groups before they are compared; a cell the sample runs for both is compared whole. The
    library's header, but for its define() lines and table templates, which follow the cells
    written: the sample's must be among the committed's;
  - each sampled cell's own checks (LVS, the DC transfer, and of a SET cell its SET playback, SER
    playback, Qcrit agreement and strike deck checks), name, verdict and detail, in report.md's
    checks table and in summary.json;
  - report.md's rows of the sampled cells and paths: each SET cell's whole section and its
    speed-up rows; the timing groups, side vectors and grid refinement, and the points run per
    cell (but their wall time); the kit median's per-cell rows and the plain netlists' of the cells
    the sample ran on them (tables and pin capacitance); the output drive; the unseen points per
    cell; the timed paths;
  - UNMET.md's rows whose item names a sampled cell or path, both ways (a cell's plain-netlist row
    only where the sample ran it on its plain netlist).
Not compared, and why: the run facts (the command, commit, date, run and wall times, the time
table, the point counts; report.md's first line and run-facts section, summary.json's facts and
UNMET.md's first line); what counts cells or paths the sample does not run: the whole ranking
(set_ranking.png, report.md's ranking section and the ranks), the library's checks (OpenSTA,
Yosys, the library medians, the count and worst of the unseen points, the timed paths' gate, the
cells the library holds), the wider-bound row, the SET run-time table (wall times, and counts of
processes and of decks the point store answered); summary.json's figures and unmet rows, whose
per-cell content is the report's and UNMET.md's rows above, and sections a full run's report.md
holds beside the job's own (the netlist forms' table).

Numbers, and why not byte for byte. The same code, ngspice and inputs give the same figures, but
not the same last bits on every host: numpy's least squares (the baseline fits in Q, the quadratic
report) go through OpenBLAS, which picks its kernels by the processor (Haswell, SkylakeX, ...), and
numpy's own loops through the processor's vector units, so a figure written at full precision can
differ in its last digits between two hosts from the same clone. So:
  - every character that is not part of a number must be equal (text, layout, key order, integers,
    line ends);
  - a number written at full precision (JSON, the shortest digits that give its double back) must
    agree within SAMPLE_RTOL of its size: a figure moved by a changed deck, model, fit or rule
    moves by far more (a Qcrit by a bisection step, 0.2 fC in 46: 4e-3); the largest move measured
    between OpenBLAS's kernels on the committed sample is given at SAMPLE_RTOL;
  - the figures that are themselves rounding residuals (RESIDUAL_ATOL: a relative difference of
    two sums equal by construction) agree within an absolute RESIDUAL_ATOL, for their size is the
    rounding itself (2e-16 against 0.0 between two hosts);
  - a number printed to a fixed number of digits (the CSV tables, Liberty, report.md and UNMET.md)
    may also differ by one unit of its last printed digit, no more: a value within a rounding of a
    printed boundary prints one unit apart on two hosts whose last bits differ. Such a number is
    the rounding of a full-precision figure that the set.json holds (or of an ngspice measure),
    which is compared at SAMPLE_RTOL;
  - the error histogram is compared by its pixels, each channel within one level of 255 (an edge
    drawn from a coordinate moved in its last bits may round to the next level), its size equal.

compare() returns the differences, each naming the file, cell and first differing line; a
missing file, section or row is a difference, never a pass.
"""
from __future__ import annotations

import csv
import decimal
import io
import json
import math
import re
from pathlib import Path

from .. import libread
from ..liberty import SET_ATTRIBUTES
from . import CheckError

CELL_PREFIX = "sky130_fd_sc_hd__"

# A full-precision figure must agree within this share of its size (see the module's text). The
# largest relative move measured on the fixed sample's SET figures, between OpenBLAS's kernels
# SkylakeX, Haswell, Sandybridge, Nehalem and Katmai and against the committed sample, is 1.75e-13
# (a baseline fit's coefficient; tests/cases/blas_kernel_moves.json, which names its run); a
# bisection step moves a Qcrit by 4e-3 of it.
SAMPLE_RTOL = 1e-9
# Figures that are rounding residuals by nature, compared within an absolute bound instead: both
# are dimensionless relative differences whose own checks allow 1e-9 (integral_identity_tolerance)
# and 1e-6 (quadrature_rel_tol); they moved by 2.2e-16 at most in that measurement.
RESIDUAL_ATOL = {"integral_identity_residual": 1e-12, "intervals_rel_difference": 1e-12}

_NUMBER = re.compile(r"(?<![\w.])[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?(?![\w.])")
_JSON_KEY = re.compile(r'^\s*"([^"]+)"\s*:')


def _is_float_text(tok: str) -> bool:
    return any(c in tok for c in ".eE")


def same_number(a: str, b: str, rounded: bool, atol: float = 0.0) -> bool:
    """Do two printed numbers agree as the same figure? Integers must be equal. A float within
    SAMPLE_RTOL of the larger, or within atol; a number printed rounded (rounded=True) also within
    one unit of its last printed digit (exact decimal arithmetic)."""
    if a == b:
        return True
    if not (_is_float_text(a) and _is_float_text(b)):
        return False
    x, y = float(a), float(b)
    if not (math.isfinite(x) and math.isfinite(y)):
        return False
    if abs(x - y) <= SAMPLE_RTOL * max(abs(x), abs(y)) or abs(x - y) <= atol:
        return True
    if rounded:
        da, db = decimal.Decimal(a), decimal.Decimal(b)
        unit = max(decimal.Decimal(1).scaleb(da.as_tuple().exponent), decimal.Decimal(1).scaleb(db.as_tuple().exponent))
        return abs(da - db) <= unit
    return False


def same_line(a: str, b: str, rounded: bool) -> bool:
    """Equal but for numbers that agree as figures (same_number); on a JSON line "key": value,
    the key's RESIDUAL_ATOL applies."""
    if a == b:
        return True
    na, nb = _NUMBER.findall(a), _NUMBER.findall(b)
    if len(na) != len(nb) or _NUMBER.sub("#", a) != _NUMBER.sub("#", b):
        return False
    m = _JSON_KEY.match(a)
    atol = RESIDUAL_ATOL.get(m.group(1), 0.0) if m else 0.0
    return all(same_number(x, y, rounded, atol) for x, y in zip(na, nb))


def same_text(a: str, b: str, rounded: bool = True) -> str | None:
    """None when two texts are equal line by line (same_line) with the same line ends, else where
    they first differ. rounded=False for text whose numbers are written at full precision (JSON)."""
    if a == b:
        return None
    la, lb = a.splitlines(), b.splitlines()
    for k, (x, y) in enumerate(zip(la, lb)):
        if not same_line(x, y, rounded):
            return f"line {k + 1}: {x.strip()[:160]!r} (committed {y.strip()[:160]!r})"
    if len(la) != len(lb):
        return f"{len(la)} lines against the committed {len(lb)}"
    ends = [re.findall(r"\r\n|\r|\n", s) for s in (a, b)]
    if ends[0] != ends[1]:
        return f"the same lines, other line ends ({len(a)} characters against the committed {len(b)})"
    return None


def _equal(x, y) -> bool:
    """Values read from a report, a CSV or a summary.json (text, numbers, rows, maps, None): equal
    as same_text / same_number compare them."""
    if isinstance(x, str) and isinstance(y, str):
        return same_text(x, y) is None
    if isinstance(x, bool) or isinstance(y, bool) or x is None or y is None:
        return x == y
    if isinstance(x, (int, float)) and isinstance(y, (int, float)):
        return same_number(repr(x), repr(y), rounded=False)
    if isinstance(x, (list, tuple)) and isinstance(y, (list, tuple)):
        return len(x) == len(y) and all(_equal(a, b) for a, b in zip(x, y))
    if isinstance(x, dict) and isinstance(y, dict):
        return list(x) == list(y) and all(_equal(x[k], y[k]) for k in x)
    return x == y


def _read(p: Path, what: str) -> str:
    if not Path(p).is_file():
        raise CheckError(f"{what}: {p} is missing")
    return Path(p).read_text()


def _json(p: Path, what: str):
    try:
        return json.loads(_read(p, what))
    except json.JSONDecodeError as e:
        raise CheckError(f"{what}: {p} is not JSON: {e}") from None


def set_json_diff(run_text: str, committed_text: str) -> str | None:
    """None when a SET cell's set.json of this run holds the committed one's figures (its
    structure, and numbers as same_number compares them at full precision) in the same text but
    for those numbers; else the first difference (a figure by its path, else a line)."""
    try:
        a, b = json.loads(run_text), json.loads(committed_text)
    except json.JSONDecodeError as e:
        raise CheckError(f"a set.json is not JSON: {e}") from None
    d = _json_figures_diff(a, b)
    if d:
        return d
    # the figures are equal; the text must then be too, but for the digits of those figures
    return same_text(_NUMBER.sub("#", run_text), _NUMBER.sub("#", committed_text))


def _json_figures_diff(a, b, where="", key=None) -> str | None:
    """None when two JSON documents hold the same structure and figures (numbers as same_number
    compares them at full precision, a RESIDUAL_ATOL figure within its bound), else the path of the
    first difference."""
    if isinstance(a, bool) or isinstance(b, bool) or not (isinstance(a, (int, float)) and isinstance(b, (int, float))):
        if type(a) is not type(b):
            return f"{where or '/'}: {a!r:.80} (committed {b!r:.80})"
    if isinstance(a, dict):
        for k in sorted(set(a) | set(b)):
            if k not in a or k not in b:
                return f"{where}/{k}: only in {'the committed run' if k in b else 'this run'}"
            d = _json_figures_diff(a[k], b[k], f"{where}/{k}", k)
            if d:
                return d
        return None
    if isinstance(a, list):
        if len(a) != len(b):
            return f"{where}: {len(a)} items (committed {len(b)})"
        for k, (x, y) in enumerate(zip(a, b)):
            d = _json_figures_diff(x, y, f"{where}[{k}]", key)
            if d:
                return d
        return None
    if isinstance(a, (int, float)) and not isinstance(a, bool):
        ok = same_number(json.dumps(a), json.dumps(b), rounded=False, atol=RESIDUAL_ATOL.get(key, 0.0))
        return None if ok else f"{where}: {a!r:.80} (committed {b!r:.80})"
    return None if a == b else f"{where}: {a!r:.80} (committed {b!r:.80})"


def _tables(report: str) -> dict:
    """{(section heading, table header line): [row cells]} of a report.md."""
    out, section, header = {}, "", None
    lines = report.splitlines()
    for k, line in enumerate(lines):
        if line.startswith("## "):
            section, header = line[3:].strip(), None
            continue
        if line.startswith("|"):
            if header is None:
                header = line.strip()
                continue
            if set(line.replace("|", "").strip()) <= set("-"):
                continue
            out.setdefault((section, header), []).append([c.strip() for c in line.strip().strip("|").split("|")])
        else:
            header = None
    return out


def _section(report: str, heading: str) -> str | None:
    m = re.search(rf"^## {re.escape(heading)}\n(.*?)(?=^## |\Z)", report, re.M | re.S)
    return None if m is None else m.group(1)


# report.md tables compared row by row: (section heading starts with, header starts with, key of a
# row -> the sampled cell or path it belongs to, or None[, the row's cells compared])
def _row_keys(set_cells, timing_cells, paths, cell_prefix=CELL_PREFIX, plain_cells=None):
    short = set(timing_cells) | set(set_cells)
    full = {cell_prefix + c for c in timing_cells}
    plain_full = full if plain_cells is None else {cell_prefix + c for c in plain_cells}

    def by_short(cells):
        return lambda r: r[0] if r[0] in cells else None

    def per_cell_of(cells):
        def key(r):
            for pre in ("cell ", "pin capacitance of "):
                if r[0].startswith(pre) and r[0][len(pre):] in cells:
                    return r[0]
            return None
        return key
    per_cell = per_cell_of(full)

    def drive(r):
        c = r[0].split(" ", 1)[0]
        return r[0] if c in timing_cells else None

    keys = []
    if set_cells:
        keys.append(("Pohit's speed-up on each SET state", "| cell | pin=state",
                     lambda r: " ".join(r[:2]) if r[0] in set(set_cells) else None))
    if not timing_cells:
        return keys
    return keys + [
        ("Timing groups and side vectors", "| cell | group | vectors run", lambda r: " ".join(r[:2]) if r[0] in short else None),
        ("Timing groups and side vectors", "| cell | group | kit grid", lambda r: " ".join(r[:2]) if r[0] in short else None),
        ("Timing groups and side vectors", "| cell | kit grid | refinement", by_short(set(timing_cells)),
         lambda r: r[:-1]),                                   # the last column is the cell's wall time
        ("Kit median (the specification, section 9, kit_median_extracted)", "| scope |", per_cell),
        ("Kit median on the kit's plain netlists", "| scope |", per_cell_of(plain_full)),
        ("Output drive against the kit's tables", "| arc |", drive),
        ("Unseen points", "| cell | comparisons", by_short(set(timing_cells))),
    ] + ([("Timed paths", "| path |", lambda r: " ".join((r[0], r[2])) if r[0] in set(paths) else None)] if paths else [])


def _unmet_rows(text: str) -> list:
    rows = []
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| item |"):
            rows.append(tuple(c.strip() for c in line.strip().strip("|").split("|")))
    return rows


def _names(item: str, words) -> bool:
    """Does a row's item name one of `words` as a whole name (sg13g2_inv_1 does not name inv_1)?"""
    return any(re.search(rf"(?<![A-Za-z0-9_]){re.escape(w)}(?![A-Za-z0-9_])", item) for w in words)


def compare(run_dir: Path, run_unmet: Path, committed_dir: Path, committed_unmet: Path, set_cells, timing_cells,
            paths, lib_name: str, cell_prefix: str = CELL_PREFIX, label=None, plain_cells=None) -> list[str]:
    """The differences of a sample run (run_dir: its <library>/<corner> folder) from the committed
    full run (committed_dir), for the sampled cells and paths of one kit (cell_prefix: its full
    names' prefix; label: how its UNMET.md rows name a cell, pohit.kit.Kit.label; default the short
    name; plain_cells: the timing cells the sample ran on the kit's plain netlists, default all: the
    plain-netlist rows of report.md and UNMET.md are compared for those); [] when every figure is
    equal."""
    plain_cells = list(timing_cells) if plain_cells is None else list(plain_cells)
    run_dir, committed_dir = Path(run_dir), Path(committed_dir)
    label = label or (lambda c: c)
    diffs = []
    # SET: set.json, CSV tables, ranking rows
    for c in set_cells:
        full = cell_prefix + c
        _json(run_dir / f"{full}.set.json", "this run's SET figures")              # each must read as JSON
        _json(committed_dir / f"{full}.set.json", "the committed SET figures")
        d = set_json_diff(_read(run_dir / f"{full}.set.json", "this run's SET figures"),
                          _read(committed_dir / f"{full}.set.json", "the committed SET figures"))
        if d:
            diffs.append(f"{full}.set.json {d}")
        mine = sorted(p.name for p in run_dir.glob(f"{full}.*.csv"))
        theirs = sorted(p.name for p in committed_dir.glob(f"{full}.*.csv"))
        if mine != theirs:
            diffs.append(f"{c}: CSV tables {mine} (committed {theirs})")
        for n in sorted(set(mine) & set(theirs)):
            d = _file_diff(run_dir / n, committed_dir / n)
            if d:
                diffs.append(f"{n} {d}")
        png = f"{full}.set_errors.png"
        there = [(x / png).is_file() for x in (run_dir, committed_dir)]
        if there[0] != there[1]:
            diffs.append(f"{png}: {'written' if there[0] else 'absent'} (committed {'written' if there[1] else 'absent'})")
        elif there[0]:
            d = picture_diff(run_dir / png, committed_dir / png)
            if d:
                diffs.append(f"{png}: {d}")
    rank = {}
    for side, d in (("run", run_dir), ("committed", committed_dir)) if set_cells else ():
        rows = list(csv.DictReader(io.StringIO(_read(d / "set_ranking.csv", f"{side} ranking"))))
        rank[side] = {r["cell"]: {k: v for k, v in r.items() if k != "rank"} for r in rows}
    for c in set_cells:
        if not _equal(rank["run"].get(c), rank["committed"].get(c)):
            diffs.append(f"set_ranking.csv {c}: {rank['run'].get(c)} (committed {rank['committed'].get(c)})")
    if set_cells and (committed_dir / SIDE_BY_SIDE).is_file():
        diffs += _side_by_side_diffs(run_dir, committed_dir, set_cells)
    # Liberty: its header, and each timing cell's group, or its absence from both
    la = _read(run_dir / f"{lib_name}.lib", "this run's Liberty") if timing_cells else ""
    lb = _read(committed_dir / f"{lib_name}.lib", "the committed Liberty") if timing_cells else ""
    if timing_cells:
        diffs += [f"{lib_name}.lib header: {d}" for d in _header_diffs(la, lb)]
    for c in timing_cells:
        full = cell_prefix + c
        ga, gb = (_cell_or_none(t, full) for t in (la, lb))
        if c not in set_cells:
            ga, gb = (None if g is None else without_set_attributes(g) for g in (ga, gb))
        if (ga is None) != (gb is None):
            diffs.append(f"{lib_name}.lib {c}: {'absent' if ga is None else 'written'} (committed "
                         f"{'absent' if gb is None else 'written'})")
        elif ga is not None and same_text(ga, gb):
            diffs.append(f"{lib_name}.lib cell {c} {same_text(ga, gb)}")
    # report.md
    ra, rb = _read(run_dir / "report.md", "this run's report"), _read(committed_dir / "report.md", "the committed report")
    # each sampled cell's own checks, in report.md's checks table and in summary.json
    mine = _cell_gates(set_cells, timing_cells)
    ca = {r[0]: r for (sec, h), rs in _tables(ra).items() if sec == "Checks" for r in rs}
    cb = {r[0]: r for (sec, h), rs in _tables(rb).items() if sec == "Checks" for r in rs}
    sa = _json(run_dir / "summary.json", "this run's summary").get("gates", {})
    sb = _json(committed_dir / "summary.json", "the committed summary").get("gates", {})
    for where, xa, xb in (("report.md checks", ca, cb), ("summary.json gates", sa, sb)):
        names = sorted(n for n in set(xa) | set(xb) if mine(n))
        if not any(n.startswith("LVS ") for n in names):
            diffs.append(f"{where}: no LVS check of a sampled cell in either run")
        for n in names:
            if not _equal(xa.get(n), xb.get(n)):
                diffs.append(f"{where} {n!r}: {xa.get(n)} (committed {xb.get(n)})")
    for c in set_cells:
        sa, sb = _section(ra, f"SET of {c} (the specification, section 3)"), _section(rb, f"SET of {c} (the specification, section 3)")
        if sa is None or sb is None:
            diffs.append(f"report.md: no section 'SET of {c}' in {'this run' if sa is None else 'the committed run'}")
        elif same_text(sa, sb):
            diffs.append(f"report.md SET of {c} {same_text(sa, sb)}")
    ta, tb = _tables(ra), _tables(rb)
    for sec, head, key, *cols in _row_keys(set_cells, timing_cells, paths, cell_prefix, plain_cells):
        def rows(t):
            got = {}
            for (s, h), rs in t.items():
                if s.startswith(sec) and h.startswith(head):
                    for r in rs:
                        k = key(r)
                        if k is not None:
                            got[k] = cols[0](r) if cols else r
            return got
        xa, xb = rows(ta), rows(tb)
        if not xb:
            diffs.append(f"report.md: the committed run has no rows of {sec!r} {head!r} for the sample")
        for k in sorted(set(xa) | set(xb)):
            if not _equal(xa.get(k), xb.get(k)):
                diffs.append(f"report.md {sec}: {k}: {xa.get(k)} (committed {xb.get(k)})")
    # UNMET.md rows naming a sampled cell or path in their item
    words = {label(c) for c in set(set_cells) | set(timing_cells)} | set(paths)
    not_plain = {label(c) for c in timing_cells if c not in plain_cells}

    def sampled(item):
        m = re.fullmatch(r"timing of (\S+) on the kit's plain netlist", item)
        return _names(item, words) and not (m and m.group(1) in not_plain)
    ua = {r for r in _unmet_rows(_read(run_unmet, "this run's UNMET.md")) if sampled(r[0])}
    ub = {r for r in _unmet_rows(_read(committed_unmet, "the committed UNMET.md")) if sampled(r[0])}
    for r in sorted(ua):
        if not any(_equal(r, s) for s in ub):
            diffs.append(f"UNMET.md row only in this run: {' | '.join(r)}")
    for r in sorted(ub):
        if not any(_equal(r, s) for s in ua):
            diffs.append(f"UNMET.md row only in the committed run: {' | '.join(r)}")
    return diffs


_SET_LINE = re.compile(r"^[ \t]*(?:" + "|".join(map(re.escape, SET_ATTRIBUTES)) + r")[ \t]*:[^;\n]*;[ \t]*\n?", re.M)


def without_set_attributes(group_text: str) -> str:
    """A Liberty group's text without its lines of SET attributes (SET_ATTRIBUTES)."""
    return _SET_LINE.sub("", group_text)


def _cell_or_none(lib_text: str, cell: str) -> str | None:
    try:
        return libread.cell_text(lib_text, cell)
    except libread.LibertyParseError:
        if re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", lib_text):
            raise
        return None


def _file_diff(a: Path, b: Path) -> str | None:
    """None when two text files are equal as same_text compares them, else where they first differ."""
    return same_text(Path(a).read_bytes().decode(errors="replace"), Path(b).read_bytes().decode(errors="replace"))


def picture_diff(a: Path, b: Path) -> str | None:
    """None when two PNG pictures have the same size and every channel of every pixel within one
    level of 255 of the other's; else what differs."""
    import numpy as np
    from matplotlib import image
    try:
        x, y = image.imread(str(a)), image.imread(str(b))
    except (OSError, ValueError, SyntaxError) as e:
        return f"cannot be read as a PNG picture: {e}"
    if x.shape != y.shape:
        return f"a picture of {x.shape} against the committed {y.shape}"
    d = np.abs(np.asarray(x, dtype=float) - np.asarray(y, dtype=float))
    worst = float(d.max()) if d.size else 0.0
    if worst > 1.0 / 255 + 1e-9:
        n = int(np.count_nonzero((d > 1.0 / 255 + 1e-9).any(axis=-1) if d.ndim == 3 else d > 1.0 / 255 + 1e-9))
        return f"{n} pixels differ from the committed picture's by more than one level (up to {worst * 255:.0f})"
    return None


def _cell_gates(set_cells, timing_cells):
    """A test of a check's name: is it one of a sampled cell's own checks (its LVS and DC transfer;
    of a SET cell, its SET playback, SER playback, Qcrit agreement and strike deck checks)?"""
    every = list(dict.fromkeys(list(set_cells) + list(timing_cells)))
    names = {f"LVS {c}" for c in every} | {f"DC transfer {c}: simulation netlist against the kit's netlist" for c in every}
    names |= {n for c in set_cells for n in (f"SET playback {c} (6.4, 9)", f"SET SER playback {c} (4.3, 6.4, 9)",
                                             f"SET Qcrit agreement {c} (3.5)")}
    strike = tuple(f"SET strike deck against the reference deck {c} " for c in set_cells)
    return lambda n: n in names or n.startswith(strike)


SIDE_BY_SIDE = "set_side_by_side.csv"


def _side_by_side_diffs(run_dir: Path, committed_dir: Path, set_cells) -> list:
    """The two kits' table (pohit.set.rank.side_by_side, in the second kit's folder): the columns of
    this kit's sampled cells (sg13g2_*, and why the cell is the equivalent) in the rows that name
    them."""
    out = []
    rows = {}
    for side, d in (("run", run_dir), ("committed", committed_dir)):
        got = list(csv.DictReader(io.StringIO(_read(d / SIDE_BY_SIDE, f"{side} side-by-side table"))))
        rows[side] = {r["sg13g2_cell"]: {k: v for k, v in r.items() if k.startswith("sg13g2_") or
                                         k == "equivalent_because"} for r in got}
    for c in set_cells:
        a, b = rows["run"].get(c), rows["committed"].get(c)
        if a is None or b is None or not _equal(a, b):
            out.append(f"{SIDE_BY_SIDE} {c}: {a} (committed {b})")
    return out


_TEMPLATE = re.compile(r"^[ \t]*lu_table_template \(.*?^[ \t]*\}[ \t]*\n", re.M | re.S)
_DEFINE = re.compile(r"^[ \t]*define \(.*?\);[ \t]*\n", re.M)
_SET_COMMENT = re.compile(r"^[ \t]*/\* SET figures of Pohit.*?\*/[ \t]*\n", re.M | re.S)


def _header_diffs(run_lib: str, committed_lib: str) -> list:
    """The library's header (before its first cell) against the committed one: equal text but for
    the define() lines, with their comment, and the table templates, which follow the cells
    written; of those, the run's must be among the committed's."""
    def parts(text):
        m = re.search(r"^[ \t]*cell \(", text, re.M)
        head = text[:m.start()] if m else text
        templates, defines = _TEMPLATE.findall(head), _DEFINE.findall(head)
        rest = _SET_COMMENT.sub("", _DEFINE.sub("", _TEMPLATE.sub("", head)))
        return rest, set(templates), set(defines)
    (ra, ta, da), (rb, tb, db) = parts(run_lib), parts(committed_lib)
    out = []
    if same_text(ra, rb):
        out.append(same_text(ra, rb))
    for what, a, b in (("table template", ta, tb), ("define() line", da, db)):
        for x in sorted(a - b):
            out.append(f"{what} not in the committed library: {x.strip().splitlines()[0]}")
    return out
