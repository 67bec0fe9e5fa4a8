"""Qmax and the sample charges (the specification, sections 3.7 and 3.8).

Qmax is the least charge above Qcrit, on a grid of QMAX_GRID_FC, with
Pcollect(Qmax) / Pcollect(Qcrit) = exp(-(Qmax - Qcrit) / Qs) < limits.QMAX_RATIO, i.e. just past
Qcrit + Qs * ln(1 / QMAX_RATIO) (Qs borrowed, limits.CHARGE_QS_FC). The ratio does not depend
on the area A or on F and K.
Samples: Qi = Qcrit + i (Qmax - Qcrit) / (m - 1), i = 0 .. m-1, with M_SAMPLES = 8: the m the
study docs/set_model_study.md chose with the written model's form (section "Choice" there; the
document itself used 20 samples for its fits in Q: Pulse-width generation probability for gate
SER, section 4.2.2).
"""
from __future__ import annotations

import math

from .. import limits
from . import SetError

QMAX_GRID_FC = 1e-4      # fC: Qmax is the least multiple of this past the ratio limit
M_SAMPLES = 8            # docs/set_model_study.md, "Choice"


def pcollect_ratio(q_fC: float, qcrit_fC: float) -> float:
    """Pcollect(q) / Pcollect(qcrit) = exp(-(q - qcrit) / Qs)."""
    return math.exp(-(q_fC - qcrit_fC) / limits.CHARGE_QS_FC)


def qmax_for(qcrit_fC: float) -> float:
    """The least charge on the QMAX_GRID_FC grid above qcrit_fC whose Pcollect ratio is below
    limits.QMAX_RATIO (the specification, section 3.7)."""
    if not (math.isfinite(qcrit_fC) and qcrit_fC > 0):
        raise SetError(f"Qcrit {qcrit_fC} fC is not a positive number")
    edge = qcrit_fC + limits.CHARGE_QS_FC * math.log(1.0 / limits.QMAX_RATIO)
    k = math.floor(edge / QMAX_GRID_FC) - 1
    for _ in range(8):
        q = round(k * QMAX_GRID_FC, 10)
        if q > qcrit_fC and pcollect_ratio(q, qcrit_fC) < limits.QMAX_RATIO:
            below = round((k - 1) * QMAX_GRID_FC, 10)
            if pcollect_ratio(below, qcrit_fC) < limits.QMAX_RATIO:
                raise SetError(f"Qmax search started past the least charge ({below} fC already passes)")
            return q
        k += 1
    raise SetError(f"no Qmax found near {edge} fC")


def sample_charges(qcrit_fC: float, qmax_fC: float, m: int = M_SAMPLES) -> list[float]:
    """Qi = Qcrit + i (Qmax - Qcrit) / (m - 1), i = 0 .. m-1 (the specification, section 3.8)."""
    if m < 2:
        raise SetError(f"m = {m} samples: at least two are needed")
    if not (math.isfinite(qcrit_fC) and math.isfinite(qmax_fC) and qmax_fC > qcrit_fC > 0):
        raise SetError(f"sample range {qcrit_fC} .. {qmax_fC} fC is not an increasing positive range")
    return [qcrit_fC + i * (qmax_fC - qcrit_fC) / (m - 1) for i in range(m)]
