"""SET strike deck in ngspice on the extracted sky130_fd_sc_hd__inv_1: the injected charge, its
direction per state, the operating-point area, and decks that must fail."""
import re
from pathlib import Path

import pytest

from pohit.checks import CheckError
from pohit.checks import REFERENCE_DECKS
from pohit.checks import playback as pbk
from pohit.set import SetError
from pohit.set.area import area_for_state
from pohit.set.characterise import cell_pins, make_setup
from pohit.set.strike import MEASURES, build_deck, injected_fC, run_charges
from pohit.spice import run_deck

REF = REFERENCE_DECKS / "inv_1_set_direct.sp"


@pytest.fixture(scope="module")
def inv(kit, extracted):
    ex = extracted("inv_1")
    pins = cell_pins(kit, "inv_1")
    setups = {s: make_setup(kit, pins, "Y", s, {"A": 1 - s}, ex) for s in (0, 1)}
    return kit, ex, setups


@pytest.mark.parametrize("state", [0, 1])
def test_source_integral_and_direction(inv, tmp_path, state):
    """integ of i(Vsense) (the 0 V source in series), from 0 to the run's end (it stops once the
    pulse is over, here before 1 ns), is +1 (state 0) or -1 (state 1) times
    the specification's current integrated from the strike to that end (injected_fC), within 0.5 %
    of Q, at two charges; the node moves away from its rail accordingly."""
    kit, ex, setups = inv
    s = setups[state]
    charges = [12.5, 60.0]
    res = run_deck(build_deck(s, charges), tmp_path, "q", expect=MEASURES, allow_failed=("w",))
    assert len(res.points) == 2
    for q, (label, m) in zip(charges, res.points):
        assert float(label) == q
        got = m["qinj"] * 1e15
        assert 5.5e-10 < m["tend"] < 1e-9, m["tend"]            # stopped well before 1.6 ns
        want = (1 if state == 0 else -1) * injected_fC(q, m["tend"])
        assert abs(got - want) <= 0.005 * q, (state, q, got)
        assert abs(abs(got) - q) > 0.01 * q                      # a share of Q was still to come
        if state == 0:
            assert m["vstart"] < 0.05 and m["vpeak"] > m["vstart"] + 0.05
        else:
            assert m["vstart"] > 1.75 and m["vpeak"] < m["vstart"] - 0.05
    pts = run_charges(s, charges, tmp_path / "judged")
    assert [p.q_fC for p in pts] == charges
    assert all(abs(p.qinj_fC - (1 if state == 0 else -1) * injected_fC(p.q_fC, p.tend_s)) <= 0.005 * p.q_fC
               for p in pts)


def test_template_direction_lines(inv):
    _, _, setups = inv
    d0, d1 = build_deck(setups[0], [1.0]), build_deck(setups[1], [1.0])
    assert re.search(r"^Istrike 0 strike_src EXP", d0, re.M)
    assert re.search(r"^Istrike strike_src 0 EXP", d1, re.M)
    assert "vpeak max" in d0 and "vpeak min" in d1
    assert "val=0.9 rise=1 targ" in d0 and "val=0.9 fall=1 targ" in d1
    assert len(re.findall(r"^Xload\d", d0, re.M)) == 4
    assert re.search(r"tran \S+ \S+ 0 1e-12$", d0, re.M)
    # each run stops once its node is back within 0.99 x 10 % of VDD of the state's rail
    assert "\n  stop when v(out_y) > -0.1782 when v(out_y) < 0.1782 when time > 5.5e-10 " in d0
    assert "\n  stop when v(out_y) > 1.6218 when v(out_y) < 1.9782 when time > 5.5e-10 " in d1
    assert re.search(r"tran \S+ \S+ 0 2.5e-13$", build_deck(setups[0], [1.0], tmax_step=0.25e-12), re.M)


def test_area_from_operating_point_and_independent_regex(inv, tmp_path):
    """A per state: the OFF transistors' diffusion on Y. Read independently from the extracted
    netlist text: state 0 (Y low, A high) -> the p-channel device, state 1 -> the n-channel one."""
    kit, ex, setups = inv
    text = ex.netlists["c"].read_text()      # the capacitance-only form: the devices and their diffusion on net Y, no wiring resistors
    want = {}
    for line in text.splitlines():
        m = re.match(r"^X\S+ (\S+) (\S+) (\S+) \S+ (\S+)(.*)$", line)
        if not m:
            continue
        d, g, s, model, params = m.groups()
        kv = dict(re.findall(r"(\w+)=([\d.eE+-]+)", params))
        a = (float(kv["ad"]) if d == "Y" else 0.0) + (float(kv["as"]) if s == "Y" else 0.0)
        key = 0 if "pfet" in model else 1     # state whose off device this is
        want[key] = want.get(key, 0.0) + a
    for state in (0, 1):
        r = area_for_state(setups[state], ex, tmp_path / f"op{state}")
        assert r.area_cm2 == pytest.approx(want[state] * 1e-8, rel=1e-12, abs=0)
        assert r.levels["Y"] == pytest.approx(0.0 if state == 0 else 1.8, abs=0.01)
    assert want[0] != pytest.approx(want[1], rel=0.2)      # a swapped state would show


def test_broken_deck_raises(inv, tmp_path):
    kit, ex, setups = inv
    import dataclasses
    broken = dataclasses.replace(setups[0], netlist=tmp_path / "missing.spice")
    with pytest.raises(SetError):
        run_charges(broken, [10.0], tmp_path / "b")
    with pytest.raises(SetError):
        run_charges(setups[0], [10.0, 10.0], tmp_path / "c")     # repeated charge
    with pytest.raises(SetError):
        run_charges(setups[0], [], tmp_path / "d")
    with pytest.raises(SetError):
        run_charges(setups[0], [-1.0], tmp_path / "e")


def test_reference_deck_missing_or_broken(inv, tmp_path):
    kit, ex, _ = inv
    with pytest.raises(CheckError):
        pbk.run_reference(kit, tmp_path / "none.sp", ex.cell, "Y", 0, ex.rc_netlist, [50.0], tmp_path / "r0",
                          vector={"A": 1})
    bad = tmp_path / "bad.sp"
    bad.write_text(REF.read_text().replace("tran 0.5p 1.4n 0 0.5p", "tran 0.5p 1.4n 0 0.5p\n  foo bar baz"))
    with pytest.raises(CheckError):
        pbk.run_reference(kit, bad, ex.cell, "Y", 0, ex.rc_netlist, [50.0], tmp_path / "r1",
                          vector={"A": 1})
    crash = tmp_path / "crash.sp"
    crash.write_text(REF.read_text().replace("xhit a 0 0 pwr pwr y", "xhit a 0 0 pwr y"))
    with pytest.raises(CheckError):
        pbk.run_reference(kit, crash, ex.cell, "Y", 0, ex.rc_netlist, [50.0], tmp_path / "r2",
                          vector={"A": 1})
    # the netlist the deck includes is missing
    with pytest.raises(CheckError):
        pbk.run_reference(kit, REF, ex.cell, "Y", 0, tmp_path / "gone.spice", [50.0], tmp_path / "r3",
                          vector={"A": 1})


@pytest.mark.parametrize("state", [0, 1])
def test_strike_deck_against_reference_deck(inv, tmp_path, state):
    """W of the product's deck against the separately written deck at three charges (one below
    Qcrit in both) within the playback bound."""
    from pohit import limits
    kit, ex, setups = inv
    charges = [20.0, 100.0, 120.0] if state == 0 else [20.0, 50.0, 70.0]
    mine = [p.w_s for p in run_charges(setups[state], charges, tmp_path / "m")]
    ref = pbk.run_reference(kit, REF, ex.cell, "Y", state, ex.rc_netlist, charges, tmp_path / "r",
                            vector={"A": 1 - state})
    assert mine[0] == 0.0 and ref[0] == 0.0
    for a, b in zip(mine[1:], ref[1:]):
        assert b > 50e-12
        assert limits.within_unseen(a, b), (a, b)
        assert abs(a - b) <= 0.01 * b
