"""Timed path gate (the specification, section 9: path_rel) on its list of paths (path.PATHS):
each path's Verilog and reference deck against its PathSpec, OpenSTA on every path with the
seven-cell synthetic library (made-up values, tests/cases/make_synthetic.py) including the
non-unate arcs of mux2i_4 (S -> Y) and fa_1 (A -> SUM) under constant side inputs and the two-cell
path inv_buf with no side inputs, the new reference decks in ngspice on the extracted netlists, and check_paths run
whole.

Whether STA is within path_rel of ngspice can only be judged on the written library; these tests
check the gate's parts and that it runs on any library with the paths' cells."""
import re
from dataclasses import replace

import pytest

from checks_support import CASES, map_values, write
from pohit.checks import CheckError, GateFailed, path

PS = 1e-12
SEVEN = CASES / "synthetic_seven.lib"
SPECS = {p.name: p for p in path.PATHS}
NEW = [n for n in SPECS if n != "chain"]
MUX = "sky130_fd_sc_hd__mux2i_4"
FA = "sky130_fd_sc_hd__fa_1"


def test_the_paths():
    """The first path is the original chain with its files; the others are the non-unate arc of
    mux2i_4 under both senses, fa_1's A -> COUT, inv_1 straight into clkbuf_8 (inv_buf, no side
    inputs) and the non-unate arc of fa_1 (A -> SUM) under both senses; all start with inv_1 and end with clkbuf_8 (so the one SDC's transition and load
    fit them all) and have their own files."""
    assert list(SPECS) == ["chain", "mux2i_s_neg", "mux2i_s_pos", "fa_cout", "inv_buf", "fa_sum_pos", "fa_sum_neg"]
    first = path.PATHS[0]
    assert first is path.CHAIN_SPEC
    assert (first.verilog, first.top, first.deck, first.cells) == (path.CHAIN_V, path.TOP, path.CHAIN_DECK, path.CHAIN)
    for p in path.PATHS:
        assert p.cells[0].cell == "sky130_fd_sc_hd__inv_1" and p.cells[-1].cell == "sky130_fd_sc_hd__clkbuf_8"
        assert p.verilog.is_file() and p.deck.is_file()
    for n in NEW:
        assert SPECS[n].verilog.name == f"chain_{n}.v" and SPECS[n].deck.name == f"chain_{n}_ref.sp"
    assert len({p.verilog for p in path.PATHS}) == len({p.deck for p in path.PATHS}) == len(path.PATHS)
    assert [c.cell for c in SPECS["mux2i_s_neg"].cells][1] == MUX == [c.cell for c in SPECS["mux2i_s_pos"].cells][1]
    assert (SPECS["fa_cout"].cells[1].cell, SPECS["fa_cout"].cells[1].out) == ("sky130_fd_sc_hd__fa_1", "COUT")
    for n in ("fa_sum_pos", "fa_sum_neg"):
        assert [(c.cell, c.inst, c.out) for c in SPECS[n].cells] == [("sky130_fd_sc_hd__inv_1", "u1", "Y"),
                                                                   (FA, "u2", "SUM"),
                                                                   ("sky130_fd_sc_hd__clkbuf_8", "u3", "X")]
        assert SPECS[n].cells[1].ports == SPECS["fa_cout"].cells[1].ports
        assert SPECS[n].rows() == ["a", "u1/Y", "u2/SUM", "u3/X", "y"]
    assert [SPECS[n].y_edge("rise") for n in SPECS] == ["rise", "rise", "fall", "fall", "fall", "fall", "rise"]
    buf = SPECS["inv_buf"]
    assert [(c.cell, c.inst, c.out) for c in buf.cells] == [("sky130_fd_sc_hd__inv_1", "u1", "Y"),
                                                            ("sky130_fd_sc_hd__clkbuf_8", "u2", "X")]
    assert buf.rows() == ["a", "u1/Y", "u2/X", "y"]
    assert path.path_cells() == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__clkbuf_8",
                                 MUX, "sky130_fd_sc_hd__fa_1"]


# --- each path's Verilog and deck describe the same circuit -----------------------------------------

def _verilog(spec):
    """{instance: (cell, {pin: net})} and the module name of a path's Verilog."""
    text = spec.verilog.read_text()
    top = re.search(r"^module\s+(\w+)\s*\(a, y\);", text, re.M).group(1)
    insts = {}
    for m in re.finditer(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\w+)\s*\((.*)\);\s*$", text, re.M):
        insts[m.group(2)] = (m.group(1), dict(re.findall(r"\.(\w+)\(([^)]*)\)", m.group(3))))
    return top, insts


def _deck(spec):
    """{instance: (cell, [nodes])}, the supply node and the text of a path's deck."""
    text = spec.deck.read_text()
    supply = re.findall(r"^V\w+\s+(\w+)\s+0\s+\{\{vdd\}\}\s*$", text, re.M)
    assert len(supply) == 1, supply
    insts = {}
    for m in re.finditer(r"^X(\w+)\s+(.*?)\s+(sky130_fd_sc_hd__\w+)\s*$", text, re.M):
        insts[m.group(1)] = (m.group(3), m.group(2).split())
    return insts, supply[0], text


@pytest.mark.parametrize("name", list(SPECS))
def test_verilog_and_deck_agree_with_the_spec(name):
    """Instance by instance: the same cell, the path's pins on the same nets, each side input tied
    to the same constant (1'b0 to ground, 1'b1 to the supply), an open Verilog pin on a deck node
    nothing else touches; the deck's fields, ramp on a, load on y, and the measures' edges at y
    are the ones the spec gives. Catches: a deck whose ties give the other sense than the
    Verilog's (STA and ngspice would time different arcs)."""
    spec = SPECS[name]
    top, vinst = _verilog(spec)
    dinst, vdd, text = _deck(spec)
    assert top == spec.top
    assert list(vinst) == list(dinst) == [c.inst for c in spec.cells]
    rails = {"VGND": "0", "VNB": "0", "VPB": vdd, "VPWR": vdd}
    for c in spec.cells:
        vcell, pins = vinst[c.inst]
        dcell, nodes = dinst[c.inst]
        assert vcell == dcell == c.cell
        assert len(nodes) == len(c.ports), (c.inst, nodes)
        dpins = dict(zip(c.ports, nodes))
        assert set(pins) | set(rails) == set(c.ports)
        for pin, node in dpins.items():
            if pin in rails:
                assert node == rails[pin], (c.inst, pin)
            elif pins[pin] == "1'b0":
                assert node == "0", (c.inst, pin)
            elif pins[pin] == "1'b1":
                assert node == vdd, (c.inst, pin)
            elif pins[pin] == "":
                circuit = "\n".join(ln for ln in text.splitlines() if not ln.startswith("*"))
                assert len(re.findall(rf"\b{re.escape(node)}\b", circuit)) == 1, (c.inst, pin, node)
            else:
                assert node == pins[pin], (c.inst, pin)
        assert pins[c.out] == dpins[c.out]
    assert vinst[spec.cells[0].inst][1]["A"] == "a" and vinst[spec.cells[-1].inst][1][spec.cells[-1].out] == "y"
    fields = set(re.findall(r"\{\{(\w+)\}\}", text))
    assert {c.field for c in spec.cells} <= fields
    assert re.search(r"^V\w+ a 0 PWL\(0 0", text, re.M)
    assert re.search(r"^C\w+ y 0 \{\{load_pF\}\}p$", text, re.M)
    for e in path.EDGES:
        m = re.search(rf"^\.meas tran path_{e} trig v\(a\) val=\{{\{{v_in_mid\}}\}} {e}=1 targ v\(y\) "
                      rf"val=\{{\{{v_out_mid\}}\}} (rise|fall)=1$", text, re.M)
        assert m and m.group(1) == spec.y_edge(e), (name, e)
    assert f"path {name}" in text.split("\n", 1)[0] or name == "chain"


def test_mux_ties_give_the_named_sense():
    """mux2i_4: Y = (!A0&!S) | (!A1&S). Under each path's ties Y follows S inverted (neg) or not
    (pos), as the spec's output edges say."""
    for name, follows in (("mux2i_s_neg", False), ("mux2i_s_pos", True)):
        pins = _verilog(SPECS[name])[1]["u2"][1]
        a0, a1 = (int(pins[p] == "1'b1") for p in ("A0", "A1"))
        y = [int((not a0 and not s) or (not a1 and s)) for s in (0, 1)]
        assert y == ([0, 1] if follows else [1, 0])
    pins = _verilog(SPECS["fa_cout"])[1]["u2"][1]
    b, cin = (int(pins[p] == "1'b1") for p in ("B", "CIN"))
    assert b != cin and pins["SUM"] == ""


def _fa(a, b, cin):
    """fa_1's (SUM, COUT) from its Liberty functions."""
    s = (a and not b and not cin) or (not a and b and not cin) or (not a and not b and cin) or (a and b and cin)
    return int(s), int((a and b) or (a and cin) or (b and cin))


@pytest.mark.parametrize("name, follows, ties", [("fa_sum_pos", True, (0, 0)), ("fa_sum_neg", False, (0, 1)),
                                                 ("fa_cout", True, (0, 1))])
def test_fa_ties_give_the_named_sense(name, follows, ties):
    """fa_1 under each path's ties (B, CIN, both constants in the Verilog): the output on the path
    follows A (positive unate) or inverts it (negative unate), as the spec's output edges say
    (y follows a when fa_1 inverts); the other output is left open."""
    spec = SPECS[name]
    out = spec.cells[1].out
    pins = _verilog(spec)[1]["u2"][1]
    assert all(pins[p] in ("1'b0", "1'b1") for p in ("B", "CIN"))
    b, cin = (int(pins[p] == "1'b1") for p in ("B", "CIN"))
    assert (b, cin) == ties
    got = [_fa(a, b, cin)[0 if out == "SUM" else 1] for a in (0, 1)]
    assert got == ([0, 1] if follows else [1, 0])
    assert spec.y_edge("rise") == ("fall" if follows else "rise")
    assert pins["COUT" if out == "SUM" else "SUM"] == ""


def test_inv_buf_has_no_side_inputs():
    """inv_buf ties nothing: no constant in its Verilog, every input of its cells on the path, and
    no cell input on a rail in its deck (only the cells' supply and well pins are)."""
    spec = SPECS["inv_buf"]
    text = spec.verilog.read_text()
    assert "1'b" not in text
    insts = _verilog(spec)[1]
    assert insts == {"u1": ("sky130_fd_sc_hd__inv_1", {"A": "a", "Y": "n1"}),
                     "u2": ("sky130_fd_sc_hd__clkbuf_8", {"A": "n1", "X": "y"})}
    dinst, vdd, _ = _deck(spec)
    assert dinst == {"u1": ("sky130_fd_sc_hd__inv_1", ["a", "0", "0", vdd, vdd, "n1"]),
                     "u2": ("sky130_fd_sc_hd__clkbuf_8", ["n1", "0", "0", vdd, vdd, "y"])}


def test_script_names_the_output_edge():
    for spec in path.PATHS:
        s = path.sta_script(SEVEN, spec.verilog, path.CHAIN_SDC, spec)
        for e in path.EDGES:
            assert f"-{e}_from [get_ports a] -{spec.y_edge(e)}_to [get_ports y]" in s
        assert f"link_design {spec.top}\n" in s


# --- OpenSTA on every path (synthetic seven-cell library) -------------------------------------------

@pytest.fixture(scope="module")
def sta_logs(tmp_path_factory):
    assert SEVEN.is_file(), f"{SEVEN} is missing"
    out = {}
    for spec in path.PATHS:
        d = tmp_path_factory.mktemp(spec.name)
        got = path.sta_path(SEVEN, d, spec=spec)
        out[spec.name] = ((d / f"{spec.name}_sta.log").read_text(), got)
    return out


@pytest.mark.parametrize("name", list(SPECS))
def test_sta_on_each_path(sta_logs, name):
    spec = SPECS[name]
    log, got = sta_logs[name]
    assert set(got) == set(path.EDGES)
    for e, p in got.items():
        assert [r.pin for r in p.rows] == spec.rows()
        assert p.rows[0].edge == {"rise": "^", "fall": "v"}[e]
        assert p.rows[-1].edge == {"rise": "^", "fall": "v"}[spec.y_edge(e)]
        assert 0 < p.arrival < 5.0
        assert p.arrival == pytest.approx(sum(r.delay for r in p.rows), abs=1e-3)
    assert path.parse_sta_log(log, spec)["fall"].arrival == got["fall"].arrival


@pytest.mark.parametrize("name", NEW)
@pytest.mark.parametrize("cut", ["data arrival time", "Startpoint", "@@REPORT fall", "@@END", "u2/"])
def test_garbled_report_of_a_new_path_fails(sta_logs, name, cut):
    log = "\n".join(ln for ln in sta_logs[name][0].splitlines() if cut not in ln) + "\n"
    with pytest.raises(CheckError):
        path.parse_sta_log(log, SPECS[name])


@pytest.mark.parametrize("name", NEW)
@pytest.mark.parametrize("extra", ["Warning 1234: something.", "a line nobody expects", "No paths found."])
def test_unknown_line_in_a_new_path_fails(sta_logs, name, extra):
    log = sta_logs[name][0].replace("Path Type: max", "Path Type: max\n" + extra, 1)
    with pytest.raises(CheckError):
        path.parse_sta_log(log, SPECS[name])


@pytest.mark.parametrize("name", NEW)
def test_no_path_to_the_edge_fails(sta_logs, name):
    """A section that reports no path (OpenSTA's answer when asked for the output edge the ties
    do not give): CheckError naming the edges, never a skipped edge."""
    log = sta_logs[name][0]
    head, rest = log.split("@@REPORT rise\n", 1)
    body, tail = rest.split("@@REPORT fall", 1)
    with pytest.raises(CheckError, match="found no path from a rise input"):
        path.parse_sta_log(f"{head}@@REPORT rise\nNo paths found.\n@@REPORT fall{tail}", SPECS[name])


@pytest.mark.parametrize("log_of, read_as", [("mux2i_s_neg", "mux2i_s_pos"), ("mux2i_s_pos", "mux2i_s_neg"),
                                             ("chain", "mux2i_s_neg"), ("fa_cout", "mux2i_s_pos"),
                                             ("mux2i_s_pos", "fa_cout"), ("inv_buf", "fa_cout"),
                                             ("mux2i_s_pos", "inv_buf"), ("chain", "inv_buf"),
                                             ("fa_sum_pos", "fa_sum_neg"), ("fa_sum_neg", "fa_sum_pos"),
                                             ("fa_cout", "fa_sum_pos"), ("fa_sum_neg", "fa_cout"),
                                             ("fa_sum_pos", "mux2i_s_pos"), ("chain", "fa_sum_neg")])
def test_report_of_another_path_is_refused(sta_logs, log_of, read_as):
    """A path's report read as another's: the pins differ (u2/Y for u2/COUT, u2/COUT for u2/SUM),
    or the cell on u2/Y does (nand2_1 for mux2i_4), or, for the two mux paths and the two fa_sum
    paths, only the edge at y does; refused.
    Catches: a parser that checks the pins but not the cells or the output edge the side inputs
    give."""
    with pytest.raises(CheckError, match="does not run through|ends with|has sky130_fd_sc_hd__"):
        path.parse_sta_log(sta_logs[log_of][0], SPECS[read_as])


def _senses_flipped(tmp_path):
    """The seven-cell library with every unate timing_sense written the other way (what the
    planted fault of the specification, section 7.6, does to a written library)."""
    other = {"negative_unate": "positive_unate", "positive_unate": "negative_unate"}
    text, n = re.subn(r'timing_sense : "(\w+)"', lambda m: f'timing_sense : "{other.get(m.group(1), m.group(1))}"',
                      SEVEN.read_text())
    assert n > 0
    return write(tmp_path, "flipped.lib", text)


def test_inv_buf_with_the_senses_flipped_takes_the_other_edges_tables(tmp_path, sta_logs):
    """With every sense flipped OpenSTA still finds inv_buf for the deck's edges (a rising, y
    falling: inv_1 now 'positive_unate' and clkbuf_8 'negative_unate' still invert together), but
    carries inv_1's output with the input's edge, so it reads inv_1's table of the other output
    edge: its delay on u1/Y for a rising input is the one the true library gives for a falling
    input, and the other way round. This is why the path shows fault 7.6 as a value."""
    flipped = path.sta_path(_senses_flipped(tmp_path), tmp_path / "flipped", spec=SPECS["inv_buf"])
    true = sta_logs["inv_buf"][1]
    other = {"rise": "fall", "fall": "rise"}
    for e, p in flipped.items():
        assert [r.pin for r in p.rows] == SPECS["inv_buf"].rows()
        u1 = next(r for r in p.rows if r.pin == "u1/Y")
        assert u1.edge == {"rise": "^", "fall": "v"}[e]
        assert u1.delay == pytest.approx(next(r.delay for r in true[other[e]].rows if r.pin == "u1/Y"), abs=1e-4)
        assert abs(p.arrival - true[e].arrival) > 1e-3


def _disabled_edges(tmp_path, lib, spec):
    """OpenSTA's report_disabled_edges on a path's design: its lines, stripped."""
    from pohit.checks import run_sta
    script = write(tmp_path, f"{spec.name}_disabled.tcl",
                   f"read_liberty {{{lib}}}\nread_verilog {{{spec.verilog.resolve()}}}\nlink_design {spec.top}\n"
                   f"read_sdc {{{path.CHAIN_SDC.resolve()}}}\nreport_disabled_edges\n")
    return [ln.strip() for ln in run_sta(script, tmp_path, f"{spec.name}_disabled.log").splitlines() if ln.strip()]


@pytest.mark.parametrize("name, arc", [("chain", "u2 A Y constant negative_unate B=1"),
                                       ("fa_cout", "u2 A COUT constant positive_unate B=0 CIN=1")])
def test_tied_path_with_the_senses_flipped_has_no_path(tmp_path, name, arc):
    """With every sense flipped, OpenSTA works out from the ties the sense the path's arc through
    u2 has (nand2_1 A -> Y negative unate under B = 1, fa_1 A -> COUT positive unate under B = 0,
    CIN = 1), disables the arc written with the other sense (report_disabled_edges) and finds no
    path through chain or fa_cout for either input edge: the gate cannot run on them
    (CheckError), which is not a value. inv_buf has no arc disabled."""
    flipped = _senses_flipped(tmp_path)
    assert arc in _disabled_edges(tmp_path, flipped, SPECS[name])
    with pytest.raises(CheckError, match="found no path from a rise input"):
        path.sta_path(flipped, tmp_path / name, spec=SPECS[name])
    assert (tmp_path / name / f"{name}_sta.log").read_text().count("No paths found.") == 2
    assert _disabled_edges(tmp_path, flipped, SPECS["inv_buf"]) == []


@pytest.mark.parametrize("name, arc", [("fa_sum_pos", "u2 A SUM constant positive_unate B=0 CIN=0"),
                                       ("fa_sum_neg", "u2 A SUM constant negative_unate B=0 CIN=1")])
def test_fa_sum_path_with_the_senses_flipped_is_found_with_other_delays(tmp_path, sta_logs, name, arc):
    """fa_1's A -> SUM has a timing group of each sense, so flipping every sense swaps their labels:
    OpenSTA disables one A -> SUM edge as on the true library (report_disabled_edges prints the
    sense the ties give, OpenSTA's sim_timing_sense, the same line on both libraries), still
    finds the path for the deck's edges, and its arrival times change (the group it now times
    holds the other sense's tables; inv_1's are of the other output edge). So on these paths the
    planted fault of the specification, section 7.6, shows as a value, as on inv_buf."""
    flipped = _senses_flipped(tmp_path)
    for lib in (SEVEN, flipped):
        got = [ln for ln in _disabled_edges(tmp_path, lib, SPECS[name]) if ln.startswith("u2 A SUM ")]
        assert got == [arc]
    moved = path.sta_path(flipped, tmp_path / name, spec=SPECS[name])
    true = sta_logs[name][1]
    for e, p in moved.items():
        assert [r.pin for r in p.rows] == SPECS[name].rows()
        assert abs(p.arrival - true[e].arrival) > 1e-3, e


def _block_end(s, i):
    """The index just past the brace block that opens at s[i] ('{')."""
    depth, j = 0, i
    while True:
        depth += {"{": 1, "}": -1}.get(s[j], 0)
        if depth == 0:
            return j + 1
        j += 1


def _group_span(text, cell, related, sense, out=None):
    """(start, end) of the timing group of `cell` with related_pin `related` and `sense`, within
    output pin `out` if given (fa_1's A has groups on COUT and on SUM)."""
    from pohit import libread
    c = libread.cell_text(text, cell)
    base = text.index(c)
    if out is not None:
        m = re.search(rf'pin\s*\(\s*"?{out}"?\s*\)\s*\{{', c)
        assert m, f"no pin {out} in {cell}"
        base += m.start()
        c = c[m.start():_block_end(c, m.end() - 1)]
    for m in re.finditer(r"timing\s*\(\s*\)\s*\{", c):
        j = _block_end(c, m.end() - 1)
        g = c[m.start():j]
        if re.search(rf'related_pin\s*:\s*"{related}"', g) and re.search(rf'timing_sense\s*:\s*"{sense}"', g):
            return base + m.start(), base + j
    raise AssertionError(f"no {sense} group on {related} in {cell}")


def _scale_delays(text, span, factor, tables="cell"):
    """text with the values of the group at `span` scaled: its cell_rise and cell_fall tables
    (tables="cell") or its rise_transition and fall_transition tables (tables="transition")."""
    s, e = span
    head = {"cell": r"cell_(?:rise|fall)", "transition": r"(?:rise|fall)_transition"}[tables]
    g = re.sub(rf"({head}\s*\([^)]*\)\s*\{{.*?values\s*\()(.*?)(\);)",
               lambda m: m.group(1) + re.sub(r"\d+\.\d+", lambda n: f"{factor * float(n.group(0)):.7f}", m.group(2))
               + m.group(3), text[s:e], flags=re.S)
    assert g != text[s:e]
    return text[:s] + g + text[e:]


_ARCS = {"mux2i_s_neg": (MUX, "S", "Y"), "mux2i_s_pos": (MUX, "S", "Y"),
         "fa_sum_pos": (FA, "A", "SUM"), "fa_sum_neg": (FA, "A", "SUM")}


@pytest.mark.parametrize("name, own, other", [("mux2i_s_neg", "negative_unate", "positive_unate"),
                                              ("mux2i_s_pos", "positive_unate", "negative_unate"),
                                              ("fa_sum_pos", "positive_unate", "negative_unate"),
                                              ("fa_sum_neg", "negative_unate", "positive_unate")])
def test_sta_times_the_group_of_the_ties_sense(tmp_path, sta_logs, name, own, other):
    """mux2i_4's pin S (on Y) and fa_1's pin A (on SUM) each have a positive_unate and a
    negative_unate group. Scaling the delays of the group of the other sense by 3 leaves the
    cell's delay on the path as it was; scaling its own group's changes it. So OpenSTA times the
    arc through the group the constant ties select. (The transition carried on from the output
    is not so filtered, see pohit/checks/path.py.)"""
    spec = SPECS[name]
    cell, related, out = _ARCS[name]
    pin = f"u2/{out}"
    base = {e: next(r.delay for r in p.rows if r.pin == pin) for e, p in sta_logs[name][1].items()}
    text = SEVEN.read_text()
    for sense, same in ((other, True), (own, False)):
        lib = write(tmp_path, f"{sense}.lib", _scale_delays(text, _group_span(text, cell, related, sense, out), 3.0))
        got = path.sta_path(lib, tmp_path / sense, spec=spec)
        for e, p in got.items():
            d = next(r.delay for r in p.rows if r.pin == pin)
            if same:
                assert d == pytest.approx(base[e], abs=1e-4), (sense, e)
            else:
                assert d > 2 * base[e], (sense, e)


def test_slew_at_sum_is_the_larger_groups(tmp_path, sta_logs):
    """fa_sum_pos (ties give A -> SUM positive unate): the slew OpenSTA carries on from u2/SUM
    follows the transition tables of the negative_unate group, the other sense's, on the
    seven-cell library (scaled by 3, it and clkbuf_8's delay on u3/X grow; the delay on u2/SUM
    stays), and scaling the positive_unate group's transitions by 3 gives a smaller slew than
    that. What the path gate's docstring says of the transition on a non-unate arc."""
    spec = SPECS["fa_sum_pos"]
    text = SEVEN.read_text()
    row = lambda p, pin: next(r for r in p.rows if r.pin == pin)
    base = sta_logs["fa_sum_pos"][1]
    slew = {}
    for sense in ("negative_unate", "positive_unate"):
        lib = write(tmp_path, f"{sense}.lib",
                    _scale_delays(text, _group_span(text, FA, "A", sense, "SUM"), 3.0, "transition"))
        got = path.sta_path(lib, tmp_path / sense, spec=spec)
        slew[sense] = {e: row(p, "u2/SUM").slew for e, p in got.items()}
        for e, p in got.items():
            assert row(p, "u2/SUM").delay == pytest.approx(row(base[e], "u2/SUM").delay, abs=1e-4)
            assert row(p, "u3/X").delay > row(base[e], "u3/X").delay + 0.05
    for e in path.EDGES:
        assert slew["negative_unate"][e] == pytest.approx(3 * row(base[e], "u2/SUM").slew, rel=2e-3)
        assert slew["positive_unate"][e] < slew["negative_unate"][e]


# --- the new reference decks in ngspice -------------------------------------------------------------

@pytest.fixture(scope="module")
def seven_fig():
    return path.library_figures(SEVEN)


@pytest.fixture(scope="module")
def nets(extracted):
    return {c: extracted(c).rc_netlist for c in path.path_cells()}


@pytest.mark.parametrize("name", NEW)
def test_new_deck_runs_and_settles(tmp_path, kit, nets, seven_fig, name):
    """Each new deck runs on the extracted netlists, its output settles at the rails the ties give
    (the rail check inside spice_path), and its delays are positive and between 100 ps and
    1.5 ns (three cells, the SDC's 80 ps transition and 25 fF load)."""
    ref = path.spice_path(nets, tmp_path, seven_fig, kit=kit, spec=SPECS[name])
    for e in path.EDGES:
        assert 100 * PS < ref[e] < 1500 * PS, (name, e, ref[e])


@pytest.mark.parametrize("name, old, new", [
    ("fa_cout", "Xu2 n1 0 hi 0 0 hi hi n2 sum_open", "Xu2 n1 hi 0 0 0 hi hi n2 sum_open"),
    ("fa_sum_pos", "Xu2 n1 0 0 0 0 vp vp cout_open n2", "Xu2 n1 vp vp 0 0 vp vp cout_open n2"),
    ("fa_sum_neg", "Xu2 n1 0 rail 0 0 rail rail cout_open n2", "Xu2 n1 rail 0 0 0 rail rail cout_open n2")])
def test_fa_deck_ties_are_the_slower_for_a_rising_input(tmp_path, kit, nets, seven_fig, name, old, new):
    """Each fa_1 deck's comment: its ties are the slower, for a rising input in its chain, of the
    two that give its arc's sense (fa_cout: B = 0, CIN = 1 over B = 1, CIN = 0; fa_sum_pos:
    B = CIN = 0 over B = CIN = 1; fa_sum_neg: B = 0, CIN = 1 over B = 1, CIN = 0). The copy with
    the other ties (the same sense: the rail check inside spice_path holds) is not slower."""
    spec = SPECS[name]
    text = spec.deck.read_text()
    assert text.count(old + " sky130_fd_sc_hd__fa_1") == 1
    swapped = replace(spec, deck=write(tmp_path, "swapped.sp", text.replace(old, new)))
    a = path.spice_path(nets, tmp_path / "deck", seven_fig, kit=kit, spec=spec)
    b = path.spice_path(nets, tmp_path / "swapped", seven_fig, kit=kit, spec=swapped)
    assert 100 * PS < b["rise"] <= a["rise"]


def test_check_paths_runs_every_path_and_lists_every_miss(tmp_path, kit, nets):
    """The whole gate with OpenSTA and ngspice on the seven-cell library with every cell_rise and
    cell_fall value ten times as large: every path runs, and every path and edge is listed as a
    miss."""
    slow = write(tmp_path, "slow.lib", map_values(SEVEN.read_text(),
                                                  lambda c, kind, k, x: 10 * x if kind.startswith("cell_") else x))
    with pytest.raises(GateFailed) as e:
        path.check_paths(slow, tmp_path / "gate", netlists=nets, kit=kit)
    lines = [ln.strip() for ln in str(e.value).splitlines()[1:]]
    assert [ln.split(" input")[0] for ln in lines] == [f"{n}: {e}" for n in SPECS for e in path.EDGES]
    for n in SPECS:
        assert (tmp_path / "gate" / n / "sta" / f"{n}_sta.log").is_file()
        assert (tmp_path / "gate" / n / "spice" / f"{n}_ref.log").is_file()


def test_check_paths_extracts_a_missing_netlist(tmp_path, kit, nets):
    """netlists without mux2i_4: check_paths extracts it (run_dir/extract) and runs on."""
    part = {c: p for c, p in nets.items() if c != MUX}
    slow = write(tmp_path, "slow.lib", map_values(SEVEN.read_text(),
                                                  lambda c, kind, k, x: 10 * x if kind.startswith("cell_") else x))
    with pytest.raises(GateFailed):
        path.check_paths(slow, tmp_path / "gate", netlists=part, kit=kit, paths=(SPECS["mux2i_s_neg"],))
    assert (tmp_path / "gate" / "extract" / MUX / f"{MUX}.rc.spice").is_file()


@pytest.mark.parametrize("name", list(SPECS))
def test_sta_asked_for_the_other_output_edge_finds_no_path(tmp_path, name):
    """The path's script asked for the output edge its ties do NOT give (y_edges flipped):
    OpenSTA, which propagates the Verilog's constants, finds no such path for either input edge,
    and the gate fails (CheckError). For the mux paths this shows that OpenSTA does not time
    S -> Y through the group of the other sense."""
    spec = SPECS[name]
    flip = {"rise": "fall", "fall": "rise"}
    other = replace(spec, y_edges=tuple((e, flip[y]) for e, y in spec.y_edges))
    with pytest.raises(CheckError, match="found no path from a rise input"):
        path.sta_path(SEVEN, tmp_path, spec=other)
    log = (tmp_path / f"{name}_sta.log").read_text()
    assert log.count("No paths found.") == 2, log
