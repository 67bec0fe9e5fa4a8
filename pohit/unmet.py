"""The list of unmet figures: every figure not met and every item of the specification not yet
built, each with its reason and, where there is one, its measured error. UNMET.md is written
from this by the main job and printed by CI. It is empty only when all is built and met.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Row:
    item: str          # what: a cell, state, arc, figure or section of the specification
    section: str       # the specification's section it belongs to
    reason: str        # why it stands here
    measured: str = "" # its measured error, where there is one


# Items of the specification not built yet (the specification's sections in brackets).
NOT_BUILT = (
    [Row("timing of sg13g2_stdcell", "2.3, 2.4, 5", "not built yet: the ihp-sg13g2 pass has its SET side only; no "
         "Liberty of sg13g2_stdcell is written (its timing library is to hold sg13g2_inv_1, sg13g2_nand2_1 and "
         "sg13g2_buf_1 for Yosys)"),
       Row("sa/sb and the wiring resistance in the product's extracted netlists", "5, 9 (kit_median_extracted)",
           "built as the netlist form c+sasb+r (`pohit run --netlist-form c+sasb+r`), not the product's: with it "
           "nand2_1, which section 5 requires in the written library (its two-input gate for Yosys), misses the "
           "kit median, while mux2i_4 meets it (8.54 %); docs/results.md, 'Netlist forms'",
           "nand2_1 tables' median 10.41 % over 392 entries, worst 88.2 % at A->Y cell_fall[6][0] (`pohit run --out out --kit sky130A --netlist-form "
           "c+sasb+r --workers 2` at commit 0b261f984af1, 2026-12-19)"),
       Row("the tests' and CI's time on 2 cores", "6.7, 9 (ci_minutes)",
           "within ci_minutes (60 min) on this project's machine, but not shown within it on every machine of "
           "its kind: a slower one ran the CI of 6b0cf5b in 5012 s (83.5 min) where this one took 1875 s, 2.67 "
           "times as long, and at that ratio the CI of 7ac42d1 would take about 3670 s there (an estimate, not "
           "measured); above the aim of 35 minutes for CI; README, 'CI's time', says where the time goes, "
           "what was cut and what each cut measured",
           "CI 1375 s: the fixed sample 923 s, the tests 432 s (.ci/run on a fresh clone of 7ac42d1, 2 pinned "
           "cores, 2026-12-20 22:46 UTC); 1875 s at 6b0cf5b on this machine (2026-12-20 20:26 UTC)"),
       Row("rest of sky130_fd_sc_hd's combinational cells", "2.3, 2.5, 9 (library_hours)",
           "not built yet: SET, SER and ranking of every combinational cell of the kit's Liberty (section 2.5) with "
           "their playback; library_hours (2 h on 8 workers) not measured"),
       Row("sky130_fd_sc_hd corners other than tt_025C_1v80", "2.3", "not built yet")])


def render(rows: list[Row], header: str = "") -> str:
    lines = ["# Unmet figures and items not yet built", ""]
    if header:
        lines += [header, ""]
    if not rows:
        lines.append("None: every item of the specification is built and every figure is met.")
        return "\n".join(lines) + "\n"
    lines += ["| item | specification | reason | measured |", "|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r.item} | {r.section} | {r.reason} | {r.measured or '-'} |")
    lines += ["", f"{len(rows)} rows. No release while this list holds a row."]
    return "\n".join(lines) + "\n"


def write(path: Path, measured_rows: list[Row], header: str = "") -> list[Row]:
    rows = list(measured_rows) + NOT_BUILT
    Path(path).write_text(render(rows, header))
    return rows
