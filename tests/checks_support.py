"""Helpers of the sign-off check tests: paths of the synthetic libraries and text edits on them."""
from __future__ import annotations

import re
from pathlib import Path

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
