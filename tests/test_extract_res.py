"""Wiring resistance (pohit/extract_res.py): Magic's extresist with diffusion resistance left to the
device model, the reduction of the network, the R-free extraction's capacitances kept, LVS of the
resistive netlist."""
import random
import re
from collections import defaultdict
from dataclasses import replace
from pathlib import Path

import pytest

from pohit import extract_res as xr
from pohit.extract import ExtractError, LvsError, extract_cell
from pohit.extract_res import R_SHORT, TAU_MAX, Net, reduce, resistance

INV = "sky130_fd_sc_hd__inv_1"
MUX = "sky130_fd_sc_hd__mux2i_4"
UM = 0.005          # um per unit of the kit's .mag files (magscale 1 2: inv_1 is 276 units = 1.38 um wide)


@pytest.fixture(scope="module")
def rfree(magic_extracted):
    """cell -> Magic's R-free extraction (form "c") of a sky130A cell (conftest's magic_extracted)."""
    return magic_extracted


@pytest.fixture(scope="module")
def resistive(tmp_path_factory, kit, rfree):
    """(cell, diffusion) -> the resistive netlist's path (made once in this module)."""
    root, cache = tmp_path_factory.mktemp("res"), {}

    def get(cell, diffusion=False):
        key = (cell, diffusion)
        if key not in cache:
            d = root / f"{cell}_{'diff' if diffusion else 'nodiff'}"
            cache[key] = xr.resistive_netlist(kit, cell, d, rfree(cell).rc_netlist, diffusion=diffusion)
        return cache[key]
    return get


def tech_value(path: Path, kind: str, types: str) -> tuple[int, float]:
    """(line number, value) of the first `resist <types>` / `contact <types>` line of a tech file."""
    for i, line in enumerate(path.read_text().split("\n"), 1):
        t = line.split()
        if len(t) >= 3 and t[0] == kind and t[1] == types:
            return i, float(t[2])
    raise AssertionError(f"no {kind} {types} in {path}")


def net_pairs(net: Net, names: set) -> dict:
    """{frozenset of two nets: farads}: the capacitance between each two nets, nodes mapped to nets."""
    of = xr.net_of(net, names)
    out = defaultdict(float)
    for k, v in net.caps.items():
        a, b = sorted(k)
        out[frozenset((of[a], of[b]))] += v
    return dict(out)


# --- resistance against the layout's geometry ----------------------------------------------------

def test_inv_1_poly_gate_strip_against_sheet_resistance(kit, resistive):
    # sky130A.tech, extract section, default variant: line 4986 ` resist (allpolynonres)/active 48200`
    # (milliohm per square; allpolynonres = *poly,allfets,xpc: the poly over the channel counts too)
    tech = kit.tech / "magic" / "sky130A.tech"
    line, mohm = tech_value(tech, "resist", "(allpolynonres)/active")
    assert (line, mohm) == (4986, 48200)
    rs = mohm / 1000
    # inv_1.mag (units of 0.005 um): the poly gate A is one vertical strip x 120..150 (0.15 um wide)
    # from the nfet (scnmos 120 47 150 177) to the pfet (scpmoshvt 120 297 150 497), widened to a pad
    # x 64..150, y 199..265 (0.43 um wide, 0.33 um long) around the poly contact. Magic puts each gate
    # terminal at the middle of its device (A.t0 at y 112, A.t1 at y 397), so the wire between them is
    #   nfet half  y 112..177  0.325 um / 0.15     strip y 177..199  0.11 um / 0.15
    #   pad        y 199..265  0.33 um / 0.43      strip y 265..297  0.16 um / 0.15
    #   pfet half  y 297..397  0.50 um / 0.15
    squares = (65 * UM / (30 * UM) + 22 * UM / (30 * UM) + 66 * UM / (86 * UM) + 32 * UM / (30 * UM)
               + 100 * UM / (30 * UM))
    expected = squares * rs
    assert expected == pytest.approx(388.85, abs=0.01)          # 8.067 squares of 48.2 ohm
    path = resistive("inv_1")
    for p in (path.parent / f"{INV}.unreduced.spice", path):
        net = Net.parse(p.read_text(), INV)
        nfet = next(d for d in net.devices if "nfet" in d[5])
        pfet = next(d for d in net.devices if "pfet" in d[5])
        # tolerance 1 %: the pad is taken as a plain rectangle of the strip's direction
        assert resistance(net, nfet[2], {pfet[2]}) == pytest.approx(expected, rel=0.01), p.name


# --- diffusion left out --------------------------------------------------------------------------

def test_tech_copy_zeroes_diffusion_well_and_diffusion_contacts(kit, tmp_path):
    src = xr.kit_tech(kit)
    tech, rc = xr.no_diffusion_tech(kit, tmp_path)
    assert f"tech load {{{tech}}}" in rc.read_text()
    assert "sky130A.tech" not in rc.read_text()
    for types in xr.ZERO_RESIST["sky130A"]:
        assert tech_value(src, "resist", types)[1] > 0, types          # the kit's: not 0
        assert tech_value(tech, "resist", types)[1] == 0, types
    for types in xr.ZERO_CONTACT["sky130A"]:
        assert tech_value(src, "contact", types)[1] > 0, types
        assert tech_value(tech, "contact", types)[1] == 0, types
    # every other line is the kit's, wiring resistances among them
    a, b = src.read_text().split("\n"), tech.read_text().split("\n")
    assert len(a) == len(b)
    changed = [i for i, (x, y) in enumerate(zip(a, b)) if x != y]
    assert len(changed) == xr.EXPECTED_ZEROED["sky130A"] == 39
    for kind, types in (("resist", "(allli)/locali"), ("resist", "(allpolynonres)/active"), ("contact", "mcon"),
                        ("contact", "pc,xpc"), ("resist", "(allm1)/metal1")):
        assert tech_value(tech, kind, types) == tech_value(src, kind, types)


def test_diffusion_resistance_left_out_on_inv_1(kit, resistive):
    """The nfet's drain terminal (at its diffusion contacts) is joined to Y by local interconnect
    alone without diffusion resistance, and by far more with the kit's own tech file."""
    tech = kit.tech / "magic" / "sky130A.tech"
    _, li = tech_value(tech, "resist", "(allli)/locali")                 # line 4989: 12800 mohm/sq
    _, ndc = tech_value(tech, "contact", "ndc,nsc")                       # line 4997: 185000 mohm
    _, pdc = tech_value(tech, "contact", "pdc,psc")                       # line 4999: 585000 mohm
    # inv_1.mag: Y's labels start at y 221; its local interconnect is at least 46 units (0.23 um)
    # wide down to the nfet's two drain contacts (ndiffc 160 131 194 165 and 160 63 194 97) and up
    # to the pfet's three (pdiffc y 315..485, from y 297): any local-interconnect path from a label to
    # a contact is shorter than (221 - 63) units down or (485 - 255) units up at that width
    li_down = (221 - 63) / 46 * li / 1000          # 44 ohm
    li_up = (485 - 255) / 46 * li / 1000           # 64 ohm
    got = {}
    for diffusion in (False, True):
        net = Net.parse(resistive("inv_1", diffusion).read_text(), INV)
        nfet = next(d for d in net.devices if "nfet" in d[5])
        pfet = next(d for d in net.devices if "pfet" in d[5])
        got[diffusion] = (resistance(net, "Y", {nfet[1]}), resistance(net, "Y", {pfet[1]}))
    (n0, p0), (n1, p1) = got[False], got[True]
    assert 0 < n0 < li_down and 0 < p0 < li_up
    # with diffusion: at least the contacts' own resistance, 2 nfet drain contacts and 3 pfet ones in parallel
    assert n1 > ndc / 1000 / 2 and p1 > pdc / 1000 / 3
    assert n1 - n0 > ndc / 1000 / 2 and p1 - p0 > pdc / 1000 / 3


# --- capacitance kept ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell,name", [("inv_1", INV), ("mux2i_4", MUX)])
def test_capacitance_per_net_kept(rfree, resistive, cell, name):
    rf = Net.parse(rfree(cell).rc_netlist.read_text(), name)
    names = xr.net_names(rf)
    want = {k: v for k, v in rf.caps.items()}
    for p in (resistive(cell).parent / f"{name}.unreduced.spice", resistive(cell)):
        got = net_pairs(Net.parse(p.read_text(), name), names)
        assert set(got) == set(want), p.name
        for k in want:
            assert got[k] == pytest.approx(want[k], rel=1e-5, abs=1e-22), (p.name, sorted(k))
        per_net = defaultdict(float)
        for k, v in got.items():
            for n in k:
                per_net[n] += v
        for n in names:
            assert per_net[n] == pytest.approx(sum(v for k, v in want.items() if n in k), rel=1e-5, abs=1e-22)


def test_magic_counts_substrate_caps_twice_and_drops_inner_nets_caps(rfree, resistive):
    """Why fix_caps: Magic's own capacitors in its resistive netlist are not the R-free ones."""
    rf = Net.parse(rfree("mux2i_4").rc_netlist.read_text(), MUX)
    magic = Net.parse((resistive("mux2i_4").parent / f"{MUX}.magic.spice").read_text(), MUX)
    got = net_pairs(magic, xr.net_names(rf))
    key = frozenset(("S", "VNB"))                       # a port: lumped + rnode caps
    assert got[key] > 2 * rf.caps[key]
    inner = frozenset(("Y", "a_445_47#"))               # an inner (killnode) net: coupling dropped
    assert rf.caps[inner] > 0 and inner not in got


# --- the netlist: names, ports, determinism, ngspice -----------------------------------------------

def test_every_rfree_net_is_a_node_and_ports_are_the_kits(kit, rfree, resistive):
    rf = Net.parse(rfree("mux2i_4").rc_netlist.read_text(), MUX)
    text = resistive("mux2i_4").read_text()
    net = Net.parse(text, MUX)
    assert net.ports == kit.cell_ports("mux2i_4")
    assert xr.net_names(rf) <= net.nodes()
    for inner in ("a_445_47#", "a_109_297#", "a_1191_21#"):           # killnode nets, renamed principal nodes
        assert inner in net.nodes() and inner not in (resistive("mux2i_4").parent / f"{MUX}.magic.spice").read_text()
    # same devices, same names, one line each, in the R-free order
    assert [d[0] for d in net.devices] == [d[0] for d in rf.devices]
    assert all(r > 0 for _, _, r in net.res)
    for line in text.splitlines():
        if line[:1] == "C":
            assert line.endswith("f") and float(line.split()[3][:-1]) > 0
        if line[:1] == "R":
            assert float(line.split()[3]) >= R_SHORT


def test_same_text_every_run(kit, rfree, tmp_path):
    ex = rfree("mux2i_4")
    a = xr.resistive_netlist(kit, "mux2i_4", tmp_path / "a", ex.rc_netlist).read_text()
    b = xr.resistive_netlist(kit, "mux2i_4", tmp_path / "bb", ex.rc_netlist).read_text()
    assert a == b
    assert str(tmp_path) not in a
    names = [l.split()[0] for l in a.splitlines() if l[:1] in "RC"]
    assert names == [f"R{i}" for i in range(sum(n[0] == "R" for n in names))] + \
        [f"C{i}" for i in range(sum(n[0] == "C" for n in names))]


def test_ngspice_reads_it(kit, resistive, tmp_path):
    from pohit.spice import run_deck
    path = resistive("inv_1")
    deck = "\n".join(["* inv_1 with wiring resistance", *kit.model_lines("short"), f'.include "{path}"',
                      "Vvdd vdd 0 1.8", "Va a 0 0", f"Xdut a 0 0 vdd vdd y {INV}", ".control", "op",
                      'echo "@@POINT op"', "let vy = v(y)", 'echo "vy = $&vy"',
                      "let vn = v(xdut.a.t0)", 'echo "vn = $&vn"', "quit", ".endc", ".end"])
    res = run_deck(deck, tmp_path, "op", expect=["vy", "vn"]).only()
    assert res["vy"] == pytest.approx(1.8, abs=1e-3) and res["vn"] == pytest.approx(0, abs=1e-6)


# --- LVS -----------------------------------------------------------------------------------------

def test_resistive_form_passed_lvs(kit, tmp_path):
    from pohit.extract import extract_and_lvs
    ex = extract_and_lvs(kit, "inv_1", tmp_path / "x", form="c+sasb+r")
    p = ex.netlists["c+sasb+r"]
    assert ex.rc_netlist == p and p.is_file()
    assert "Circuits match uniquely" in (p.parent / "res" / "lvs" / f"{INV}.lvs.out").read_text()


@pytest.mark.parametrize("cell", ["inv_1", "mux2i_4"])
def test_lvs_match(kit, resistive, cell, tmp_path):
    assert xr.lvs_resistive(kit, cell, tmp_path, resistive(cell)).verdict == "Circuits match uniquely."


def _planted(tmp_path, path, text):
    p = tmp_path / path.name
    p.write_text(text)
    (tmp_path / f"{INV}.rfree.spice").write_text((path.parent / f"{INV}.rfree.spice").read_text())
    return p


def test_lvs_swapped_terminals_fail(kit, resistive, tmp_path):
    path = resistive("inv_1")
    text = path.read_text()
    x0 = next(l for l in text.splitlines() if l.startswith("X0 "))
    t = x0.split()
    bad = text.replace(x0, " ".join([t[0], t[2], t[1], *t[3:]]))         # drain and gate swapped
    with pytest.raises(LvsError, match="devices differ"):
        xr.lvs_resistive(kit, "inv_1", tmp_path / "lvs", _planted(tmp_path, path, bad))


def test_lvs_split_net_fails(kit, resistive, tmp_path):
    path = resistive("inv_1")
    text = path.read_text()
    net = Net.parse(text, INV)
    nfet = next(d for d in net.devices if "nfet" in d[5])
    r = next(l for l in text.splitlines() if l[:1] == "R" and nfet[1] in l.split()[1:3] and "Y" in l.split()[1:3])
    with pytest.raises(LvsError, match="split"):
        xr.lvs_resistive(kit, "inv_1", tmp_path / "lvs", _planted(tmp_path, path, text.replace(r + "\n", "")))


def test_lvs_netgen_mismatch_fails(kit, resistive, tmp_path):
    """The same wrong device in both netlists passes the comparison with the R-free netlist; Netgen
    against the kit's netlist must then find it."""
    path = resistive("inv_1")
    text = path.read_text().replace("w=0.65", "w=0.7")
    rf = (path.parent / f"{INV}.rfree.spice").read_text().replace("w=0.65", "w=0.7")
    p = tmp_path / path.name
    p.write_text(text)
    q = tmp_path / "rf.spice"
    q.write_text(rf)
    with pytest.raises(LvsError, match="Property errors|do not match"):
        xr.lvs_resistive(kit, "inv_1", tmp_path / "lvs", p, rfree_netlist=q)


# --- bad input -----------------------------------------------------------------------------------

@pytest.mark.parametrize("line", ["V1 a b 1", ".include foo.spice", "R9 a b", "C9 a b 1x", "L1 a b 1n", "X9 a b"])
def test_unparsed_line_raises(line):
    text = f".subckt c a b\nX0 a b a b nfet w=1 l=1\nR0 a b 10\n{line}\n.ends\n"
    with pytest.raises(ExtractError, match=re.escape(repr(line.strip()))):
        Net.parse(text, "c")


def test_unparsed_line_in_resistive_netlist_raises(kit, resistive, tmp_path):
    path = resistive("inv_1")
    bad = path.read_text().replace(".ends", "E1 a b c d 1\n.ends")
    with pytest.raises(ExtractError, match="E1 a b c d 1"):
        xr.lvs_resistive(kit, "inv_1", tmp_path / "lvs", _planted(tmp_path, path, bad))


def test_bad_input(kit, rfree, tmp_path):
    ex = rfree("inv_1")
    with pytest.raises(ExtractError, match="nokit"):
        xr.resistive_netlist(replace(kit, name="nokit"), "inv_1", tmp_path / "a", ex.rc_netlist)
    with pytest.raises(ExtractError, match="missing"):
        xr.resistive_netlist(kit, "inv_1", tmp_path / "b", tmp_path / "nothing.spice")
    lone = tmp_path / "lone" / ex.rc_netlist.name                       # no .ext beside it
    lone.parent.mkdir()
    lone.write_text(ex.rc_netlist.read_text())
    with pytest.raises(ExtractError, match=r"\.ext is not beside"):
        xr.resistive_netlist(kit, "inv_1", tmp_path / "c", lone)
    withr = tmp_path / "with_r.spice"
    withr.write_text(ex.rc_netlist.read_text().replace(".ends", "R0 A Y 5\n.ends"))
    with pytest.raises(ExtractError, match="not an R-free netlist"):
        xr.resistive_netlist(kit, "inv_1", tmp_path / "d", withr)


# --- reduce() on small networks ------------------------------------------------------------------

def net(res, caps=(), ports=("P", "Q", "G"), devices=()):
    n = Net("c", list(ports), [list(d) for d in devices])
    n.res = [list(r) for r in res]
    for a, b, v in caps:
        n.add_cap(a, b, v)
    return n


def total_c(n):
    return sum(n.caps.values())


def test_parallel_merge():
    n = net([("P", "Q", 100.0), ("Q", "P", 300.0)])
    st = reduce(n)
    assert n.res == [["P", "Q", 75.0]] and st.parallel == 1


def test_short_below_r_short_and_kept_above():
    dev = ("X0", "d1", "g1", "s1", "G", "nfet")
    n = net([("P", "m", 0.999 * R_SHORT), ("m", "d1", 50.0), ("Q", "g1", 1.001 * R_SHORT), ("s1", "G", 20.0)],
            caps=[("m", "G", 1e-16), ("d1", "G", 2e-16)], devices=[dev])
    c0 = total_c(n)
    st = reduce(n, tau_max=0)
    assert ["P", "d1", 50.0] in n.res                     # m shorted into the port P
    assert ["Q", "g1", 1.001 * R_SHORT] in n.res          # just above R_SHORT: kept
    assert st.shorted == 1 and "m" not in n.nodes()
    assert n.caps[frozenset(("P", "G"))] == 1e-16 and total_c(n) == c0


def test_short_keeps_the_named_node_and_device_terminals():
    dev = ("X0", "d1", "g1", "s1", "G", "nfet")
    n = net([("P", "d1", 0.5), ("d1", "x", 0.2), ("x", "g1", 100.0), ("Q", "s1", 30.0)], devices=[dev])
    reduce(n, tau_max=0)
    assert n.devices == [["X0", "P", "g1", "s1", "G", "nfet"]]        # d1 shorted into the port, the device kept
    assert n.res == [["P", "g1", 100.0], ["Q", "s1", 30.0]]
    with pytest.raises(ExtractError, match="two nets"):
        reduce(net([("P", "Q", 0.1)]))


def test_dangling_node_dropped_with_its_cap_moved():
    n = net([("P", "Q", 10.0), ("Q", "stub", 40.0)], caps=[("stub", "G", 3e-16), ("stub", "P", 1e-16)])
    st = reduce(n)
    assert n.res == [["P", "Q", 10.0]] and st.dangling == 1
    assert n.caps == {frozenset(("Q", "G")): 3e-16, frozenset(("Q", "P")): 1e-16}


def test_series_merge_only_below_tau_max():
    r1, r2 = 100.0, 300.0
    rp = r1 * r2 / (r1 + r2)                               # 75 ohm
    c_at = 0.999 * TAU_MAX / rp                            # (R1||R2)*C just below TAU_MAX
    n = net([("P", "n", r1), ("n", "Q", r2)], caps=[("n", "G", c_at)])
    st = reduce(n)
    assert n.res == [["P", "Q", r1 + r2]] and st.series == 1
    # shares: to P R2/(R1+R2), to Q R1/(R1+R2): n's voltage is that mix of P's and Q's
    assert n.caps[frozenset(("P", "G"))] == pytest.approx(c_at * 0.75)
    assert n.caps[frozenset(("Q", "G"))] == pytest.approx(c_at * 0.25)
    above = net([("P", "n", r1), ("n", "Q", r2)], caps=[("n", "G", 1.001 * TAU_MAX / rp)])
    st = reduce(above)
    assert sorted(above.res) == [["P", "n", r1], ["Q", "n", r2]] and st.series == 0 and st.kept_above_tau == 1


def test_series_merge_keeps_elmore_delay_elsewhere():
    """First moment of the far end's response to a step at P: sum over nodes of R(P->node common
    to the far end) * C, equal before and after the merges of a chain."""
    rs = [40.0, 60.0, 80.0, 20.0]
    cs = [1e-17, 3e-17, 2e-17]
    chain = ["P", "a", "b", "c", "Q"]
    n = net([(chain[i], chain[i + 1], r) for i, r in enumerate(rs)],
            caps=[(x, "G", c) for x, c in zip(chain[1:4], cs)] + [("Q", "G", 5e-17)])
    before = sum(sum(rs[:i + 1]) * c for i, c in enumerate(cs)) + sum(rs) * 5e-17
    reduce(n, tau_max=1.0)
    assert n.res == [["P", "Q", sum(rs)]]
    after = sum(v * (0 if x == "P" else sum(rs)) for k, v in n.caps.items() for x in k if x != "G")
    assert after == pytest.approx(before)


def test_ports_and_device_terminals_never_removed():
    dev = ("X0", "d1", "g1", "s1", "G", "nfet")
    n = net([("P", "d1", 500.0), ("g1", "mid", 100.0), ("mid", "Q", 100.0), ("s1", "tail", 5.0)],
            caps=[("d1", "G", 1e-15), ("tail", "G", 1e-16)], devices=[dev])
    c0 = total_c(n)
    reduce(n, tau_max=1.0)
    assert {"P", "Q", "G", "d1", "g1", "s1"} <= n.nodes()
    assert ["P", "d1", 500.0] in n.res                      # d1 has one resistor: a terminal, kept
    assert ["Q", "g1", 200.0] in n.res                      # mid merged
    assert "tail" not in n.nodes() and n.caps[frozenset(("s1", "G"))] == 1e-16
    assert total_c(n) == pytest.approx(c0)
    kept = net([("P", "k", 100.0), ("k", "Q", 100.0)], caps=[("k", "G", 1e-12)])
    reduce(kept, keep={"k"})
    assert "k" in kept.nodes() and len(kept.res) == 2


def test_every_capacitance_kept_and_order_free():
    rng = random.Random(7)
    res = [("P", "a", 30.0), ("a", "b", 0.4), ("b", "c", 55.0), ("c", "Q", 70.0), ("a", "c", 90.0),
           ("c", "d", 12.0), ("d", "e", 8.0), ("P", "a", 45.0)]
    # capacitors to other nets (G, H: no resistor joins them to this one)
    caps = [("a", "G", 2e-17), ("b", "G", 5e-17), ("c", "H", 1e-17), ("d", "G", 4e-17), ("e", "H", 3e-17)]
    texts = set()
    for _ in range(5):
        r, c = res[:], caps[:]
        rng.shuffle(r)
        rng.shuffle(c)
        n = net(r, c, ports=("P", "Q", "G", "H"))
        c0 = total_c(n)
        reduce(n, tau_max=1.0)
        assert total_c(n) == pytest.approx(c0, rel=1e-12)
        texts.add(n.text())
    assert len(texts) == 1


def test_resistance_of_a_bridge():
    n = net([("P", "a", 100.0), ("P", "b", 200.0), ("a", "Q", 200.0), ("b", "Q", 100.0), ("a", "b", 50.0)])
    # worked out as a star-delta reduction: the triangle P-a-b (100, 200, 50; sum 350) as a star: P 100*200/350, a 100*50/350,
    # b 200*50/350; then P's arm + (a's arm + 200) || (b's arm + 100) = 57.142857 + 80.357143
    star_p, star_a, star_b = 100 * 200 / 350, 100 * 50 / 350, 200 * 50 / 350
    expected = star_p + 1 / (1 / (star_a + 200) + 1 / (star_b + 100))
    assert expected == pytest.approx(137.5)
    assert resistance(n, "P", {"Q"}) == pytest.approx(expected, rel=1e-9)
    assert resistance(n, "P", {"P"}) == 0 and resistance(n, "P", {"zz"}) == float("inf")


# --- ihp-sg13g2 ----------------------------------------------------------------------------------

def test_sg13g2_inv_1(sg13g2_kit, tmp_path):
    kit = sg13g2_kit
    ex = extract_cell(kit, "inv_1", tmp_path / "x")
    rcr = xr.resistive_netlist(kit, "inv_1", tmp_path / "res", ex.rc_netlist)
    assert xr.lvs_resistive(kit, "inv_1", tmp_path / "res", rcr).verdict == "Circuits match uniquely."
    tech = tmp_path / "res" / "tech" / "ihp-sg13g2_nodiffR.tech"
    assert tech_value(tech, "contact", "alldiffcont")[1] == 0
    assert tech_value(tech, "resist", "(pwell,digisub)/well")[1] == 0
    assert tech_value(tech, "contact", "pc")[1] == 15000                  # poly contacts kept: 15 ohm
    net = Net.parse(rcr.read_text(), "sg13g2_inv_1")
    rf = Net.parse(ex.rc_netlist.read_text(), "sg13g2_inv_1")
    assert net.ports == kit.cell_ports("inv_1")
    g = net.devices[0][2]
    assert resistance(net, "A", {g}) == pytest.approx(15.0, abs=0.5)   # one poly contact, poly at 0 ohm
    got, want = net_pairs(net, xr.net_names(rf)), rf.caps
    assert set(got) == set(want) and all(got[k] == pytest.approx(want[k], rel=1e-5) for k in want)
