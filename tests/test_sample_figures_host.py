"""The fixed sample's comparison across hosts (pohit.checks.sample_figures; the specification,
section 6.1): the same clone on two hosts writes the same figures but not always the same last
bits (numpy's least squares go through OpenBLAS, whose kernels the processor picks), so numbers
are compared as figures: full-precision ones within SAMPLE_RTOL of their size (RESIDUAL_ATOL for
rounding residuals), printed ones also within one unit of their last printed digit. A figure
moved for a real reason (a Qcrit by a bisection step, a W(Q) point, a SER) must still show.

tests/fixtures/c-sample-figures-host/ holds a case taken from shared/cases (its README gives the
known answers): the committed nor3_2.set.json of an earlier sample, the same cell written from an
unchanged clone on a host whose OpenBLAS picks another kernel, and the committed file with one
Qcrit raised by 0.125 fC."""
import json
from pathlib import Path

import numpy as np
import pytest

from pohit import ci_sample
from pohit.checks import CheckError
from pohit.checks import sample_figures as sf
from test_sample_figures import _cmp, copy  # noqa: F401  (the committed sample's copy, and its comparison)

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "fixtures" / "c-sample-figures-host"
S = ci_sample.CI.part("sky130A")
COMMITTED = ROOT / S.committed


def _case(name: str) -> str:
    p = CASE / f"{name}.nor3_2.set.json"
    assert p.is_file(), f"the case file {p} is missing"
    return p.read_text()


# --- the case's known answers ---------------------------------------------------------------------
def test_case_other_host_equals_committed():
    assert _case("other_host") != _case("committed")            # not the same bytes
    assert sf.set_json_diff(_case("other_host"), _case("committed")) is None
    assert sf.set_json_diff(_case("committed"), _case("other_host")) is None


def test_case_moved_qcrit_differs():
    d = sf.set_json_diff(_case("moved"), _case("committed"))
    assert d is not None and d.startswith("/states[1]/qcrit_fC: 46.0 (committed 45.875)"), d
    assert sf.set_json_diff(_case("committed"), _case("moved")) is not None


def test_case_garbled_is_an_error_not_a_pass():
    with pytest.raises(CheckError, match="not JSON"):
        sf.set_json_diff(_case("other_host")[:-200], _case("committed"))


# --- the same on the committed sample, through compare() -----------------------------------------
def _perturbed(obj, rel, rng):
    """Every float of a JSON document moved by up to `rel` of itself, as another host's last bits
    move it (integers and text unchanged)."""
    if isinstance(obj, dict):
        return {k: _perturbed(v, rel, rng) for k, v in obj.items()}
    if isinstance(obj, list):
        return [_perturbed(v, rel, rng) for v in obj]
    if isinstance(obj, float):
        return obj * (1 + rel * rng.uniform(-1, 1))
    return obj


def _rewrite(p: Path, fn):
    d = json.loads(p.read_text())
    p.write_text(json.dumps(fn(d), indent=1) + "\n")


def test_every_float_moved_in_its_last_bits_is_the_same_figure(copy):
    rng = np.random.default_rng(27)
    for c in S.set_cells:
        p = copy / f"sky130_fd_sc_hd__{c}.set.json"
        text = p.read_text()
        _rewrite(p, lambda d: _perturbed(d, 1e-13, rng))
        assert p.read_text() != text
    assert _cmp(copy) == []


@pytest.mark.parametrize("where", ["qcrit", "w_point", "ser"])
def test_a_real_move_still_shows(copy, where):
    """A Qcrit by a quarter of a coarse bisection step, a W(Q) sample by 0.01 ps, a SER by a part
    in a million: each far past any host's last bits, each must show."""
    c = S.set_cells[0]
    p = copy / f"sky130_fd_sc_hd__{c}.set.json"

    def move(d):
        if where == "qcrit":
            d["states"][0]["qcrit_fC"] += 0.05
        elif where == "w_point":
            d["states"][0]["samples_direct"][3]["w_ps"] += 0.01
        else:
            d["ser"]["ser_per_s"] *= 1 + 1e-6
        return d
    _rewrite(p, move)
    diffs = _cmp(copy)
    assert len(diffs) == 1 and diffs[0].startswith(f"sky130_fd_sc_hd__{c}.set.json /"), diffs


# --- same_number at its limits, each side --------------------------------------------------------
@pytest.mark.parametrize("factor, equal", [(0.99, True), (1.01, False)])
def test_full_precision_just_inside_and_past_sample_rtol(factor, equal):
    x = 45.875
    for y in (x * (1 + factor * sf.SAMPLE_RTOL), x * (1 - factor * sf.SAMPLE_RTOL)):
        assert sf.same_number(repr(x), repr(y), rounded=False) is equal
        assert sf.same_number(repr(y), repr(x), rounded=False) is equal


def test_full_precision_tiny_figures_are_judged_by_their_own_size():
    """A SER of 1e-40 /s moved by a part in a thousand is a real move, however small in absolute."""
    assert not sf.same_number("1e-40", "1.001e-40", rounded=False)
    assert sf.same_number("1e-40", repr(1e-40 * (1 + 1e-13)), rounded=False)


@pytest.mark.parametrize("a, b, equal", [
    ("169.412698", "169.412699", True),       # one unit of the last printed digit
    ("169.412699", "169.412698", True),
    ("169.412698", "169.412700", False),      # two units
    ("169.412700", "169.412698", False),
    ("1.516468989e-29", "1.516468990e-29", True),
    ("1.516468989e-29", "1.516468991e-29", False),
    ("0.06", "0.07", True),
    ("0.06", "0.08", False),
    ("76", "77", False),                      # integers: counts, exact
    ("76", "76.0", False),
])
def test_printed_numbers_within_one_unit_of_their_last_digit(a, b, equal):
    assert sf.same_number(a, b, rounded=True) is equal


def test_full_precision_numbers_get_no_last_digit_unit():
    """JSON writes the shortest digits of a double, not a rounding: 45.875 and 45.876 are two
    figures."""
    assert not sf.same_number("45.875", "45.876", rounded=False)
    assert sf.same_number("45.875", "45.876", rounded=True)


@pytest.mark.parametrize("key, equal", [("integral_identity_residual", True), ("intervals_rel_difference", True),
                                        ("qcrit_fC", False), ("unmasked_rate_per_s", False)])
def test_residual_bound_holds_only_for_the_residual_figures(key, equal):
    a = json.dumps({key: 0.0}, indent=1)
    b = json.dumps({key: 2e-16}, indent=1)
    assert (sf.set_json_diff(a, b) is None) is equal
    assert (sf.same_text(a, b, rounded=False) is None) is equal


@pytest.mark.parametrize("factor, equal", [(0.99, True), (1.01, False)])
def test_residual_just_inside_and_past_its_bound(factor, equal):
    key = "intervals_rel_difference"
    a = json.dumps({key: 0.0})
    b = json.dumps({key: factor * sf.RESIDUAL_ATOL[key]})
    assert (sf.set_json_diff(a, b) is None) is equal
    assert (sf.set_json_diff(b, a) is None) is equal


def test_not_a_number_never_equals_a_number():
    assert not sf.same_number("nan", "1.0", rounded=True)
    assert not sf.same_number("1.0", "inf", rounded=True)
    assert not sf.same_number("1e308", "inf", rounded=False)


def test_text_around_numbers_must_be_equal():
    assert sf.same_text("inv_1 1.0 ps", "inv_2 1.0 ps") is not None          # a digit inside a name
    assert sf.same_text("nor3_2 1.0 ps", "nor3_2 1.0 fs") is not None
    assert sf.same_text("a 1.0", "a 1.0 2.0") is not None
    assert sf.same_text("a 1.000001\n", "a 1.000002\n") is None
    assert sf.same_text("a 1.0\n", "a 1.0\r\n") is not None                   # line ends
    assert sf.same_text("a\nb", "a") is not None


# --- the error histogram by its pixels --------------------------------------------------------------
def _png(path: Path, arr):
    from matplotlib import image
    image.imsave(str(path), np.asarray(arr, dtype=np.uint8))
    return path


def test_picture_equal_within_one_level_and_not_two(tmp_path):
    base = np.full((6, 8, 3), 100, dtype=np.uint8)
    a = _png(tmp_path / "a.png", base)
    one = base.copy()
    one[2, 3, 1] = 101
    assert sf.picture_diff(_png(tmp_path / "b.png", one), a) is None
    two = base.copy()
    two[2, 3, 1] = 102
    d = sf.picture_diff(_png(tmp_path / "c.png", two), a)
    assert d is not None and "1 pixels differ" in d, d
    assert sf.picture_diff(_png(tmp_path / "d.png", np.full((6, 9, 3), 100)), a) is not None


def test_a_garbled_picture_is_a_difference(tmp_path):
    a = _png(tmp_path / "a.png", np.full((4, 4, 3), 10))
    bad = tmp_path / "bad.png"
    bad.write_bytes(a.read_bytes()[:40])
    d = sf.picture_diff(bad, a)
    assert d is not None and "cannot be read" in d, d


# --- the bounds against the measured moves --------------------------------------------------------------
def test_the_bounds_stand_far_from_the_measured_moves_and_far_below_a_real_one():
    """tests/cases/blas_kernel_moves.json: the fixed sample replayed from its own point store under
    five OpenBLAS kernels and compared float by float with the committed sample. SAMPLE_RTOL is at
    least a thousand times the largest move measured, and a thousand times below a quarter of a
    coarse bisection step on the least Qcrit of the sample; RESIDUAL_ATOL likewise."""
    m = json.loads((ROOT / "tests" / "cases" / "blas_kernel_moves.json").read_text())
    assert {"SkylakeX", "Haswell", "Sandybridge"} <= set(m["kernels"]["run"])
    assert m["overall_largest_relative_move"] > 0
    assert sf.SAMPLE_RTOL >= 1000 * m["overall_largest_relative_move"]
    for key, atol in sf.RESIDUAL_ATOL.items():
        assert atol >= 1000 * m["residuals_largest_absolute"][key]["value"]
    from pohit.set import bisect
    least_qcrit = min(s["qcrit_fC"] for c in S.set_cells
                      for s in json.loads((COMMITTED / f"sky130_fd_sc_hd__{c}.set.json").read_text())["states"])
    assert 1000 * sf.SAMPLE_RTOL <= 0.25 * bisect.COARSE_RES_FC / least_qcrit
