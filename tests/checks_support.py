"""Helpers of the tests: paths of the synthetic libraries and text edits on them (the sign-off checks);
a folder made read-only (the output folder's refusals)."""
from __future__ import annotations

import re
import subprocess
from contextlib import contextmanager
from pathlib import Path

import pytest

from pohit import libread

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "synthetic_hd.lib"          # made-up values, see tests/cases/make_synthetic.py
KITLIKE = CASES / "synthetic_kit.lib"      # made-up stand-in for the kit's Liberty
NOR3 = CASES / "synthetic_nor3.lib"        # inv_1, nor3_2, clkbuf_8: no two-input gate
INV, NAND, BUF = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__clkbuf_8"
CELLS = (INV, NAND, BUF)


def write(tmp: Path, name: str, text: str) -> Path:
    p = Path(tmp) / name
    p.write_text(text)
    return p


def without_cell(text: str, cell: str) -> str:
    c = libread.cell_text(text, cell)
    assert c in text
    return text.replace(c, "", 1)


def without_group(text: str, cell: str, kind: str) -> str:
    """Drop the first `kind (...) { ... }` group (e.g. rise_transition) inside `cell`."""
    c = libread.cell_text(text, cell)
    m = re.search(rf"^\s*{kind}\s*\([^)]*\)\s*\{{.*?\}}\n", c, re.M | re.S)
    assert m, kind
    return text.replace(c, c[:m.start()] + "\n" + c[m.end():], 1)


_VALUES = re.compile(r"(values\s*\(\s*\\?\s*)(.*?)(\);)", re.S)


def map_values(text: str, fn) -> str:
    """Rewrite every number of every values(...) table: fn(cell, table_kind, k, x) -> new x,
    k counting the table's entries row by row."""
    out, pos = [], 0
    cell_starts = [(m.start(), m.group(1)) for m in re.finditer(r'cell \("([^"]+)"\)', text)]
    for m in _VALUES.finditer(text):
        cell = [c for s, c in cell_starts if s < m.start()][-1]
        kind = re.findall(r"(\w+)\s*\(\"del_1_7_7\"\)\s*\{", text[:m.start()])[-1]
        counter = iter(range(10 ** 6))
        body = re.sub(r"-?\d+\.\d+(?:e[-+]?\d+)?",
                      lambda n: f"{fn(cell, kind, next(counter), float(n.group(0))):.12g}", m.group(2))
        out.append(text[pos:m.start()] + m.group(1) + body + m.group(3))
        pos = m.end()
    out.append(text[pos:])
    return "".join(out)


def _writable(folder) -> bool:
    try:
        (folder / ".probe").write_text("")
        (folder / ".probe").unlink()
        return True
    except OSError:
        return False


@contextmanager
def read_only(folder):
    """`folder` made read-only for this process: mode 555, and where that does not bind (root),
    the immutable attribute. Fails, never skips, if neither makes it read-only."""
    mode = folder.stat().st_mode
    folder.chmod(0o555)
    immutable = False
    try:
        if _writable(folder):
            r = subprocess.run(["chattr", "+i", str(folder)], capture_output=True, text=True)
            immutable = r.returncode == 0
        if _writable(folder):
            pytest.fail(f"cannot make {folder} read-only here (chmod 555 and chattr +i both leave it writable)")
        yield folder
    finally:
        if immutable:
            subprocess.run(["chattr", "-i", str(folder)], check=True)
        folder.chmod(mode)
