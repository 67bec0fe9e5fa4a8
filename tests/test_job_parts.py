"""A job of several kits (the specification, sections 2.1 and 2.4): the main job's parts, the
command line's choice of parts, the preflight of a job, the output folder of two libraries and
corners, the list of unmet figures naming each kit's cells apart, the side-by-side table of the two
kits, and the store key of a deck that loads compiled (OSDI) models. No ngspice run but the store
key's."""
import csv
from pathlib import Path
from types import SimpleNamespace

import pytest

from pohit import flow, outdir, preflight
from pohit.checks.sample_figures import _names
from pohit.cli import main
from pohit.errors import Refused
from pohit.kit import SG13G2_EQUIVALENTS, load_kit
from pohit.set import SetError
from pohit.set import rank as rk
from pohit.stages import set_stage

SKY = "sky130_fd_sc_hd/tt_025C_1v80"
SG = "sg13g2_stdcell/typ_1p20V_25C"


# --- the main job and the command line -----------------------------------------------------------
def test_main_job_is_sky130A_then_the_sg13g2_equivalents():
    a, b = flow.MAIN_JOB
    assert (a.kit, a.corner) == ("sky130A", "tt_025C_1v80")
    assert a.set_cells == ("inv_1", "nor3_2", "a2bb2oi_1", "mux2i_4", "fa_1", "clkbuf_8")
    assert (b.kit, b.corner, b.timing_cells) == ("ihp-sg13g2", "typ_1p20V_25C", ())
    # the specification, section 2.4: the nearest equivalent of each cell of section 2.2, in its order
    assert b.set_cells == ("inv_1", "nor3_2", "a22oi_1", "mux2_2", "xor2_1", "buf_8")
    assert list(SG13G2_EQUIVALENTS) == list(a.set_cells)


@pytest.fixture
def asked(monkeypatch):
    """The parts the command line hands to pohit.flow.run (run replaced by a recorder)."""
    got = {}

    def fake_run(parts, out, workers, command="", sample=None, seeds=()):
        got.update(parts=list(parts), workers=workers, sample=sample, seeds=list(seeds))
        raise Refused("recorded")
    monkeypatch.setattr(flow, "run", fake_run)
    return got


@pytest.mark.parametrize("args, want", [
    ([], list(flow.MAIN_JOB)),
    (["--kit", "ihp-sg13g2"], [flow.JobPart("ihp-sg13g2", "typ_1p20V_25C", flow.MAIN_JOB[1].set_cells, ())]),
    (["--kit", "ihp-sg13g2", "--set-cells", "inv_1"], [flow.JobPart("ihp-sg13g2", "typ_1p20V_25C", ("inv_1",), ())]),
    (["--kit", "sky130A"], [flow.MAIN_JOB[0]]),
    (["--set-cells", "inv_1", "--timing-cells", "none"], [flow.JobPart("sky130A", "tt_025C_1v80", ("inv_1",), ())]),
    (["--corner", "tt_025C_1v80"], [flow.MAIN_JOB[0]]),
])
def test_the_command_line_picks_the_parts(tmp_path, asked, args, want):
    assert main(["run", "--out", str(tmp_path / "out")] + args) == 2
    assert asked["parts"] == want and asked["sample"] is None and asked["seeds"] == []


def test_seed_points_are_handed_on_in_their_order(tmp_path, asked):
    a, b = tmp_path / "a", tmp_path / "b"
    assert main(["run", "--out", str(tmp_path / "out"), "--seed-points", str(b), "--seed-points", str(a)]) == 2
    assert asked["seeds"] == [b, a]


def test_the_sample_names_its_parts(tmp_path, asked):
    from pohit.ci_sample import CI
    assert main(["run", "--sample", "ci", "--out", str(tmp_path / "out")]) == 2
    assert [(p.kit, p.corner, p.set_cells, p.timing_cells) for p in asked["parts"]] == \
        [(p.kit, p.corner, p.set_cells, p.timing_cells) for p in CI.parts]
    assert asked["sample"] is CI
    # the ihp-sg13g2 cell of the sample: inv_1, both states (SET only)
    assert (CI.part("ihp-sg13g2").set_cells, CI.part("ihp-sg13g2").timing_cells) == (("inv_1",), ())


def test_the_sample_and_a_kit_are_not_given_together(tmp_path, capsys):
    with pytest.raises(SystemExit) as e:
        main(["run", "--sample", "ci", "--kit", "ihp-sg13g2", "--out", str(tmp_path / "out")])
    assert e.value.code == 2 and "--kit" in capsys.readouterr().err


# --- the preflight of a job ----------------------------------------------------------------------
def test_check_job_plans_each_part(tmp_path):
    plans = preflight.check_job(flow.MAIN_JOB, tmp_path / "out", 2)
    assert [p.kit.name for p in plans] == ["sky130A", "ihp-sg13g2"]
    assert plans[1].set_cells == flow.MAIN_JOB[1].set_cells and plans[1].timing_cells == ()
    assert plans[0].out == plans[1].out == (tmp_path / "out").resolve()


def test_check_job_refuses_a_part_asked_twice(tmp_path):
    part = flow.JobPart("ihp-sg13g2", "typ_1p20V_25C", ("inv_1",), ())
    with pytest.raises(Refused, match="asked twice"):
        preflight.check_job([part, part], tmp_path / "out", 2)


def test_check_job_refuses_nothing_asked(tmp_path):
    with pytest.raises(Refused, match="nothing to run"):
        preflight.check_job([], tmp_path / "out", 2)


@pytest.mark.parametrize("corner", [SKY, SG])
def test_check_job_refuses_a_users_file_in_either_library_folder(tmp_path, corner):
    out = tmp_path / "out"
    (out / corner).mkdir(parents=True)
    (out / corner / "report.md").write_text("a user's report")
    with pytest.raises(Refused, match="Pohit did not write"):
        preflight.check_job(flow.MAIN_JOB, out, 2)


# --- the output folder of two libraries ------------------------------------------------------------
def _write(root, rel, text):
    p = root / rel
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)


def test_commit_of_two_libraries_replaces_both_and_keeps_a_third(tmp_path):
    out = tmp_path / "out"
    third = "sky130_fd_sc_hd/tt_100C_1v80/report.md"
    ours = [f"{SKY}/report.md", f"{SKY}/old.set.json", f"{SG}/report.md", f"{SG}/old.set.json", third, "UNMET.md"]
    for r in ours:
        _write(out, r, f"earlier {r}")
    _write(out, outdir.MANIFEST, "".join(f"{r}\n" for r in ours))
    held = outdir.begin(out, "pohit run (test)")
    new = [f"{SKY}/report.md", f"{SG}/report.md", f"{SG}/sg13g2_inv_1.set.json", "UNMET.md"]
    for r in new:
        _write(held.path, r, f"new {r}")
    held.release()
    moved, _ = outdir.commit(held.path, out, [SKY, SG])
    assert sorted(p.relative_to(out).as_posix() for p in moved) == sorted(new)
    for r in new:
        assert (out / r).read_text() == f"new {r}"
    # the earlier files of both libraries are gone; the third folder's is kept, and listed
    assert not (out / SKY / "old.set.json").exists() and not (out / SG / "old.set.json").exists()
    assert (out / third).read_text() == f"earlier {third}"
    assert outdir.read_manifest(out) == set(new) | {third}


# --- the list of unmet figures names each kit's cells apart --------------------------------------------
def test_labels_of_the_two_kits():
    sky, sg = load_kit("sky130A"), load_kit("ihp-sg13g2")
    assert sky.label("inv_1") == "inv_1" and sky.label("sky130_fd_sc_hd__inv_1") == "inv_1"
    assert sg.label("inv_1") == "sg13g2_inv_1" and sg.label("sg13g2_inv_1") == "sg13g2_inv_1"


@pytest.mark.parametrize("item, words, names", [
    ("SET W(Q)/Ppulse(W) of sg13g2_inv_1 Y=0", {"inv_1"}, False),
    ("SET W(Q)/Ppulse(W) of inv_1 Y=0", {"inv_1"}, True),
    ("SET W(Q)/Ppulse(W) of sg13g2_inv_1 Y=0", {"sg13g2_inv_1"}, True),
    ("timing of mux2i_4", {"inv_1", "mux2i_4"}, True),
    ("timing of mux2i_4x", {"mux2i_4"}, False),
])
def test_a_row_names_a_cell_only_by_its_whole_name(item, words, names):
    assert _names(item, words) is names


# --- the side-by-side table (the specification, section 2.4) ---------------------------------------
def _r(cell, ser, q=10.0, rate=1e-18, why=""):
    return rk.CellRank(cell=cell, ser_per_s=ser, unmasked_rate_per_s=rate, least_qcrit_fC=q, least_pin="Y",
                       least_state=1, least_vector="A=0", states=2, not_ranked_because=why)


PAIRS = [(a, b, why) for a, (b, why) in SG13G2_EQUIVALENTS.items()]


def test_side_by_side_pairs_each_cell_with_its_equivalent(tmp_path):
    a = [_r("inv_1", 2e-20, 40.5), _r("fa_1", 1e-21, 63.5)]
    b = [_r("inv_1", 8e-22, 64.125), _r("xor2_1", None, 49.25, why="its SER playback missed")]
    rows = rk.side_by_side(PAIRS, a, b)
    assert [(p.sky130, p.sg13g2) for p in rows] == [(x, y) for x, y, _ in PAIRS]
    inv, fa = rows[0], rows[4]
    assert inv.ser_ratio == pytest.approx(8e-22 / 2e-20) and fa.ser_ratio is None     # no SER: no ratio
    assert rows[1].a is None and rows[1].b is None
    p = rk.write_side_by_side_csv(rows, tmp_path / "s.csv")
    got = list(csv.DictReader(p.open()))
    assert list(got[0]) == list(rk.SIDE_COLUMNS)
    assert got[0]["sky130_least_qcrit_fC"] == "40.500" and got[0]["sg13g2_least_qcrit_fC"] == "64.125"
    assert float(got[0]["ser_ratio_sg13g2_to_sky130"]) == pytest.approx(0.04)
    assert got[4]["sg13g2_cell"] == "xor2_1" and got[4]["sg13g2_ser_per_s"] == ""
    assert got[4]["equivalent_because"] == "no adder: the exclusive-or of its SUM"
    md = "\n".join(rk.side_by_side_markdown(rows, 1.8, 1.2))
    assert "the supply differs (1.8 V against 1.2 V)" in md and "so do the cells" in md
    table = [l for l in md.splitlines() if l.startswith("| ")]
    assert all(l.count("|") == table[0].count("|") for l in table), table       # every row has every column
    assert "| nor3_2 | not run in this job | - | - | nor3_2 | not run in this job | - | - | - | the same cell |" in md


@pytest.mark.parametrize("sa, sb", [(2e-20, 8e-22), (8e-22, 2e-20)])
def test_side_by_side_ratio_is_sg13g2_over_sky130_in_both_orders(sa, sb):
    (p,) = rk.side_by_side([("inv_1", "inv_1", "")], [_r("inv_1", sa)], [_r("inv_1", sb)])
    assert p.ser_ratio == pytest.approx(sb / sa)
    assert (p.ser_ratio > 1) is (sb > sa)


def test_side_by_side_refuses_a_pair_given_twice():
    with pytest.raises(SetError, match="twice"):
        rk.side_by_side([("inv_1", "inv_1", ""), ("inv_1", "inv_1", "")], [], [])


def test_the_job_side_by_side_is_made_only_with_both_kits(tmp_path):
    def pr(kit, cells, ranked):
        plan = SimpleNamespace(kit=load_kit(kit), set_cells=cells)
        return flow.PartRun(plan=plan, res=flow.Outcome(), out_dir=tmp_path / kit, runs=tmp_path, ranked=ranked)
    (tmp_path / "ihp-sg13g2").mkdir()
    job = flow.JobOutcome(parts=[pr("ihp-sg13g2", ("inv_1",), [_r("inv_1", 8e-22)])])
    set_stage.side_by_side(job)
    assert "did not run the SET of sky130A's cells" in "\n".join(job.parts[0].res.report)
    assert not (tmp_path / "ihp-sg13g2" / set_stage.SIDE_BY_SIDE_CSV).exists()
    job = flow.JobOutcome(parts=[pr("sky130A", ("inv_1",), [_r("inv_1", 2e-20)]),
                                 pr("ihp-sg13g2", ("inv_1",), [_r("inv_1", 8e-22)])])
    set_stage.side_by_side(job)
    assert (tmp_path / "ihp-sg13g2" / set_stage.SIDE_BY_SIDE_CSV).is_file()
    assert job.parts[0].res.report == []              # sky130A's report is left as it is


def test_a_job_of_two_parts_names_each_gate_with_its_kit():
    a = flow.PartRun(plan=SimpleNamespace(kit=SimpleNamespace(name="sky130A")), res=flow.Outcome(), out_dir=Path("."),
                     runs=Path("."))
    b = flow.PartRun(plan=SimpleNamespace(kit=SimpleNamespace(name="ihp-sg13g2")), res=flow.Outcome(),
                     out_dir=Path("."), runs=Path("."))
    a.res.gate("LVS inv_1", True)
    b.res.gate("LVS inv_1", False, "no match")
    job = flow.JobOutcome(parts=[a, b])
    assert job.failed == ["[ihp-sg13g2] LVS inv_1"]
    assert set(job.gates) == {"[sky130A] LVS inv_1", "[ihp-sg13g2] LVS inv_1"}
    assert flow.JobOutcome(parts=[a]).failed == [] and list(flow.JobOutcome(parts=[a]).gates) == ["LVS inv_1"]


# --- the point store's key of a deck that loads OSDI modules -----------------------------------------
def test_deck_key_follows_a_loaded_osdi_modules_content(tmp_path):
    from pohit import spice
    mod = tmp_path / "m.osdi"
    mod.write_bytes(b"one")
    deck = f"* d\n.control\npre_osdi {mod}\n.endc\n.end\n"
    k1 = spice.deck_key(deck, tmp_path)
    mod.write_bytes(b"other")
    assert spice.deck_key(deck, tmp_path) != k1
    mod.unlink()
    assert spice.deck_key(deck, tmp_path) not in (k1,)            # a missing module is keyed as missing


# --- a layout that does not match stops that cell; the others go on (ihp-sg13g2) --------------------
def test_a_cell_whose_lvs_fails_stops_and_the_others_go_on(tmp_path, monkeypatch):
    """run_part with two ihp-sg13g2 cells and no stage: nor3_2's LVS made to fail (a clear error
    naming the mismatch) stops it; inv_1 is extracted, matched and its DC transfer checked."""
    from pohit import extract
    from pohit.extract import LvsError
    from pohit.progress import Progress
    real = extract.extract_and_lvs

    def fake(kit, cell, run_dir, form):
        if cell == "nor3_2":
            raise LvsError("LVS failed: verdict 'Netlists do not match.'")
        return real(kit, cell, run_dir, form=form)
    monkeypatch.setattr(extract, "extract_and_lvs", fake)
    plan = SimpleNamespace(kit=load_kit("ihp-sg13g2"), cells=["nor3_2", "inv_1"], set_cells=(), timing_cells=(),
                           workers=1, paths=(), form="c")
    facts = dict(command="test", commit="-", date="-", workers=1)
    pr = flow.run_part(plan, tmp_path, facts, False, Progress(stream=open(tmp_path / "progress.txt", "w")))
    g = pr.res.gates
    assert g["LVS nor3_2"]["passed"] is False and "Netlists do not match" in g["LVS nor3_2"]["detail"]
    assert g["LVS inv_1"]["passed"] is True
    dc = g["DC transfer inv_1: simulation netlist against the kit's netlist"]
    assert dc["passed"] is True and "Y from A" in dc["detail"]
    assert not any(k.startswith("DC transfer nor3_2") for k in g)
    assert pr.res.incomplete == ["LVS nor3_2"]          # the run is not moved into place
    assert (tmp_path / "sg13g2_stdcell" / "typ_1p20V_25C").is_dir()


def test_a_cell_whose_dc_transfer_misses_stops_and_the_others_go_on(tmp_path, monkeypatch):
    """The DC transfer of one cell's simulation netlist outside its bound (a made-up VM 1 mV off)
    stops that cell with its figure; the other cell's check passes and it goes on."""
    from pohit.checks import netlist_dc
    from pohit.progress import Progress
    real = netlist_dc.check_cell

    def fake(kit, cell, extracted, run_dir):
        got = real(kit, cell, extracted, run_dir)
        if cell != "buf_1":
            return got
        g = got[0]
        return [netlist_dc.judge(g.cell, g.output, g.load_pin, g.side, g.vdd, g.vm_kit_V, g.vm_kit_V + 1e-3)]
    monkeypatch.setattr(netlist_dc, "check_cell", fake)
    plan = SimpleNamespace(kit=load_kit("ihp-sg13g2"), cells=["buf_1", "inv_1"], set_cells=(), timing_cells=(),
                           workers=1, paths=(), form="c")
    facts = dict(command="test", commit="-", date="-", workers=1)
    pr = flow.run_part(plan, tmp_path, facts, False, Progress(stream=open(tmp_path / "progress.txt", "w")))
    g = pr.res.gates
    bad = g["DC transfer buf_1: simulation netlist against the kit's netlist"]
    assert bad["passed"] is False and "+1.00 mV" in bad["detail"]
    assert g["DC transfer inv_1: simulation netlist against the kit's netlist"]["passed"] is True
    assert pr.res.incomplete == ["DC transfer buf_1: simulation netlist against the kit's netlist"]


def test_plain_cells_must_be_timing_cells(tmp_path):
    from pohit.preflight import check
    plan = check("sky130A", None, tmp_path / "out", (), ("inv_1", "nand2_1", "clkbuf_8"), 2, out_check=False,
                 plain_cells=("inv_1",))
    assert plan.plain == ("inv_1",)
    assert check("sky130A", None, tmp_path / "out", (), ("inv_1", "nand2_1", "clkbuf_8"), 2,
                 out_check=False).plain == ("inv_1", "nand2_1", "clkbuf_8")
    with pytest.raises(Refused, match="nor3_2 are not timing cells"):
        check("sky130A", None, tmp_path / "out", (), ("inv_1", "nand2_1", "clkbuf_8"), 2, out_check=False,
              plain_cells=("inv_1", "nor3_2"))


def test_the_sample_names_its_plain_netlist_cells(tmp_path, asked):
    assert main(["run", "--out", str(tmp_path / "out"), "--sample", "ci"]) == 2
    sky, = [p for p in asked["parts"] if p.kit == "sky130A"]
    assert sky.plain_cells == ("inv_1", "nand2_1", "nor3_2", "clkbuf_8")
    assert set(sky.plain_cells) < set(sky.timing_cells)
