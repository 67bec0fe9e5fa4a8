"""What a run makes, as the stages (pohit.stages) fill it and pohit.flow composes it:

- Outcome: one part's (one kit and corner's) gates, rows of UNMET.md, files written, report.md
  sections, run facts, notes, internal errors and what did not run;
- PartRun: one part as it runs, the record every stage takes: its plan (pohit.preflight.Plan),
  Outcome, folders, progress, and what one stage hands to the next (the extractions, the SET
  ranking rows, the timing stage's state);
- JobOutcome: a job of one or more parts, with what belongs to the whole job.
"""
from __future__ import annotations

import traceback
from dataclasses import dataclass, field
from pathlib import Path

from .errors import PohitError


@dataclass
class Outcome:
    gates: dict = field(default_factory=dict)       # gate name -> {"passed": bool, "detail": str}
    unmet: list = field(default_factory=list)       # [Row] of measured misses
    files: list = field(default_factory=list)
    report: list = field(default_factory=list)      # Markdown sections
    facts: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)       # things the run says to the user (known-miss list)
    internal: list = field(default_factory=list)    # [(where, traceback)] of internal errors (exit 3)
    incomplete: list = field(default_factory=list)  # what did not run: a cell's LVS or SET, a stage
    partial: Path | None = None                     # the run folder while it is made (pohit.outdir)
    error_log: Path | None = None                   # where the internal errors' tracebacks are kept
    time_table: list = field(default_factory=list)  # report.md's section on where the time went
    set_figures: dict = field(default_factory=dict)  # full cell name -> its SET figures for the Liberty
    figures: dict = field(default_factory=dict)     # summary.json's measured figures (kit median, unseen, paths)

    def gate(self, name: str, passed: bool, detail: str = "") -> None:
        self.gates[name] = {"passed": bool(passed), "detail": detail}

    def fail(self, name: str, e: BaseException) -> None:
        """The check `name` failed with `e`. An error Pohit raises on purpose (PohitError: a run or
        check it cannot account for, a missed figure) is a failed check; any other exception is an
        internal error as well, its traceback kept for the log (the command exits 3)."""
        self.gate(name, False, f"{type(e).__name__}: {e}")
        if not isinstance(e, PohitError):
            self.internal.append((name, traceback.format_exc()))

    def did_not_run(self, name: str, e: BaseException) -> None:
        """A product the run was asked for was not made (a cell's extraction or SET, a stage): the
        check `name` fails and the run is incomplete, so it is not moved into the output folder."""
        self.fail(name, e)
        self.incomplete.append(name)

    @property
    def failed(self) -> list:
        return [k for k, v in self.gates.items() if not v["passed"]]


def _no_progress(*a, **k) -> str:
    return ""


@dataclass
class PartRun:
    """One part of a job as it runs: its plan (pohit.preflight.Plan), its Outcome, its folders and
    wall time, and what the stages pass on (pohit.stages: each takes the PartRun and fills it)."""
    plan: object
    res: Outcome
    out_dir: Path                                  # <run>/<library>/<corner>: the files users read
    runs: Path                                     # the part's run folder (extractions, decks, tables)
    wall_s: float = 0.0
    ranked: list = field(default_factory=list)     # the part's ranking rows (pohit.set.rank.CellRank)
    progress: object = None                        # pohit.progress.Progress, or None: nothing said
    resumed: bool = False                          # the run resumes an unfinished one (pohit.outdir)
    t0: float = 0.0                                # time.monotonic() at the part's start
    spice_counts: dict = field(default_factory=dict)   # pohit.spice.counts() at the part's start
    extracted: dict = field(default_factory=dict)  # short cell name -> pohit.extract.Extracted (LVS and DC clean)
    timing: object = None                          # the timing stage's pohit.stages.timing.TimingRun
    known: dict = field(default_factory=dict)      # known-miss lists in place of the committed ones
                                                   # (pohit.known_misses): "set", "ser", "timing"

    def done(self, *a, **k) -> str:
        """Say a step ended on the part's progress (pohit.progress.Progress.done), if it has one."""
        return (self.progress.done if self.progress is not None else _no_progress)(*a, **k)


@dataclass
class JobOutcome:
    """A job of one or more parts (one Outcome each) with what belongs to the whole job: its own
    gates (the sample's figures, the move into place), notes, the list of unmet figures, the
    files written. Gates and notes of a part are named with its kit when the job has several."""
    parts: list = field(default_factory=list)       # [PartRun]
    own: Outcome = field(default_factory=Outcome)
    partial: Path | None = None
    error_log: Path | None = None
    files: list = field(default_factory=list)

    def _tag(self, pr: PartRun) -> str:
        return f"[{pr.plan.kit.name}] " if len(self.parts) > 1 else ""

    @property
    def gates(self) -> dict:
        out = {}
        for pr in self.parts:
            out.update({f"{self._tag(pr)}{k}": v for k, v in pr.res.gates.items()})
        out.update(self.own.gates)
        return out

    @property
    def failed(self) -> list:
        return [k for k, v in self.gates.items() if not v["passed"]]

    @property
    def notes(self) -> list:
        return [f"{self._tag(pr)}{n}" for pr in self.parts for n in pr.res.notes] + self.own.notes

    @property
    def internal(self) -> list:
        return [(f"{self._tag(pr)}{w}", tb) for pr in self.parts for w, tb in pr.res.internal] + self.own.internal

    @property
    def incomplete(self) -> list:
        return [f"{self._tag(pr)}{w}" for pr in self.parts for w in pr.res.incomplete] + self.own.incomplete

    @property
    def unmet(self) -> list:
        return [r for pr in self.parts for r in pr.res.unmet] + self.own.unmet
