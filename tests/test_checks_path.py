"""Timed path gate (the specification, section 9: path_rel)."""
import pytest

from checks_support import BUF, GOOD, INV, NAND, map_values, write
from pohit import limits
from pohit.checks import CheckError, CheckFailed, GateFailed, path

PS = 1e-12


def test_limit_is_the_specification_s():
    assert limits.PATH_REL == pytest.approx(0.10)


@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_and_within_the_limit(sign):
    ref = {"rise": 200 * PS, "fall": 300 * PS}
    ok = {"rise": (200 + sign * 19.98) * PS, "fall": (300 + sign * 29.97) * PS}      # 9.99 %
    bad = {"rise": (200 + sign * 20.02) * PS, "fall": (300 + sign * 30.03) * PS}     # 10.01 %
    assert path.judge(ok, ref) == []
    fails = path.judge(bad, ref)
    assert len(fails) == 2 and all("10.010%" in f for f in fails)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_one_edge_fails_alone(edge):
    ref = {"rise": 200 * PS, "fall": 300 * PS}
    sta = {"rise": 205 * PS, "fall": 290 * PS}
    sta[edge] = ref[edge] * 1.15
    fails = path.judge(sta, ref)
    assert len(fails) == 1 and fails[0].startswith(edge)


def test_missing_edge_fails():
    assert path.judge({"rise": 1e-10}, {"rise": 1e-10, "fall": 1e-10}) != []
    assert path.judge({"rise": 1e-10, "fall": 1e-10}, {"rise": 1e-10}) != []


def test_read_sdc():
    c = path.read_sdc()
    assert set(c) == {"input_transition", "load"}
    assert c["input_transition"] > 0 and c["load"] > 0


@pytest.mark.parametrize("text, what", [
    ("set_input_transition 0.08 [get_ports a]\n", "no load"),
    ("set_load 0.02 [get_ports y]\n", "no input_transition"),
    ("set_input_transition 0.08 [get_ports a]\nset_load 0.02 [get_ports y]\ncreate_clock -period 1\n", "not understood"),
    ("set_input_transition 0.08 [get_ports y]\nset_load 0.02 [get_ports y]\n", "expected a"),
])
def test_garbled_sdc_fails(tmp_path, text, what):
    with pytest.raises(CheckError, match=what):
        path.read_sdc(write(tmp_path, "c.sdc", text))


@pytest.fixture(scope="module")
def sta_log(tmp_path_factory):
    d = tmp_path_factory.mktemp("sta")
    got = path.sta_path(GOOD, d)
    return (d / "chain_sta.log").read_text(), got


def test_sta_report_is_parsed(sta_log):
    log, got = sta_log
    assert set(got) == {"rise", "fall"}
    for e, p in got.items():
        assert p.arrival > 0
        assert [r.pin for r in p.rows] == ["a", "u1/Y", "u2/Y", "u3/X", "y"]
        assert p.arrival == pytest.approx(sum(r.delay for r in p.rows), abs=1e-3)
    assert path.parse_sta_log(log)["rise"].arrival == got["rise"].arrival


@pytest.mark.parametrize("cut", ["data arrival time", "Startpoint", "@@REPORT fall", "@@END", "u2/Y"])
def test_garbled_sta_report_fails(sta_log, cut):
    log = "\n".join(ln for ln in sta_log[0].splitlines() if cut not in ln) + "\n"
    with pytest.raises(CheckError):
        path.parse_sta_log(log)


@pytest.mark.parametrize("extra", ["Warning 1234: something.", "Error: something.", "a line nobody expects"])
def test_unexpected_sta_lines_fail(sta_log, extra):
    log = sta_log[0].replace("Path Type: max", "Path Type: max\n" + extra, 1)
    with pytest.raises(CheckError):
        path.parse_sta_log(log)


def test_sta_missing_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CheckError, match="sta is not on PATH"):
        path.sta_path(GOOD, tmp_path)


def test_library_without_a_chain_cell_fails(tmp_path):
    from checks_support import without_cell
    lib = write(tmp_path, "w.lib", without_cell(GOOD.read_text(), NAND))
    with pytest.raises(CheckFailed, match="module sky130_fd_sc_hd__nand2_1 not found"):
        path.sta_path(lib, tmp_path / "run")


@pytest.fixture(scope="module")
def chain_netlists(extracted):
    """The session's extractions (tests/conftest.py) of the chain's cells."""
    return {c: extracted(c.split("__")[1]).rc_netlist for c in (INV, NAND, BUF)}


def test_chain_in_ngspice(tmp_path, chain_netlists):
    fig = path.library_figures(GOOD)
    ref = path.spice_path(chain_netlists, tmp_path, fig)
    for e in ("rise", "fall"):
        assert 50 * PS < ref[e] < 2000 * PS
    slow = write(tmp_path, "slow.lib", map_values(GOOD.read_text(), lambda c, kind, k, x: 1.3 * x))
    with pytest.raises(GateFailed):
        path.check(slow, tmp_path / "gate", netlists=chain_netlists)


def test_chain_netlist_with_other_port_order_fails(tmp_path, chain_netlists):
    text = chain_netlists[INV].read_text().replace(f".subckt {INV} A VGND VNB VPB VPWR Y", f".subckt {INV} Y A VGND VNB VPB VPWR")
    nets = {**chain_netlists, INV: write(tmp_path, "inv.spice", text)}
    with pytest.raises(CheckError, match="written for"):
        path.spice_path(nets, tmp_path / "run", path.library_figures(GOOD))
