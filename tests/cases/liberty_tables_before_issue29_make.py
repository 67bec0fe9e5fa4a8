"""Makes tests/cases/liberty_tables_before_issue29.json: the timing tables of the committed sample
library before the grid refinement probed the cells its splits made (the library at commit 6b0cf5b,
read with `git show`), each group's index and values, and a digest of each cell's text without its
tables (pohit.checks.sample_figures.without_set_attributes, then every table group taken out).
tests/test_figures_unmoved.py checks that the library written since holds every one of those
points with the same value (the refinement only adds points) and the rest of each cell unchanged.

    .venv/bin/python tests/cases/liberty_tables_before_issue29_make.py
"""
import hashlib
import json
import re
import subprocess
from pathlib import Path

from pohit import libread
from pohit.checks.sample_figures import without_set_attributes

REV = "6b0cf5b"
LIB = "samples/sky130_fd_sc_hd/tt_025C_1v80/pohit_sky130_fd_sc_hd__tt_025C_1v80.lib"
CELLS = ["inv_1", "nand2_1", "nor3_2", "a2bb2oi_1", "fa_1", "clkbuf_8"]
HERE = Path(__file__).resolve().parent
_TABLE = re.compile(r"^[ \t]*(cell_rise|cell_fall|rise_transition|fall_transition) \(.*?^[ \t]*\}[ \t]*\n", re.M | re.S)


def without_tables(cell_text: str) -> str:
    """A cell's text without its SET attributes and its four kinds of table group."""
    return _TABLE.sub("", without_set_attributes(cell_text))


def main():
    root = HERE.parents[1]
    text = subprocess.run(["git", "-C", str(root), "show", f"{REV}:{LIB}"], capture_output=True, text=True,
                          check=True).stdout
    out = {"made_by": f"tests/cases/liberty_tables_before_issue29_make.py on {LIB} at commit {REV}", "cells": {}}
    for c in CELLS:
        name = f"sky130_fd_sc_hd__{c}"
        ct = libread.cell_text(text, name)
        cell = libread.parse(ct)
        groups = []
        for pin in cell.sub("pin"):
            for t in pin.sub("timing"):
                g = {"related_pin": t.attrs["related_pin"], "out_pin": pin.name, "timing_sense": t.attrs["timing_sense"]}
                tabs = {k: libread.table(t.one(k)) for k in libread.TABLE_TYPES}
                g["index_1"] = tabs["cell_rise"].index_1.tolist()
                g["index_2"] = tabs["cell_rise"].index_2.tolist()
                g["values"] = {k: v.values.tolist() for k, v in tabs.items()}
                groups.append(g)
        out["cells"][name] = {"groups": groups,
                              "rest_sha256": hashlib.sha256(without_tables(ct).encode()).hexdigest()}
    (HERE / "liberty_tables_before_issue29.json").write_text(json.dumps(out, separators=(",", ":")) + "\n")


if __name__ == "__main__":
    main()
