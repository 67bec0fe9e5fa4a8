"""Timed path gate (the specification, section 9: path_rel), the judge and the runs around it:
the failure message's figures, one edge or one path missing on either side of the limit while
the rest pass, the 2 % rail check just past and just within on each measured point, and the
reference run that cannot run or does not settle (CheckError, never a pass).

The judge and rail tests need no tool; the reference-run tests run ngspice (a second or so each)
on the cells' extracted netlists, and check_paths' bookkeeping is tested with its OpenSTA and
ngspice steps replaced by given figures."""
import math
import re
import stat
from dataclasses import replace

import pytest

from checks_support import GOOD, write
from pohit import limits
from pohit.checks import CheckError, CheckFailed, GateFailed, path

PS = 1e-12
SEVEN = GOOD.with_name("synthetic_seven.lib")   # the seven cells, made-up values (tests/cases/make_synthetic.py)
VDD = 1.8
PAST, WITHIN = 0.0201, 0.0199        # fractions of VDD off a rail; 2 % is the method's bound
_MSG = re.compile(r"^(rise|fall) input: STA (-?[0-9.]+) ps, ngspice (-?[0-9.]+) ps, error ([0-9.]+)% "
                  r"> the specification's limit of ([0-9.]+)%$")


# --- the failure message's figures -----------------------------------------------------------------

@pytest.mark.parametrize("sta_ps, ref_ps", [(212.34, 187.21), (1.57, 3.11), (3105.5, 2504.25), (80.0, 101.5)])
def test_message_gives_both_delays_in_ps(sta_ps, ref_ps):
    """The figures printed in a failure are the given delays in ps and their error in %.
    Catches: a message that scales either delay by 1e15 (fs) or 1e9 (ns) instead of 1e12, or
    prints one delay in the other's place."""
    sta = {"rise": sta_ps * PS, "fall": 300 * PS}
    ref = {"rise": ref_ps * PS, "fall": 300 * PS}
    fails = path.judge(sta, ref)
    assert len(fails) == 1
    m = _MSG.match(fails[0])
    assert m, fails[0]
    edge, s, r, err, lim = m.groups()
    assert edge == "rise"
    assert float(s) == pytest.approx(sta_ps, abs=0.006)
    assert float(r) == pytest.approx(ref_ps, abs=0.006)
    assert float(err) == pytest.approx(100 * abs(sta_ps - ref_ps) / ref_ps, abs=0.0006)
    assert float(lim) == pytest.approx(100 * limits.PATH_REL)


def test_message_of_judge_paths_names_path_and_figures():
    """judge_paths prefixes each failure with its path's name; the figures are judge's."""
    sta = {"chain": {"rise": 200 * PS, "fall": 300 * PS}, "fa_cout": {"rise": 523.4 * PS, "fall": 400 * PS}}
    ref = {"chain": {"rise": 200 * PS, "fall": 300 * PS}, "fa_cout": {"rise": 612.7 * PS, "fall": 400 * PS}}
    fails = path.judge_paths(sta, ref)
    assert len(fails) == 1 and fails[0].startswith("fa_cout: ")
    m = _MSG.match(fails[0][len("fa_cout: "):])
    assert m and float(m.group(2)) == pytest.approx(523.4, abs=0.006) and float(m.group(3)) == pytest.approx(612.7, abs=0.006)


# --- one item off, the rest on: over and under, just past and just within ---------------------------

REF = {"rise": 250 * PS, "fall": 400 * PS}


def _off(ref, rel):
    return {e: v * (1 + rel) for e, v in ref.items()}


@pytest.mark.parametrize("side", [1, -1], ids=["over", "under"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_one_edge_just_past_fails_alone(edge, side):
    """STA 10.01 % above or BELOW ngspice on one edge, the other edge 9.99 % off the other way:
    that edge alone fails.
    Catches: a one-sided test (s - r > limit * r), which never fails a too-fast STA, and an
    `and` of the edges in place of one verdict per edge."""
    sta = _off(REF, -side * 0.0999)
    sta[edge] = REF[edge] * (1 + side * 0.1001)
    fails = path.judge(sta, REF)
    assert len(fails) == 1 and fails[0].startswith(f"{edge} input"), fails
    assert "10.010%" in fails[0]


@pytest.mark.parametrize("side", [1, -1], ids=["over", "under"])
def test_both_edges_just_within_pass(side):
    """9.99 % over or under on both edges passes."""
    assert path.judge(_off(REF, side * 0.0999), REF) == []


NAMES = [p.name for p in path.PATHS]


@pytest.mark.parametrize("side", [1, -1], ids=["over", "under"])
@pytest.mark.parametrize("bad", NAMES)
def test_one_path_just_past_fails_alone(bad, side):
    """One path 10.01 % over or under on its fall edge, every other path and edge 9.99 % off (on
    alternating sides): only that path and edge is listed.
    Catches: judge_paths stopping at its first path, dropping a path, or judging one path's STA
    figures against another's references."""
    refs = {n: {"rise": (200 + 50 * i) * PS, "fall": (300 + 70 * i) * PS} for i, n in enumerate(NAMES)}
    sta = {n: _off(r, (-1) ** i * 0.0999) for i, (n, r) in enumerate(refs.items())}
    sta[bad]["fall"] = refs[bad]["fall"] * (1 + side * 0.1001)
    fails = path.judge_paths(sta, refs)
    assert len(fails) == 1 and fails[0].startswith(f"{bad}: fall input"), fails


def test_paths_just_within_pass_and_a_missing_path_fails():
    refs = {n: {"rise": 200 * PS, "fall": 300 * PS} for n in NAMES}
    sta = {n: _off(r, 0.0999 if i % 2 else -0.0999) for i, (n, r) in enumerate(refs.items())}
    assert path.judge_paths(sta, refs) == []
    cut = {n: v for n, v in sta.items() if n != NAMES[-1]}
    assert path.judge_paths(cut, refs) == [f"{NAMES[-1]}: no STA delays"]
    cut = {n: v for n, v in refs.items() if n != NAMES[-1]}
    assert path.judge_paths(sta, cut) == [f"{NAMES[-1]}: no reference delays"]


# --- check_paths: every path runs, every miss is listed ---------------------------------------------

class _Fake:
    """Stands in for sta_path and spice_path: each path's figures from a table, in seconds; a
    path named in `broken` cannot run (CheckError from its reference run)."""

    def __init__(self, sta, ref, broken=()):
        self.sta, self.ref, self.broken, self.calls = sta, ref, set(broken), []

    def sta_path(self, liberty_path, run_dir, verilog=None, sdc=path.CHAIN_SDC, spec=path.CHAIN_SPEC):
        self.calls.append(("sta", spec.name))
        return {e: path.StaPath(edge=e, arrival=v / 1e-9, rows=()) for e, v in self.sta[spec.name].items()}

    def spice_path(self, netlists, run_dir, fig, sdc=path.CHAIN_SDC, kit=None, deck_path=None, spec=path.CHAIN_SPEC):
        self.calls.append(("spice", spec.name))
        if spec.name in self.broken:
            raise CheckError("ngspice exited 1")
        return dict(self.ref[spec.name])


@pytest.fixture
def fake(monkeypatch):
    from pohit.kit import load_kit

    def make(sta, ref, broken=()):
        f = _Fake(sta, ref, broken)
        monkeypatch.setattr(path, "sta_path", f.sta_path)
        monkeypatch.setattr(path, "spice_path", f.spice_path)
        return f
    nets = {c: GOOD for c in path.path_cells()}          # never read: the runs are replaced
    return make, nets, load_kit()


def _tables(off):
    refs = {n: {"rise": (200 + 50 * i) * PS, "fall": (300 + 70 * i) * PS} for i, n in enumerate(NAMES)}
    sta = {n: {e: v * (1 + off.get((n, e), 0.0)) for e, v in r.items()} for n, r in refs.items()}
    return sta, refs


def test_check_paths_passes_and_returns_every_path(tmp_path, fake):
    make, nets, kit = fake
    sta, refs = _tables({(NAMES[0], "rise"): 0.0999, (NAMES[-1], "fall"): -0.0999})
    f = make(sta, refs)
    got = path.check_paths(GOOD, tmp_path, netlists=nets, kit=kit)
    assert list(got) == NAMES
    for n, r in got.items():
        assert r.reference_s == refs[n]
        assert r.sta_s == pytest.approx(sta[n], rel=1e-12)
    assert [c for c in f.calls if c[0] == "spice"] == [("spice", n) for n in NAMES]


@pytest.mark.parametrize("side", [1, -1], ids=["over", "under"])
def test_check_paths_lists_every_miss_after_running_all(tmp_path, fake, side):
    """The first and the last path each miss on one edge (10.01 %): GateFailed names both paths
    and edges and no other, and every path ran. Catches: stopping at the first miss."""
    make, nets, kit = fake
    off = {(NAMES[0], "rise"): side * 0.1001, (NAMES[-1], "fall"): side * 0.1001}
    f = make(*_tables(off))
    with pytest.raises(GateFailed) as e:
        path.check_paths(GOOD, tmp_path, netlists=nets, kit=kit)
    lines = str(e.value).splitlines()[1:]
    assert [ln.strip().split(" input")[0] for ln in lines] == [f"{NAMES[0]}: rise", f"{NAMES[-1]}: fall"]
    assert [c for c in f.calls if c[0] == "spice"] == [("spice", n) for n in NAMES]


def test_check_paths_one_path_cannot_run(tmp_path, fake):
    """A path whose reference run fails: CheckError naming it, after the others ran; a miss
    among the others is named in the same message. Never GateFailed, never a pass."""
    make, nets, kit = fake
    f = make(*_tables({(NAMES[-1], "rise"): 0.2}), broken=[NAMES[1]])
    with pytest.raises(CheckError) as e:
        path.check_paths(GOOD, tmp_path, netlists=nets, kit=kit)
    msg = str(e.value)
    assert f"{NAMES[1]}: ngspice exited 1" in msg and f"{NAMES[-1]}: rise input" in msg
    assert [c for c in f.calls if c[0] == "spice"] == [("spice", n) for n in NAMES]


def test_check_paths_refuses_no_paths_and_repeated_names(tmp_path, fake):
    make, nets, kit = fake
    make(*_tables({}))
    with pytest.raises(CheckError, match="no paths"):
        path.check_paths(GOOD, tmp_path, netlists=nets, kit=kit, paths=())
    with pytest.raises(CheckError, match="repeat"):
        path.check_paths(GOOD, tmp_path, netlists=nets, kit=kit, paths=(path.PATHS[0], path.PATHS[0]))


# --- the rail check ---------------------------------------------------------------------------------

_POINTS = ["y_start", "y_between", "y_end"]


def _settled(rising):
    lo, hi = (0.0, VDD) if rising else (VDD, 0.0)
    return {"y_start": lo, "y_between": hi, "y_end": lo}


@pytest.mark.parametrize("rising", [True, False], ids=["y_follows_a", "y_inverts_a"])
@pytest.mark.parametrize("point", _POINTS)
@pytest.mark.parametrize("side", [1, -1], ids=["toward_other_rail", "beyond_rail"])
def test_rail_just_past_and_just_within(point, rising, side):
    """2.01 % of VDD off its rail at one measured point (toward the other rail or beyond it):
    CheckError; 1.99 %: passes. Literal fractions, so a changed RAIL_FRACTION fails here."""
    ys = _settled(rising)
    toward = 1 if ys[point] == 0.0 else -1              # direction to the other rail
    for frac, ok in ((WITHIN, True), (PAST, False)):
        v = dict(ys)
        v[point] = ys[point] + side * toward * frac * VDD
        if ok:
            path.rail_check(v["y_start"], v["y_between"], v["y_end"], VDD, rising=rising)
        else:
            with pytest.raises(CheckError, match="not settled"):
                path.rail_check(v["y_start"], v["y_between"], v["y_end"], VDD, rising=rising)


@pytest.mark.parametrize("rising", [True, False])
def test_rail_wrong_sense_or_nan_fails(rising):
    """Settled levels of the other sense fail (an inverting path read as a following one), and a
    NaN level fails."""
    ys = _settled(not rising)
    with pytest.raises(CheckError):
        path.rail_check(ys["y_start"], ys["y_between"], ys["y_end"], VDD, rising=rising)
    ys = _settled(rising)
    for p in _POINTS:
        v = dict(ys, **{p: math.nan})
        with pytest.raises(CheckError):
            path.rail_check(v["y_start"], v["y_between"], v["y_end"], VDD, rising=rising)


# --- reference runs that cannot run or do not settle (ngspice) --------------------------------------

@pytest.fixture(scope="module")
def nets(extracted):
    """The session's extractions (tests/conftest.py) of every cell the paths use."""
    return {c: extracted(c).rc_netlist for c in path.path_cells()}


FIG = path.library_figures(GOOD)
SPECS = {p.name: p for p in path.PATHS}


def _copy(tmp_path, spec, old, new, count=1):
    text = spec.deck.read_text()
    assert old in text, old
    p = write(tmp_path, f"{spec.name}_edited.sp", text.replace(old, new, count))
    return replace(spec, deck=p)


def test_missing_deck_fails(tmp_path, nets):
    for spec in path.PATHS:
        gone = replace(spec, deck=tmp_path / "no_such_deck.sp")
        with pytest.raises(CheckError, match="reference deck .* missing"):
            path.spice_path(nets, tmp_path / spec.name, FIG, spec=gone)
    # and through the gate, which still runs the other paths first
    paths = (path.PATHS[0], replace(path.PATHS[1], deck=tmp_path / "no_such_deck.sp"))
    with pytest.raises(CheckError, match=rf"{paths[1].name}: reference deck"):
        path.check_paths(SEVEN, tmp_path / "gate", netlists=nets, paths=paths)


@pytest.mark.parametrize("how", ["unknown_subckt", "truncated"])
@pytest.mark.parametrize("name", list(SPECS))
def test_garbled_deck_fails(tmp_path, nets, name, how):
    """A garbled deck copy: its last cell instance names a subcircuit no netlist defines, or the
    deck is cut off in the middle of its measures. ngspice errs or prints no delays: CheckError."""
    spec = SPECS[name]
    text = spec.deck.read_text()
    if how == "unknown_subckt":
        bad = _copy(tmp_path, spec, "y sky130_fd_sc_hd__clkbuf_8\n", "y sky130_fd_sc_hd__clkbuf_80\n")
    else:
        cut = text.index(".meas tran path_rise") + len(".meas tran path_r")
        bad = replace(spec, deck=write(tmp_path, "cut.sp", text[:cut] + "\n"))
    with pytest.raises(CheckError, match="reference run"):
        path.spice_path(nets, tmp_path / "run", FIG, spec=bad)


def test_deck_with_a_field_left_out_fails(tmp_path, nets):
    """A deck copy that lacks the field load_pF (its load line dropped): CheckError, not the
    template's own SpiceError, which no gate caller catches as a failed check.
    Catches: spice.render called outside the guarded block (it was, before this test)."""
    spec = SPECS["mux2i_s_neg"]
    load = re.search(r"^C\w+ y 0 \{\{load_pF\}\}p$", spec.deck.read_text(), re.M).group(0)
    bad = _copy(tmp_path, spec, load, "* load removed")
    with pytest.raises(CheckError, match="no field load_pF"):
        path.spice_path(nets, tmp_path / "run", FIG, spec=bad)


def test_ngspice_that_exits_1_fails(tmp_path, nets, monkeypatch):
    from pohit.kit import load_kit
    kit = load_kit()
    b = tmp_path / "bin"
    b.mkdir()
    ng = b / "ngspice"
    ng.write_text("#!/bin/sh\necho 'simulated crash' \nexit 1\n")
    ng.chmod(ng.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", str(b))
    for spec in path.PATHS:
        with pytest.raises(CheckError, match="exited 1"):
            path.spice_path(nets, tmp_path / spec.name, FIG, kit=kit, spec=spec)


@pytest.mark.parametrize("name", list(SPECS))
def test_stop_time_too_short_fails(tmp_path, nets, name):
    """The transient stops at the falling edge's start: the falling delay and the end value are
    never measured, CheckError."""
    spec = SPECS[name]
    bad = _copy(tmp_path, spec, ".tran {{step_ns}}n {{t_stop_ns}}n", "* stop was {{t_stop_ns}}\n.tran {{step_ns}}n {{t_fall_ns}}n")
    with pytest.raises(CheckError, match="failed"):
        path.spice_path(nets, tmp_path / "run", FIG, spec=bad)


@pytest.mark.parametrize("name", list(SPECS))
def test_input_that_never_falls_fails(tmp_path, nets, name):
    """The ramp's last point is VDD, not 0: the input never falls, CheckError."""
    spec = SPECS[name]
    bad = _copy(tmp_path, spec, "'{{t_fall_ns}}n+{{ramp_ns}}n' 0)", "'{{t_fall_ns}}n+{{ramp_ns}}n' {{vdd}})")
    with pytest.raises(CheckError):
        path.spice_path(nets, tmp_path / "run", FIG, spec=bad)


@pytest.mark.parametrize("name", list(SPECS))
def test_output_still_moving_fails(tmp_path, nets, name):
    """A load of 100 times the SDC's on y: both delays are measured (y crosses mid-rail after
    each input edge) but y is still short of its rail when the next edge starts and at the end,
    so the run is undecided: CheckError from the rail check, never delays judged."""
    spec = SPECS[name]
    load = re.search(r"^C\w+ y 0 \{\{load_pF\}\}p$", spec.deck.read_text(), re.M).group(0)
    bad = _copy(tmp_path, spec, load, load.replace("{{load_pF}}p", "'{{load_pF}}p*100'"))
    with pytest.raises(CheckError, match="not settled"):
        path.spice_path(nets, tmp_path / "run", FIG, spec=bad)


def test_missing_netlist_of_a_path_cell_fails(tmp_path, nets):
    spec = SPECS["fa_cout"]
    with pytest.raises(CheckError, match="no extracted netlist for sky130_fd_sc_hd__fa_1"):
        path.spice_path({c: p for c, p in nets.items() if "fa_1" not in c}, tmp_path, FIG, spec=spec)


def test_netlist_with_other_port_order_fails(tmp_path, nets):
    mux = "sky130_fd_sc_hd__mux2i_4"
    text = nets[mux].read_text().replace(f".subckt {mux} A0 A1 S ", f".subckt {mux} S A0 A1 ")
    assert text != nets[mux].read_text()
    with pytest.raises(CheckError, match="written for"):
        path.spice_path({**nets, mux: write(tmp_path, "mux.spice", text)}, tmp_path / "run", FIG,
                        spec=SPECS["mux2i_s_pos"])


def test_check_error_is_a_check_failure():
    assert issubclass(CheckError, CheckFailed) and issubclass(GateFailed, CheckFailed)
