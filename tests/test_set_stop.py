"""The SET runs' stop once the pulse is over: the product's strike deck (pohit.set.strike:
stop_when_recovered, build_deck, judge_point, injected_fC) and the separately written reference
decks (their own `stop when` text, read by pohit.checks.playback.reference_width with its own
reference_charge_fC).

Without ngspice: the stop line's text for each state, its refusals of bad inputs, the end checks
(the run's end time, the injected charge against the current's integral to that end, checked
against an independent quadrature of the specification's current) and the reference decks' text.
With ngspice (slow): a run stopped early gives the same W, crossing times, vstart and vpeak as the
same deck run to its stop time, for both decks and both states of inv_1; a node held off its rail
never stops early and still fails its end check.
"""
import math
import re
from pathlib import Path

import pytest
from scipy.integrate import quad

from pohit.checks import CheckError, REFERENCE_DECKS
from pohit.checks import playback as pbk
from pohit.kit import load_kit
from pohit.set import SetError
from pohit.set import strike
from pohit.set.strike import StrikeSetup, build_deck, judge_point, stop_when_recovered

REPO = Path(__file__).resolve().parents[1]
SET_DECKS = sorted(REFERENCE_DECKS.glob("*_set_direct.sp")) + sorted(
    (REPO / "tests" / "cases" / "reference_decks" / "ihp-sg13g2").glob("*_set_direct.sp"))
Q_FC = 50.0


def _current(q_fC, t):
    """The specification's current (section 3.1), its own numbers: 150 ps and 50 ps, in A."""
    return q_fC * 1e-15 / (150e-12 - 50e-12) * (math.exp(-t / 150e-12) - math.exp(-t / 50e-12))


# --- the stop line ---------------------------------------------------------------------------------
@pytest.mark.parametrize("state, vdd, want", [
    (0, 1.8, "stop when v(out_y) > -0.1782 when v(out_y) < 0.1782 when time > 5.5e-10 "
             "when time < 1.599999998400e-09"),
    (1, 1.8, "stop when v(out_y) > 1.6218 when v(out_y) < 1.9782 when time > 5.5e-10 "
             "when time < 1.599999998400e-09"),
    (0, 1.2, "stop when v(out_y) > -0.1188 when v(out_y) < 0.1188 when time > 5.5e-10 "
             "when time < 1.599999998400e-09"),
    (1, 1.2, "stop when v(out_y) > 1.0812 when v(out_y) < 1.3188 when time > 5.5e-10 "
             "when time < 1.599999998400e-09"),
])
def test_stop_line_text(state, vdd, want):
    """Literal text: the band 0.99 x 10 % of VDD about the state's rail on both sides, the earliest
    stop 100 ps + 3 x 150 ps, the stop time 1.6 ns less 1e-9 of it; the node's conditions first
    (a first `when` on `time` would make ngspice-45 add a time point at its number)."""
    got = stop_when_recovered(state, vdd, "out_y", 1.6e-9)
    assert got == want
    assert not got.startswith("stop when time")


@pytest.mark.parametrize("args", [
    (2, 1.8, "out_y", 1.6e-9), (-1, 1.8, "out_y", 1.6e-9), (None, 1.8, "out_y", 1.6e-9),
    (0, 0.0, "out_y", 1.6e-9), (0, -1.8, "out_y", 1.6e-9), (0, math.nan, "out_y", 1.6e-9),
    (0, math.inf, "out_y", 1.6e-9), (0, "1.8", "out_y", 1.6e-9), (0, True, "out_y", 1.6e-9),
    (0, 1.8, "Out_Y", 1.6e-9), (0, 1.8, "v(out_y)", 1.6e-9), (0, 1.8, "out y", 1.6e-9), (0, 1.8, "", 1.6e-9),
    (0, 1.8, None, 1.6e-9), (0, 1.8, "out_y", 0.0), (0, 1.8, "out_y", -1.6e-9), (0, 1.8, "out_y", math.nan),
    (0, 1.8, "out_y", 5.5e-10), (0, 1.8, "out_y", 4e-10),
], ids=lambda a: repr(a))
def test_stop_line_refuses_bad_inputs(args):
    """A state not 0/1, a VDD or stop time not a positive number, a stop time not past the earliest
    stop, a node name ngspice would not read as one node: SetError, never a line."""
    with pytest.raises(SetError):
        stop_when_recovered(*args)


@pytest.fixture(scope="module")
def inv_setup():
    """StrikeSetups of sky130A inv_1 (no ngspice; the netlist path is only written into the deck)."""
    kit = load_kit("sky130A", "tt_025C_1v80")

    def make(state, netlist=Path("not_written") / "inv_1.spice"):
        return StrikeSetup(kit=kit, cell="sky130_fd_sc_hd__inv_1", ports=("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
                           inputs=("A",), outputs=("Y",),
                           supplies={"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"},
                           out_pin="Y", state=state, vector={"A": 1 - state}, netlist=netlist, load_pin="A")
    return make


@pytest.mark.parametrize("state", [0, 1])
def test_deck_stops_each_point_and_reads_last_values(inv_setup, state):
    """Each point: its stop line right before its tran, the node's last value and the end time
    echoed as vend and tend, qinj and vpeak to the end (no `to=` past a stopped run's data), and
    `delete all` then `destroy all` before the next point; the old fixed read at 1.59 ns is gone."""
    deck = build_deck(inv_setup(state), [1.0, 2.0])
    body = deck[deck.index(".control"):]
    stop = stop_when_recovered(state, 1.8, "out_y", 1.6e-9)
    assert body.count(f"  {stop}\n  tran 1e-12 1.6e-09 0 1e-12\n") == 1
    for line in ("  let v_last = v(out_y)[length(v(out_y))-1]\n  echo \"vend = $&v_last\"\n",
                 "  let t_last = time[length(time)-1]\n  echo \"tend = $&t_last\"\n",
                 "  meas tran qinj integ i(Vsense) from=0\n  delete all\n  destroy all\nend\n"):
        assert line in body
    assert re.search(r"^  meas tran vpeak (max|min) v\(out_y\) from=1e-10$", body, re.M)
    assert "to=" not in body and "at=1.59e-09" not in body and "vend find" not in body
    assert body.index("delete all") < body.index("destroy all") < body.index("\nend\n")
    # the stop adds no element to the circuit (0 V-tied sources holding its times moved round-off)
    assert [ln.split()[0] for ln in deck.split(".control")[0].splitlines() if re.match(r"^[VIBvib]", ln)] == \
        ["Vvdd", "Vvss", "Vin_A", "Istrike", "Vsense"]


# --- the end checks ---------------------------------------------------------------------------------
@pytest.mark.parametrize("t_after_strike", [0.0, 1e-12, 82.4e-12, 450e-12, 450.28e-12, 792.28e-12, 1.5e-9, 5e-9])
def test_injected_charge_against_quadrature(t_after_strike):
    """strike.injected_fC (the strike deck's strike at 100 ps) and playback.reference_charge_fC (the
    reference decks' at 50 ps) against a numerical integral of the current (scipy quad)."""
    want = quad(lambda t: _current(Q_FC, t), 0.0, t_after_strike, epsabs=0, epsrel=1e-12, limit=200)[0] * 1e15
    assert strike.injected_fC(Q_FC, 100e-12 + t_after_strike) == pytest.approx(want, rel=1e-9, abs=1e-12)
    assert pbk.reference_charge_fC(Q_FC, 50e-12 + t_after_strike) == pytest.approx(want, rel=1e-9, abs=1e-12)


def test_injected_charge_before_the_strike_and_its_limit():
    assert strike.injected_fC(Q_FC, 0.0) == 0.0 and strike.injected_fC(Q_FC, 99e-12) == 0.0
    assert pbk.reference_charge_fC(Q_FC, 0.0) == 0.0 and pbk.reference_charge_fC(Q_FC, 49e-12) == 0.0
    # the earliest stop: 3 tau_alpha after the strike, 92.54 % of Q (literal)
    assert strike.injected_fC(Q_FC, 550e-12) / Q_FC == pytest.approx(0.925381, abs=1e-6)
    assert strike.injected_fC(Q_FC, 100e-12 + 10 * 150e-12) / Q_FC == pytest.approx(1 - 1.5 * math.exp(-10), rel=1e-6)
    for f in (strike.injected_fC, pbk.reference_charge_fC):
        with pytest.raises((SetError, CheckError)):
            f(math.nan, 1e-9)
        with pytest.raises((SetError, CheckError)):
            f(Q_FC, math.inf)


def _strike_meas(state, tend, qinj_fC=None, vend=None):
    due = strike.injected_fC(Q_FC, tend) * (1 if state == 0 else -1)
    return {"vstart": 0.0 if state == 0 else 1.8, "vpeak": 1.3 if state == 0 else 0.5, "w": 2e-10,
            "vend": (0.0 if state == 0 else 1.8) if vend is None else vend, "tend": tend,
            "qinj": (due if qinj_fC is None else qinj_fC) * 1e-15}


@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("tend, ok", [(0.0, False), (1e-10, False), (5.49e-10, False), (5.4999e-10, False), (5.49996e-10, True),
                                      (5.5e-10, True), (5.5028e-10, True), (1.6e-9, True), (1.60001e-9, True),
                                      (1.6002e-9, False), (3.2e-9, False)])
def test_strike_end_time_window(state, tend, ok):
    """A run must end between the earliest stop (550 ps) and its stop time (1.6 ns), each allowed
    1e-5 for the 6 digits ngspice echoes: one ended at 0 (a pause left pending by the point before)
    or before the earliest stop is refused, not read as 'no pulse'."""
    m = _strike_meas(state, tend)
    if ok:
        assert judge_point(state, 1.8, Q_FC, m).tend_s == tend
    else:
        with pytest.raises(SetError, match="ended at"):
            judge_point(state, 1.8, Q_FC, m)


@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("tend", [5.5028e-10, 8.9228e-10])
def test_strike_faults_caught_at_an_early_end(state, tend):
    """At an end before 1.5 ns the check is against the current's integral to that end: the full Q
    (what a run to 1.6 ns would have had) is refused there, and so are the planted faults' values,
    1000 times the due charge (7.1, pC for fC) and the due charge with the other sign (7.2)."""
    due = strike.injected_fC(Q_FC, tend) * (1 if state == 0 else -1)
    assert judge_point(state, 1.8, Q_FC, _strike_meas(state, tend)).qinj_fC == pytest.approx(due, rel=1e-12)
    for bad in (Q_FC * (1 if state == 0 else -1), 1000 * due, -due):
        with pytest.raises(SetError, match="integral of the current"):
            judge_point(state, 1.8, Q_FC, _strike_meas(state, tend, qinj_fC=bad))


def _ref_meas(state, tlast, qin_fC=None):
    due = pbk.reference_charge_fC(Q_FC, tlast) * (1 if state == 0 else -1)
    return {"tc1": 1e-10, "tc2": 3e-10, "tc3": None, "vhi": 1.3 if state == 0 else 1.8,
            "vlo": 0.0 if state == 0 else 0.5, "vlast": 0.0 if state == 0 else 1.8, "tlast": tlast,
            "qin": (due if qin_fC is None else qin_fC) * 1e-15}


@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("tlast, ok", [(0.0, False), (4.99e-10, False), (5.0e-10, True), (5.0014e-10, True),
                                       (1.4e-9, True), (1.4002e-9, False)])
def test_reference_end_time_window(state, tlast, ok):
    if ok:
        assert pbk.reference_width(state, 1.8, Q_FC, _ref_meas(state, tlast)) == pytest.approx(2e-10, rel=1e-9)
    else:
        with pytest.raises(CheckError, match="ended at"):
            pbk.reference_width(state, 1.8, Q_FC, _ref_meas(state, tlast))


@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("tlast", [5.0014e-10, 8.4214e-10])
def test_reference_faults_caught_at_an_early_end(state, tlast):
    due = pbk.reference_charge_fC(Q_FC, tlast) * (1 if state == 0 else -1)
    for bad in (Q_FC * (1 if state == 0 else -1), 1000 * due, -due):
        with pytest.raises(CheckError, match="injected"):
            pbk.reference_width(state, 1.8, Q_FC, _ref_meas(state, tlast, qin_fC=bad))


# --- the reference decks' own stop text ------------------------------------------------------------
@pytest.mark.parametrize("deck", SET_DECKS, ids=lambda p: f"{p.parent.name}/{p.name}")
def test_reference_deck_stop_text(deck):
    """Each of the twelve decks: its strike starts at playback.REF_T_STRIKE (50 ps), its band is
    0.99 of the reader's REF_LEVEL_FRACTION of the deck's own VDD about the rail out_state picks,
    on both sides, the node's conditions come first, then the earliest stop REF_T_SETTLE (50 ps +
    3 x 150 ps) and 1.4 ns less 1e-9 of it; vlast and tlast are the last values, qin runs to the
    end, and each point ends with `delete all` and `destroy all`."""
    text = deck.read_text()
    assert len(pbk.SET_REFERENCE_DECKS) == 2
    assert pbk.REF_T_STRIKE == 50e-12 and pbk.REF_T_SETTLE == pytest.approx(50e-12 + 3 * 150e-12, rel=1e-12)
    assert text.count("(time > 50e-12 ? exp(-(time - 50e-12) / 150e-12) - exp(-(time - 50e-12) / 50e-12) : 0)") == 1
    vdd = float(re.search(r"^v\w+ \w+ 0 (1\.8|1\.2)$", text, re.M).group(1))
    band = 0.99 * pbk.REF_LEVEL_FRACTION * vdd
    m = re.search(r"^  if \{\{out_state\}\} = 0\n    (stop when .*)\n  else\n    (stop when .*)\n  end\n"
                  r"  tran 0\.5p 1\.4n 0 0\.5p\n", text, re.M)
    assert m, deck
    num = r"(-?[\d.]+(?:e-?\d+)?)"
    for k, rail in ((1, 0.0), (2, vdd)):
        s = re.fullmatch(rf"stop when v\((\S+)\) > {num} when v\(\1\) < {num} when time > {num} when time < {num}",
                         m.group(k))
        assert s, m.group(k)
        node, lo, hi, t0, t1 = s.group(1), *(float(x) for x in s.groups()[1:])
        assert lo == pytest.approx(rail - band, abs=1e-12) and hi == pytest.approx(rail + band, abs=1e-12)
        assert t0 == pytest.approx(pbk.REF_T_SETTLE, rel=1e-12)
        assert t1 == pytest.approx(pbk.REF_T_STOP * (1 - 1e-9), rel=1e-12) and t1 < pbk.REF_T_STOP
    assert (f"  let lastv = v({node})[length(v({node}))-1]\n  echo \"vlast = $&lastv\"\n"
            "  let lastt = time[length(time)-1]\n  echo \"tlast = $&lastt\"\n") in text
    assert re.search(r"^  meas tran qin integ i\(\w+\) from=0\n  delete all\n  destroy all\nend\n", text, re.M)
    assert "to=1.4n" not in text and "at=1.39n" not in text
    assert len(re.findall(r"^\s*stop when", text, re.M)) == 2


# --- in ngspice: a stopped run's W is the full run's; a node that never recovers ----------------
def _no_stop(deck: str) -> str:
    """The same deck with its stop lines replaced by a comment-like echo (ngspice runs to the end)."""
    out = re.sub(r"^(\s*)stop when .*$", r'\1echo "no stop"', deck, flags=re.M)
    assert not re.search(r"^\s*stop when", out, re.M) and out != deck
    return out


def _hold(deck: str, node: str, amps: float) -> str:
    """The deck with a current source holding `node` off its rail from 150 ps to the end."""
    return deck.replace("\n.control\n", f"\nIhold 0 {node} PWL(0 0 150p 0 160p {amps})\n.control\n", 1)


@pytest.fixture(scope="module")
def inv(kit, extracted):
    from pohit.set.characterise import cell_pins, make_setup
    ex = extracted("inv_1")
    pins = cell_pins(kit, "inv_1")
    return kit, ex, {s: make_setup(kit, pins, "Y", s, {"A": 1 - s}, ex) for s in (0, 1)}


STATE_CHARGES = {0: [0.1, 60.0, 200.0, 300.0, 400.0], 1: [0.1, 60.0, 120.0, 200.0]}


@pytest.mark.slow
@pytest.mark.parametrize("state", [0, 1])
def test_stopped_run_gives_the_full_runs_width(inv, tmp_path, state):
    """The product's deck as built (it stops) against the same deck without its stop lines (to
    1.6 ns), inv_1 at 0.1 and 60 fC and three charges with a pulse: every W, trig and targ time,
    vstart and vpeak the same as printed (at least two pulses end after the earliest stop, 550 ps,
    where a stop that added time points would move them: ngspice-45 adds one for a first `when` on
    `time`, measured to move W at 120 fC from 5.321202e-10 to 5.321204e-10 s).
    The stopped runs end before 1 ns, the others at 1.6 ns; both pass judge_point."""
    from pohit.spice import run_deck
    _, _, setups = inv
    qs = STATE_CHARGES[state]
    deck = build_deck(setups[state], qs)
    got = run_deck(deck, tmp_path / "stop", "s", expect=strike.MEASURES, allow_failed=("w",))
    full = run_deck(_no_stop(deck), tmp_path / "full", "f", expect=strike.MEASURES, allow_failed=("w",))
    printed = lambda out: [ln.strip() for ln in out.splitlines() if re.match(r"^\s*(vstart|vpeak|w)\s*=", ln)
                           or "failed!" in ln]
    assert printed(got.stdout) == printed(full.stdout)
    assert sum(ln.startswith("w ") for ln in printed(got.stdout)) == 3
    for q, (_, a), (_, b) in zip(qs, got.points, full.points):
        assert a["tend"] < 1e-9 and b["tend"] == pytest.approx(1.6e-9, rel=1e-9)
        pa, pb = judge_point(state, 1.8, q, a), judge_point(state, 1.8, q, b)
        assert pa.w_s == pb.w_s and pa.vpeak_V == pb.vpeak_V and pa.vstart_V == pb.vstart_V
    # at least two pulses end after the earliest stop, where an added time point would show
    targs = [float(re.search(r"targ=\s*(\S+)", ln).group(1)) for ln in printed(got.stdout) if ln.startswith("w ")]
    assert sum(t > 5.5e-10 for t in targs) >= 2, targs


@pytest.mark.slow
@pytest.mark.parametrize("state", [0, 1])
def test_reference_stopped_run_gives_the_full_runs_width(inv, tmp_path, state):
    """The same for inv_1's reference deck: tc1, tc2, tc3 and the state's excursion (vhi at 0,
    vlo at 1) as printed, and the reader's W, stopped against run to 1.4 ns."""
    from pohit.spice import run_deck
    kit, ex, _ = inv
    deck = REFERENCE_DECKS / "inv_1_set_direct.sp"
    text = pbk.read_reference(deck, ex.cell, "Y", kit.conditions.corner)
    qs = STATE_CHARGES[state]
    filled = pbk.fill_reference(text, deck, model_lines="\n".join(kit.model_lines("short")), netlist=ex.rc_netlist,
                                pin="Y", state=state, vector={"A": 1 - state}, charges_fC=qs)
    got = run_deck(filled, tmp_path / "stop", "s", expect=pbk.REF_MEASURES, allow_failed=pbk.REF_ALLOW_FAILED)
    full = run_deck(_no_stop(filled), tmp_path / "full", "f", expect=pbk.REF_MEASURES,
                    allow_failed=pbk.REF_ALLOW_FAILED)
    key = "vhi" if state == 0 else "vlo"
    printed = lambda out: [ln.strip() for ln in out.splitlines()
                           if re.match(rf"^\s*(tc1|tc2|tc3|{key})\s*=", ln) or "failed!" in ln]
    assert printed(got.stdout) == printed(full.stdout)
    for q, (_, a), (_, b) in zip(qs, got.points, full.points):
        assert a["tlast"] < 1e-9 and b["tlast"] == pytest.approx(1.4e-9, rel=1e-9)
        assert pbk.reference_width(state, 1.8, q, a) == pbk.reference_width(state, 1.8, q, b)


@pytest.mark.slow
@pytest.mark.parametrize("state", [0, 1])
def test_node_that_never_recovers_fails_its_end_check(inv, tmp_path, state):
    """A current source holding the struck node off its rail from 150 ps on (1 mA into it at logic
    0, out of it at logic 1): the run never stops early, goes to its stop time, and its last value
    fails the end check (judge_point: 'not recovered'); the injected charge, read through Vsense,
    still passes, so the end check is what refuses it. The same for the reference deck's reader.
    The second point after it in the same deck also runs to its stop time (no pause left pending)."""
    from pohit.spice import run_deck
    kit, ex, setups = inv
    amps = 1e-3 if state == 0 else -1e-3
    deck = _hold(build_deck(setups[state], [5.0, 6.0]), "out_y", amps)
    res = run_deck(deck, tmp_path / "p", "held", expect=strike.MEASURES, allow_failed=("w",))
    for q, (_, m) in zip((5.0, 6.0), res.points):
        assert m["tend"] == pytest.approx(1.6e-9, rel=1e-9)
        assert abs(m["vend"] - (0.0 if state == 0 else 1.8)) > 0.1 * 1.8
        assert abs(m["qinj"] * 1e15 - (1 if state == 0 else -1) * strike.injected_fC(q, m["tend"])) <= 0.005 * q
        with pytest.raises(SetError, match="at the end of the run"):
            judge_point(state, 1.8, q, m)
    deck = REFERENCE_DECKS / "inv_1_set_direct.sp"
    text = pbk.read_reference(deck, ex.cell, "Y", kit.conditions.corner)
    filled = _hold(pbk.fill_reference(text, deck, model_lines="\n".join(kit.model_lines("short")),
                                      netlist=ex.rc_netlist, pin="Y", state=state, vector={"A": 1 - state},
                                      charges_fC=[5.0]), "y", amps)
    res = run_deck(filled, tmp_path / "r", "held", expect=pbk.REF_MEASURES, allow_failed=pbk.REF_ALLOW_FAILED)
    m = res.only()
    assert m["tlast"] == pytest.approx(1.4e-9, rel=1e-9)
    with pytest.raises(CheckError, match="at the end, not back at"):
        pbk.reference_width(state, 1.8, 5.0, m)
