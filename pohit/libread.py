"""A small reader of Liberty text: groups, simple and complex attributes.

Used to read the kit's shipped Liberty as an independent reference (its index grids and
values for comparison; no value of it is ever written into a Pohit library) and to read
Pohit's own written libraries back in tests. Anything it cannot parse raises LibertyParseError.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .errors import PohitError


class LibertyParseError(PohitError):
    pass


@dataclass
class Group:
    kind: str                       # e.g. cell, pin, timing, cell_rise
    name: str                       # the group's argument ("" when none)
    attrs: dict = field(default_factory=dict)     # simple attributes: name -> str
    complex: dict = field(default_factory=dict)   # complex attributes: name -> list of arg lists
    groups: list = field(default_factory=list)

    def sub(self, kind: str, name: str | None = None) -> list:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind: str, name: str | None = None) -> "Group":
        got = self.sub(kind, name)
        if len(got) != 1:
            raise LibertyParseError(f"{self.kind}({self.name}): expected one {kind}({name or ''}), found {len(got)}")
        return got[0]


_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def _line(text: str, pos: int) -> int:
    return text.count("\n", 0, pos) + 1


def _tokens(text: str):
    """(token, offset) of each token of the text, white space and comments left out."""
    pos = 0
    for m in _TOKEN.finditer(text):
        if m.start() != pos:
            break
        pos = m.end()
        t = m.group(0)
        if t.startswith("/*") and not (len(t) >= 4 and t.endswith("*/")):
            raise LibertyParseError(f"the Liberty text ends inside a comment opened at line {_line(text, m.start())}")
        if t.isspace() or t.startswith("/*") or t.startswith("//") or t == "\\\n":
            continue
        yield t, m.start()
    if pos != len(text):
        if text[pos] == '"':
            raise LibertyParseError(f"the Liberty text ends inside a string opened at line {_line(text, pos)}: "
                                    f"{text[pos:pos + 40]!r}")
        raise LibertyParseError(f"cannot read Liberty text at line {_line(text, pos)} (offset {pos}): "
                                f"{text[pos:pos + 40]!r}")


def _unq(t: str) -> str:
    return t[1:-1] if len(t) >= 2 and t[0] == '"' and t[-1] == '"' else t


def parse(text: str) -> Group:
    """Parse Liberty text holding one top group (library or cell).

    Text that is not Liberty raises LibertyParseError naming the line; text that ends early (cut
    inside a group, an attribute, a string or a comment) raises one saying where it ends."""
    got = list(_tokens(text))
    toks = [t for t, _ in got]
    offsets = [o for _, o in got]
    n = len(toks)
    i = 0

    def at() -> str:
        """The line of token i, for messages."""
        return f"line {_line(text, offsets[i])}"

    def need(where: str) -> str:
        """Token i; LibertyParseError saying where the text ends when there is none."""
        if i >= n:
            raise LibertyParseError(f"the Liberty text ends {where}")
        return toks[i]

    def peek() -> str | None:
        return toks[i] if i < n else None

    def group_body(g: Group):
        nonlocal i
        inside = f"inside group {g.kind}({g.name}), before its closing '}}'"
        while True:
            name = need(inside)
            i += 1
            if name == "}":
                return
            t = need(f"after {name!r} {inside}")
            if t == ":":
                i += 1
                val = []
                while need(f"in attribute {name} of group {g.kind}({g.name}), before its ';'") != ";":
                    if toks[i] in ("{", "}"):
                        raise LibertyParseError(f"attribute {name}: unexpected {toks[i]} at {at()}")
                    val.append(_unq(toks[i]))
                    i += 1
                i += 1
                g.attrs[name] = " ".join(val)
            elif t == "(":
                i += 1
                args, cur = [], []
                while need(f"in {name} (...) of group {g.kind}({g.name}), before its ')'") != ")":
                    if toks[i] == ",":
                        args.append(" ".join(cur))
                        cur = []
                    else:
                        cur.append(_unq(toks[i]))
                    i += 1
                if cur or args:
                    args.append(" ".join(cur))
                i += 1
                if peek() == "{":
                    i += 1
                    sub = Group(kind=name, name=",".join(args))
                    group_body(sub)
                    g.groups.append(sub)
                else:
                    if peek() == ";":
                        i += 1
                    g.complex.setdefault(name, []).append(args)
            else:
                raise LibertyParseError(f"after {name!r}: unexpected {t!r} at {at()}")

    if n == 0:
        raise LibertyParseError("the Liberty text holds no group")
    top = []
    while i < n:
        name = toks[i]
        i += 1
        if need(f"after {name!r}, before the '(' of a top group") != "(":
            raise LibertyParseError(f"expected a group at top, got {name!r} then {toks[i]!r} at {at()}")
        i += 1
        args = []
        while need(f"in the arguments of group {name}, before their ')'") != ")":
            if toks[i] != ",":
                args.append(_unq(toks[i]))
            i += 1
        i += 1
        if need(f"after group {name}({','.join(args)}), before its body '{{'") != "{":
            raise LibertyParseError(f"group {name} has no body: {toks[i]!r} at {at()}")
        i += 1
        g = Group(kind=name, name=",".join(args))
        group_body(g)
        top.append(g)
    if len(top) != 1:
        raise LibertyParseError(f"expected one top group, found {len(top)}")
    return top[0]


def cell_text(lib_text: str, cell: str) -> str:
    """The text of one `cell (...) { ... }` group of a library (from its keyword `cell`, which
    starts a line but for white space), found by brace matching."""
    # searched without a line anchor, which is ten times faster on a kit's Liberty of 13 MB; the
    # line's start is checked after
    for m in re.finditer(r'cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', lib_text):
        if not lib_text[lib_text.rfind("\n", 0, m.start()) + 1:m.start()].strip():
            break
    else:
        raise LibertyParseError(f"no cell {cell} in the library")
    depth, j = 0, m.end() - 1
    while j < len(lib_text):
        c = lib_text[j]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return lib_text[m.start():j + 1]
        j += 1
    raise LibertyParseError(f"cell {cell} is not closed")


_LIB_CACHE: dict = {}


def read_cell(path: Path, cell: str) -> Group:
    path = Path(path)
    if not path.is_file():
        raise LibertyParseError(f"no Liberty file {path}")
    key = (path, path.stat().st_mtime)
    if key not in _LIB_CACHE:
        _LIB_CACHE.clear()
        _LIB_CACHE[key] = path.read_text()
    return parse(cell_text(_LIB_CACHE[key], cell))


def floats(s: str) -> np.ndarray:
    try:
        return np.array([float(x) for x in s.replace("\\", " ").split(",") if x.strip()], dtype=float)
    except ValueError:
        raise LibertyParseError(f"not a list of numbers: {s[:60]!r}") from None


@dataclass(frozen=True)
class Table:
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray            # shape (len(index_1), len(index_2))


def table(g: Group) -> Table:
    """index_1, index_2 and values of a 2-D table group; raises on a missing index or a bad shape."""
    for k in ("index_1", "index_2", "values"):
        if k not in g.complex:
            raise LibertyParseError(f"table {g.kind}: no {k}")
    i1 = floats(g.complex["index_1"][0][0])
    i2 = floats(g.complex["index_2"][0][0])
    rows = [floats(r) for r in g.complex["values"][0]]
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise LibertyParseError(f"table {g.kind}: values are {len(rows)} rows of {[len(r) for r in rows]}, "
                                f"index_1 has {len(i1)} and index_2 {len(i2)}")
    return Table(i1, i2, np.array(rows))


TABLE_TYPES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def arc_groups(cell: Group, out_pin: str, related_pin: str) -> list:
    """[{table type: Table, 'timing_sense': str}] of every timing group related_pin -> out_pin
    (a non-unate pin has a positive_unate and a negative_unate one), in the file's order."""
    pin = cell.one("pin", out_pin)
    out = []
    for t in pin.sub("timing"):
        if t.attrs.get("related_pin") != related_pin:
            continue
        d = {k: table(t.one(k)) for k in TABLE_TYPES}
        d["timing_sense"] = t.attrs.get("timing_sense", "")
        out.append(d)
    return out


def arc_tables(cell: Group, out_pin: str, related_pin: str, sense: str | None = None) -> dict:
    """{table type: Table, 'timing_sense': str} of the timing group related_pin -> out_pin; with
    `sense`, the group of that timing_sense. Anything but exactly one such group raises."""
    groups = [g for g in arc_groups(cell, out_pin, related_pin) if sense is None or g["timing_sense"] == sense]
    if len(groups) != 1:
        raise LibertyParseError(f"{cell.name}: {len(groups)} timing groups from {related_pin} to {out_pin}"
                                + (f" with timing_sense {sense}" if sense else ""))
    return groups[0]


def pin_capacitance(cell: Group, pin: str) -> dict:
    p = cell.one("pin", pin)
    return {k: float(p.attrs[k]) for k in ("capacitance", "rise_capacitance", "fall_capacitance") if k in p.attrs}
