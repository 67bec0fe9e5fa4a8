"""Bilinear interpolation of NLDM tables, with linear extrapolation from the end intervals."""
import numpy as np
import pytest

from checks_support import GOOD, INV, write
from pohit import libread
from pohit.checks.interp import InterpError, bilinear, interval

# index_1 (slew) 3 values, index_2 (load) 3 values; every corner of every cell differs and the
# table is not bilinear as a whole.
T = libread.Table(index_1=np.array([0.1, 0.3, 0.7]), index_2=np.array([0.01, 0.02, 0.05]),
                  values=np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 11.0], [6.0, 13.0, 30.0]]))


@pytest.mark.parametrize("x1, x2, want", [
    # off the grid in both axes, first cell: u = t = 0.5 -> (1 + 2 + 3 + 5) / 4
    (0.2, 0.015, 2.75),
    # last interval of both axes: u = 0.75, t = 2/3 -> 5/12 + 11/6 + 13/4 + 15
    (0.6, 0.04, 20.5),
    # last interval of index_1, first of index_2: u = 0.5, t = 0.3 -> 0.35*3 + 0.15*5 + 0.35*6 + 0.15*13
    (0.5, 0.013, 5.85),
    # first interval of index_1, last of index_2: u = 0.25, t = 0.5 -> 0.375*2 + 0.375*4 + 0.125*5 + 0.125*11
    (0.15, 0.035, 4.25),
    # beyond both ends: u = 1.5, t = 4/3 from the last cell -> 5/6 - 22/3 - 6.5 + 60
    (0.9, 0.06, 47.0),
    # below both starts: u = -0.25, t = -0.5 from the first cell -> 1.875 - 1.25 - 1.125 + 0.625
    (0.05, 0.005, 0.125),
    # on grid in index_2 only: 0.5 * 5 + 0.5 * 13
    (0.5, 0.02, 9.0),
    # grid corners
    (0.1, 0.01, 1.0), (0.7, 0.05, 30.0), (0.7, 0.01, 6.0), (0.1, 0.05, 4.0),
])
def test_values_worked_out_in_the_comments(x1, x2, want):
    assert bilinear(T, x1, x2) == pytest.approx(want, rel=1e-12, abs=1e-12)


def test_axes_are_not_swapped():
    t = libread.Table(index_1=np.array([1.0, 2.0]), index_2=np.array([10.0, 20.0, 40.0]),
                      values=np.array([[0.0, 1.0, 3.0], [100.0, 101.0, 103.0]]))
    assert bilinear(t, 1.5, 30.0) == pytest.approx(52.0)
    assert bilinear(t, 2.0, 10.0) == pytest.approx(100.0)


def test_interval():
    assert interval([0.1, 0.3, 0.7], 0.7) == (1, pytest.approx(1.0))
    assert interval([0.1, 0.3, 0.7], 0.3) == (1, pytest.approx(0.0))
    assert interval([0.1, 0.3, 0.7], 2.0)[0] == 1
    assert interval([0.1, 0.3, 0.7], -1.0)[0] == 0


@pytest.mark.parametrize("axis, x", [([0.1], 0.1), ([0.3, 0.1], 0.2), ([0.1, 0.1, 0.2], 0.15), ([0.1, 0.2], float("nan"))])
def test_bad_axis_or_point_raises(axis, x):
    with pytest.raises(InterpError):
        interval(axis, x)


def test_bad_shape_raises():
    t = libread.Table(index_1=np.array([0.1, 0.2]), index_2=np.array([1.0, 2.0]), values=np.ones((2, 3)))
    with pytest.raises(InterpError):
        bilinear(t, 0.15, 1.5)


def test_agrees_with_opensta(tmp_path):
    """OpenSTA's delay of the chain's first stage (inv_1 driving nand2_1's pin A) equals this
    interpolation, on the grid's inside and extrapolated past the last slew and load."""
    from pohit.checks import path
    inv = libread.arc_tables(libread.read_cell(GOOD, INV), "Y", "A")
    nand = libread.pin_capacitance(libread.read_cell(GOOD, "sky130_fd_sc_hd__nand2_1"), "A")
    buf = libread.arc_tables(libread.read_cell(GOOD, "sky130_fd_sc_hd__clkbuf_8"), "X", "A")
    for k, (slew, load) in enumerate([(0.08, 0.025), (2.1, 1.3)]):
        sdc = write(tmp_path, f"c{k}.sdc", f"set_input_transition {slew} [get_ports a]\nset_load {load} [get_ports y]\n")
        got = path.sta_path(GOOD, tmp_path / f"sta{k}", sdc=sdc)
        rows = {r.pin: r for r in got["rise"].rows}
        # a rises, u1/Y falls: cell_fall at the input slew and nand2's fall_capacitance
        assert rows["u1/Y"].delay == pytest.approx(bilinear(inv["cell_fall"], slew, nand["fall_capacitance"]), abs=6e-5)
        assert rows["u1/Y"].slew == pytest.approx(bilinear(inv["fall_transition"], slew, nand["fall_capacitance"]), abs=6e-5)
        # u3/X rises into the SDC load, at u2/Y's printed slew
        want = bilinear(buf["cell_rise"], rows["u2/Y"].slew, load)
        assert rows["u3/X"].delay == pytest.approx(want, abs=2e-4)
