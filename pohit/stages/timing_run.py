"""What the timing stages share (pohit.stages.timing, unseen, paths, plain): TimingRun, the
timing stage's inputs and what it decided (the cells timed, what the candidate library's gates
left out, the written library), which the later stages read; and run_gate, how each check on the
written library is run and recorded.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ..kit import Kit
from ..outcome import Outcome


@dataclass
class TimingRun:
    """What the timing stage's steps and gates share, and the later timing stages read (made by
    pohit.stages.timing.run_timing): the job's inputs, what the candidate library's gates left
    out, and the written library."""
    kit: Kit
    cells: list                 # the timing cells asked (short names)
    runs: Path                  # the run folder
    res: Outcome
    workers: int
    paths: tuple                # the timed paths (pohit.checks.path.PathSpec)
    done: object                # progress: done(what, item="", k=0, n=0)
    known: dict | None = None   # the timing known-miss list (None: pohit.known_misses.TIMING_KNOWN_MISSES)
    plain_cells: list | None = None   # the cells run on the kit's plain netlists (None: every one of cells)
    timed: list = field(default_factory=list)       # CellTiming of each cell's extracted netlist
    nets: dict = field(default_factory=dict)        # full cell name -> extracted netlist
    exclude: list = field(default_factory=list)     # left out of the written library: cells, (cell, related, out)
    dropped: dict = field(default_factory=lambda: {"kit median": [], "unseen points": []})   # a gate's misses left out
    listed_out: dict = field(default_factory=dict)  # cell left out as a listed known miss -> why
    unseen_pts: list = field(default_factory=list)  # the candidate library's unseen comparisons
    lib: Path | None = None                         # the written library
    written: list = field(default_factory=list)     # the cells it holds (full names)
    six_use: list = field(default_factory=list)     # its cells the second Yosys design must use

    @property
    def asked(self) -> list:
        return [self.kit.cell_name(c) for c in self.cells]


# Checks on the written library: each failing CI when missed. A gate function takes the TimingRun
# and returns its detail; it raises when its check misses or cannot run.
def run_gate(st: TimingRun, name: str, fn) -> None:
    """Run one gate and record it on the Outcome: passed with its detail, else failed (a check that
    misses, or cannot run, fails; an exception that is not a PohitError is an internal error too)."""
    try:
        detail = fn(st)
        st.res.gate(name, True, detail or "")
    except Exception as e:  # a check that misses, or cannot run, fails
        st.res.fail(name, e)
    st.done(name)
