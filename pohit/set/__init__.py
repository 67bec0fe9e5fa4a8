"""Single-event-transient (SET) characterisation of one cell's outputs (the specification, section 3).

Per output pin and state: Qcrit by bisection (bisect), Qmax and the m sample charges (sample),
the pulse width of each sample by ngspice runs of pohit/decks/set_strike.sp (strike), the
diffusion area of the off transistors on the struck node (area), the baseline least-squares
polynomials W(Q) in Q (fit), the written model in sqrt(Q - Q0) (model; its form and m fixed by
the study in study, docs/set_model_study.md), Pcollect(Q) and Ppulse(W) (ppulse); characterise
ties these together and write writes the tables. Anything that cannot be accounted for raises
SetError.
"""

from ..errors import PohitError


class SetError(PohitError):
    """An SET step gave no result it can account for (never a default value)."""
