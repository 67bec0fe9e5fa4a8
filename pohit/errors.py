"""The one base of every error Pohit raises on purpose.

A PohitError is an outcome Pohit can account for: bad input, a kit file that is not there, a run
or a check whose result it cannot read, a figure that misses its limit. Any other exception inside
a run is an internal error (a fault of Pohit's own code): the `pohit` command then keeps the
traceback in a log file in the run folder and exits 3 (README.md, "Exit codes").
"""


class PohitError(Exception):
    """An error Pohit raises on purpose, naming what is wrong."""


class Refused(PohitError):
    """The preflight refuses the job before anything is deleted or run (exit 2)."""
