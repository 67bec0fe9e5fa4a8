"""Timed path gate (the specification, section 9: path_rel), edges left open by
tests/test_checks_path.py: a min-path report given for the max one, reference delays that are no
delay, and rise and fall swapped between the STA figures and the references or in the report."""
import math
import subprocess

import pytest

from checks_support import GOOD
from pohit import limits
from pohit.checks import CheckError, path, tool

PS = 1e-12


@pytest.fixture(scope="module")
def max_log(tmp_path_factory):
    """The log of the product's own STA script on the synthetic library (OpenSTA, < 1 s)."""
    d = tmp_path_factory.mktemp("sta_max")
    path.sta_path(GOOD, d)
    return (d / "chain_sta.log").read_text()


@pytest.fixture(scope="module")
def min_log(tmp_path_factory):
    """OpenSTA's MIN path reports for the same chain, library and SDC, printed in the same
    frame (@@REPORT rise / fall, @@END) as the product's script prints its max ones."""
    d = tmp_path_factory.mktemp("sta_min")
    fields = "-format full -digits 4 -fields {slew cap}"
    script = d / "chain_min.tcl"
    script.write_text(
        f"read_liberty {{{GOOD.resolve()}}}\n"
        f"read_verilog {{{path.CHAIN_V.resolve()}}}\n"
        f"link_design {path.TOP}\n"
        f"read_sdc {{{path.CHAIN_SDC.resolve()}}}\n"
        'puts "@@REPORT rise"\n'
        f"report_checks -unconstrained -path_delay min -rise_from [get_ports a] -to [get_ports y] {fields}\n"
        'puts "@@REPORT fall"\n'
        f"report_checks -unconstrained -path_delay min -fall_from [get_ports a] -to [get_ports y] {fields}\n"
        'puts "@@END"\n')
    proc = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], cwd=d,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    log = proc.stdout + proc.stderr
    assert "Path Type: min" in log and "Path Type: max" not in log
    return log


def _sections(log):
    """{edge: report text} of a chain STA log."""
    rise = log.split("@@REPORT rise", 1)[1].split("@@REPORT fall", 1)[0]
    fall = log.split("@@REPORT fall", 1)[1].split("@@END", 1)[0]
    return {"rise": rise, "fall": fall}


# --- a min-path report where the max one belongs -------------------------------------------------
def test_opensta_min_report_is_refused(min_log):
    """OpenSTA's real min-path log of the same chain is refused as a whole and per section.
    Catches: a parser that accepts any 'Path Type' line (e.g. _KNOWN widened to 'Path Type: \\w+'),
    which would time the chain by its shortest path and judge that against the ngspice delay."""
    with pytest.raises(CheckError, match="Path Type: min"):
        path.parse_sta_log(min_log)
    for edge, body in _sections(min_log).items():
        with pytest.raises(CheckError, match="Path Type: min"):
            path.parse_report(body, edge)


def test_max_report_relabelled_min_is_refused(max_log):
    """The product's max report with only its 'Path Type' line changed to min is refused: the
    line alone decides, whatever the figures.
    Catches: the same widened match, and a parser that skips 'Path Type' lines it does not know."""
    assert path.parse_sta_log(max_log)["rise"].arrival > 0          # the unedited log parses
    garbled = max_log.replace("Path Type: max", "Path Type: min")
    assert garbled != max_log
    with pytest.raises(CheckError, match="Path Type: min"):
        path.parse_sta_log(garbled)
    # one section only
    one = max_log.replace("Path Type: max", "Path Type: min", 1)
    with pytest.raises(CheckError, match="Path Type: min"):
        path.parse_sta_log(one)


# parse_report once skipped a 'Path Type: max' line without requiring it, so a report with
# the line removed could not be told from a min one; it must be refused.
@pytest.mark.parametrize("which", ["both", "rise_only"])
def test_report_without_path_type_fails(max_log, which):
    """A section whose 'Path Type' line is removed fails (a removed report section is never a
    pass; that line is all that tells a max path from a min one).
    Catches: a parser that never checks the path type, only skips known lines."""
    if which == "both":
        cut = "\n".join(ln for ln in max_log.splitlines() if "Path Type" not in ln) + "\n"
    else:
        cut = max_log.replace("Path Type: max\n", "", 1)
    assert cut != max_log
    with pytest.raises(CheckError):
        path.parse_sta_log(cut)


# --- rise and fall swapped ------------------------------------------------------------------------
def test_report_sections_swapped_are_refused(max_log):
    """The rise report printed under @@REPORT fall and the fall one under @@REPORT rise: refused
    (each section's first edge at a must match its label).
    Catches: dropping the first-edge check in parse_report, which would judge the rising
    input's STA delay against the falling input's ngspice delay and the other way round."""
    s = _sections(max_log)
    swapped = f"@@REPORT rise{s['fall']}@@REPORT fall{s['rise']}@@END\n"
    with pytest.raises(CheckError, match="starts with"):
        path.parse_sta_log(swapped)
    # and the sections themselves under the wrong edge
    with pytest.raises(CheckError, match="starts with"):
        path.parse_report(s["rise"], "fall")
    with pytest.raises(CheckError, match="starts with"):
        path.parse_report(s["fall"], "rise")


def test_report_sections_in_the_other_order_parse_by_label(max_log):
    """fall printed before rise, each under its own label: parsed by label, not by position.
    Catches: a parse that assigns sections to edges by their order in the log."""
    s = _sections(max_log)
    reordered = f"@@REPORT fall{s['fall']}@@REPORT rise{s['rise']}@@END\n"
    a, b = path.parse_sta_log(max_log), path.parse_sta_log(reordered)
    assert a["rise"].arrival != a["fall"].arrival        # unequal, so a swap would show
    assert b["rise"].arrival == a["rise"].arrival and b["fall"].arrival == a["fall"].arrival


@pytest.mark.parametrize("order", ["same", "swapped"])
def test_judge_pairs_rise_with_rise(order):
    """Unequal rise and fall delays (200 and 300 ps): STA against the references in the same
    order passes, in the swapped order both edges fail (50 % and 33 %).
    Catches: judge() comparing sta['rise'] with ref['fall'] (or a loop that pairs by position
    over dicts built in different orders)."""
    sta = {"rise": 200 * PS, "fall": 300 * PS}
    ref = {"rise": 200 * PS, "fall": 300 * PS} if order == "same" else {"fall": 200 * PS, "rise": 300 * PS}
    fails = path.judge(sta, ref)
    if order == "same":
        assert fails == []
    else:
        assert len(fails) == 2
        assert fails[0].startswith("rise") and "33.333%" in fails[0]
        assert fails[1].startswith("fall") and "50.000%" in fails[1]


def test_judge_one_edge_swapped_in_either_order():
    """Only one of the two dicts has rise and fall exchanged, either dict: it fails.
    Catches: a judge that compares sorted delays (min with min, max with max) instead of edges."""
    a = {"rise": 200 * PS, "fall": 300 * PS}
    b = {"rise": 300 * PS, "fall": 200 * PS}
    assert path.judge(a, b) != [] and path.judge(b, a) != []
    assert path.judge(a, a) == [] and path.judge(b, b) == []


# --- references that are no delay -----------------------------------------------------------------
@pytest.mark.parametrize("bad", [0.0, -200 * PS, math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_reference_that_is_no_delay_fails(bad, edge):
    """A zero, negative, NaN or infinite ngspice delay on one edge fails that edge (and only it).
    Catches: dropping the `not r > 0` guard (a negative r gives a negative relative error that
    passes '<= limit'), and the error test written 'rel > limit -> fail' (a NaN or infinite r
    gives a NaN error, which then passes)."""
    sta = {"rise": 200 * PS, "fall": 300 * PS}
    ref = dict(sta)
    ref[edge] = bad
    fails = path.judge(sta, ref)
    assert len(fails) == 1 and fails[0].startswith(edge), fails


@pytest.mark.parametrize("bad", [math.nan, math.inf, -200 * PS])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sta_delay_that_is_no_delay_fails(bad, edge):
    """A NaN, infinite or negative STA delay fails its edge.
    Catches: a relative-error test written 'rel > limit -> fail' (NaN compares False and passes)."""
    ref = {"rise": 200 * PS, "fall": 300 * PS}
    sta = dict(ref)
    sta[edge] = bad
    fails = path.judge(sta, ref)
    assert len(fails) == 1 and fails[0].startswith(edge), fails


def test_limit_argument_is_used():
    """The judge takes its limit from the argument (limits.PATH_REL by default): 15 % passes a
    20 % limit and fails the default. Catches: a hard-coded 10 %."""
    sta, ref = {"rise": 115 * PS, "fall": 300 * PS}, {"rise": 100 * PS, "fall": 300 * PS}
    assert path.judge(sta, ref, limit=2 * limits.PATH_REL) == []
    assert len(path.judge(sta, ref)) == 1
