"""The committed list of known misses: cell-states whose written SET model misses its playback
gate (the specification, sections 6.4 and 9, unseen_rel/unseen_abs), each with its measured
error and the run that measured it.

The main job (pohit.flow) judges every characterised state against this list (set_verdicts):
- a state that misses and is NOT listed fails the playback gate, and so CI;
- a listed state that misses stays out of the written tables and stands in UNMET.md with its
  measured error; it does not fail CI;
- a listed state that now passes is reported "now passes: take it off the list" (its tables are
  written: it passed);
- a state that passes and is not listed is written.
A state is keyed (kit, corner, cell, pin, state), the cell by its full name.
"""
from __future__ import annotations

from dataclasses import dataclass, field

# (kit, corner, cell, pin, state) -> measured error and the run that measured it
SET_KNOWN_MISSES: dict = {}


@dataclass
class SetVerdicts:
    """What the known-miss list makes of a cell's states."""
    written: list = field(default_factory=list)          # (pin, state) whose tables are written
    unlisted_misses: list = field(default_factory=list)  # (pin, state, detail): fail the gate
    listed_misses: list = field(default_factory=list)    # (pin, state, detail): UNMET.md, no failure
    now_pass: list = field(default_factory=list)         # (pin, state, listed text): take off the list

    @property
    def gate_passed(self) -> bool:
        return not self.unlisted_misses


def key(kit: str, corner: str, cell: str, pin: str, state: int) -> tuple:
    return (kit, corner, cell, pin, int(state))


def set_verdicts(kit: str, corner: str, cell: str, states, known: dict | None = None) -> SetVerdicts:
    """states: objects with .pin, .state, .passed (True/False; None is undecided and raises) and
    .miss_text() (their measured error)."""
    known = SET_KNOWN_MISSES if known is None else known
    v = SetVerdicts()
    for s in states:
        if s.passed is None:
            raise ValueError(f"{cell} {s.pin}={s.state}: not played back, no verdict")
        k = key(kit, corner, cell, s.pin, s.state)
        if s.passed:
            v.written.append((s.pin, s.state))
            if k in known:
                v.now_pass.append((s.pin, s.state, known[k]))
        elif k in known:
            v.listed_misses.append((s.pin, s.state, s.miss_text()))
        else:
            v.unlisted_misses.append((s.pin, s.state, s.miss_text()))
    return v
