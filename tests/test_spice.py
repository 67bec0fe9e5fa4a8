"""The ngspice runner: a result it can't account for is an error, never a pass or a zero."""
import pytest

from pohit.spice import MeasureFailed, SpiceError, parse_output, render, run_deck

GOOD = """
@@POINT a
tpd                 =  4.369888e-11 targ=  1.936989e-10 trig=  1.500000e-10
vmax                =  1.870125e+00 at=  1.445000e-10
@@POINT b
tpd                 =  5.000000e-11 targ=  1.936989e-10 trig=  1.500000e-10
vmax                =  1.800000e+00 at=  1.445000e-10
"""


def test_parse_points():
    pts = parse_output(GOOD, expect=["tpd", "vmax"])
    assert [p[0] for p in pts] == ["a", "b"]
    assert pts[0][1]["tpd"] == pytest.approx(4.369888e-11, abs=0)
    assert pts[1][1]["vmax"] == pytest.approx(1.8)


def test_unparsed_measure_line_raises():
    with pytest.raises(SpiceError, match="unparsed"):
        parse_output(GOOD.replace("5.000000e-11", "5.0x0e-11"), expect=["tpd", "vmax"])


def test_missing_measure_raises():
    with pytest.raises(SpiceError, match="missing"):
        parse_output(GOOD, expect=["tpd", "vmax", "tw"])


def test_failed_measure_raises_unless_allowed():
    text = GOOD + "@@POINT c\n meas tran tpd trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=3 failed!\nvmax = 1.0\n"
    with pytest.raises(MeasureFailed):
        parse_output(text, expect=["tpd", "vmax"])
    pts = parse_output(text, expect=["tpd", "vmax"], allow_failed=["tpd"])
    assert pts[2][1]["tpd"] is None


def test_ngspice_error_line_raises():
    with pytest.raises(SpiceError, match="ngspice error"):
        parse_output(GOOD + "Error: unknown subckt: x1 a b foo\n", expect=["tpd"])


def test_crash_raises(tmp_path):
    with pytest.raises(SpiceError, match=r"ngspice exited [1-9]\d* on "):
        run_deck("* broken\nV1 a 0 1\nX1 a b nosuchcell\n.tran 1p 1n\n.end\n", tmp_path, expect=["x"])


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        run_deck("* x\n.end\n", tmp_path / "r", expect=["x"])


def test_real_run(tmp_path):
    deck = "* rc\nV1 a 0 PWL(0 0 1n 1)\nR1 a b 1k\nC1 b 0 1p\n.tran 10p 5n\n.measure tran vb find v(b) at=5n\n.end\n"
    assert run_deck(deck, tmp_path, expect=["vb"]).only()["vb"] == pytest.approx(1 - 0.98 * 0 - 0.0, abs=0.03)


def test_render_fields():
    assert render("a {{x}} b", x=1) == "a 1 b"
    with pytest.raises(SpiceError, match="unfilled"):
        render("a {{x}} {{y}}", x=1)
    with pytest.raises(SpiceError, match="no field"):
        render("a {{x}}", x=1, z=2)


def test_unknown_control_command_raises():
    with pytest.raises(SpiceError):
        parse_output("tpd = 1e-11\nfoo: no such command available in batch mode\n", expect=["tpd"])


def test_measure_failure_stays_at_its_point(tmp_path):
    """ngspice prints a failed measure on stderr; it must be read at its own point, not the last."""
    deck = ("* two points\nV1 a 0 PWL(0 0 1n 1)\nR1 a b 1k\nC1 b 0 1p\n.tran 10p 5n\n"
            ".control\nrun\necho \"@@POINT p1\"\nmeas tran vb find v(b) at=5n\nmeas tran tx when v(b)=2 rise=1\n"
            "echo \"@@POINT p2\"\nmeas tran vb find v(b) at=4n\nmeas tran tx when v(b)=0.5 rise=1\n.endc\n.end\n")
    pts = run_deck(deck, tmp_path, expect=["vb", "tx"], allow_failed=["tx"]).points
    assert pts[0][1]["tx"] is None and pts[1][1]["tx"] is not None


def test_fatal_error_line_raises():
    with pytest.raises(SpiceError):
        parse_output("Fatal error: out of memory\ntpd = 1e-11\n", expect=["tpd"])
