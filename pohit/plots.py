"""matplotlib without a display, and the one way a figure is written (PNG, 90 dpi)."""
from __future__ import annotations

from pathlib import Path


def pyplot():
    """matplotlib.pyplot on the Agg back end (no display is needed)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(fig, png: Path) -> Path:
    """Write `fig` to `png` (its folder made if needed) and close it."""
    plt = pyplot()
    fig.tight_layout()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=90)
    plt.close(fig)
    return png
