"""The point store of pohit.spice: a finished ngspice point is kept, keyed by its deck's text and
the contents of what it includes, and a deck whose key is there is answered from it; an aborted
job starts no new run and keeps none that it stopped."""
import json
import threading
import time

import pytest

from pohit import spice
from pohit.extract import canonical_caps


POLLS = 600        # polls (a count, not a time limit) while waiting for a thread or a process


@pytest.fixture
def store(tmp_path):
    spice.use_store(tmp_path / "points")
    yield tmp_path / "points"
    spice.use_store(None)


def _deck(inc, value="1.5"):
    return (f'* pohit point store test\n.include "{inc}"\nV1 a 0 1\nR1 a 0 1k\n.control\n'
            f'echo "@@POINT p1"\necho "vout = {value}"\nquit\n.endc\n.end\n')


def test_a_finished_point_is_reused_and_counted(tmp_path, store):
    inc = tmp_path / "inc.sp"
    inc.write_text("* included\n")
    first = spice.run_deck(_deck(inc), tmp_path / "w0", "a", expect=["vout"])
    assert spice.counts() == {"run": 1, "reused": 0} and not first.extra["reused"]
    again = spice.run_deck(_deck(inc), tmp_path / "w1", "a", expect=["vout"])   # another folder: same deck
    assert spice.counts() == {"run": 1, "reused": 1} and again.extra["reused"]
    assert again.points == first.points == [("p1", {"vout": 1.5})]
    assert (tmp_path / "w1" / f"a{spice.REUSED_SUFFIX}").is_file()
    assert not (tmp_path / "w1" / f"a{spice.TIME_SUFFIX}").exists()
    assert spice.ngspice_seconds(tmp_path)[0] == 1 and spice.reused_points(tmp_path) == 1
    entries = list(store.rglob("*.json"))
    assert len(entries) == 1 and json.loads(entries[0].read_text())["deck"] == _deck(inc)


def test_another_text_or_included_content_runs_again(tmp_path, store):
    inc = tmp_path / "inc.sp"
    inc.write_text("* included\n")
    spice.run_deck(_deck(inc), tmp_path / "w0", "a", expect=["vout"])
    spice.run_deck(_deck(inc, "2.5"), tmp_path / "w0", "b", expect=["vout"])
    assert spice.counts() == {"run": 2, "reused": 0}
    inc.write_text("* included, changed\n")
    spice.run_deck(_deck(inc), tmp_path / "w0", "c", expect=["vout"])
    assert spice.counts() == {"run": 3, "reused": 0}


def test_no_store_no_reuse(tmp_path):
    spice.use_store(None)
    inc = tmp_path / "inc.sp"
    inc.write_text("* included\n")
    for name in ("a", "b"):
        assert not spice.run_deck(_deck(inc), tmp_path / "w0", name, expect=["vout"]).extra["reused"]


@pytest.mark.parametrize("garble", ["not json", json.dumps({"stdout": "x"}), "other deck"])
def test_a_garbled_entry_fails(tmp_path, store, garble):
    inc = tmp_path / "inc.sp"
    inc.write_text("* included\n")
    deck = _deck(inc)
    spice.run_deck(deck, tmp_path / "w0", "a", expect=["vout"])
    (entry,) = store.rglob("*.json")
    e = json.loads(entry.read_text())
    entry.write_text(json.dumps({**e, "keyed": "* another deck\n"}) if garble == "other deck" else garble)
    with pytest.raises(spice.SpiceError, match="point store entry"):
        spice.run_deck(deck, tmp_path / "w1", "a", expect=["vout"])


def test_deck_key_follows_text_and_included_content_not_the_run_folder(tmp_path):
    inc = tmp_path / "inc.sp"
    inc.write_text("* one\n")
    k = spice.deck_key(_deck(inc), tmp_path / "a")
    assert spice.deck_key(_deck(inc), tmp_path / "b") == k
    assert spice.deck_key(_deck(inc, "9"), tmp_path / "a") != k
    inc.write_text("* two\n")
    assert spice.deck_key(_deck(inc), tmp_path / "a") != k


def test_abort_stops_a_running_point_and_keeps_none(tmp_path, store):
    long_deck = ("* a long transient\nV1 a 0 PULSE(0 1 0 1n 1n 5n 10n)\nR1 a b 1k\nC1 b 0 1p\n.control\n"
                 'echo "@@POINT p1"\ntran 1p 200u\nmeas tran vb find v(b) at=100u\nquit\n.endc\n.end\n')
    got = {}

    def work():
        try:
            spice.run_deck(long_deck, tmp_path / "w0", "long", expect=["vb"])
            got["result"] = "finished"
        except BaseException as e:
            got["result"] = e

    th = threading.Thread(target=work)
    th.start()
    for _ in range(POLLS):                            # until its ngspice process runs
        if spice._RUNNING or not th.is_alive():
            break
        time.sleep(0.05)
    (proc,) = list(spice._RUNNING)
    spice.abort()
    for _ in range(POLLS):
        th.join(0.05)
        if not th.is_alive():
            break
    assert not th.is_alive(), "run_deck did not return after abort()"
    assert proc.returncode is not None and proc.returncode != 0          # stopped, not finished
    assert isinstance(got["result"], spice.Interrupted) and isinstance(got["result"], KeyboardInterrupt)
    assert not list(store.rglob("*.json"))
    with pytest.raises(spice.Interrupted):            # no new run after an abort
        spice.run_deck(_deck(tmp_path / "none.sp"), tmp_path / "w1", "a", expect=["vout"])
    spice.use_store(tmp_path / "points2")             # a new job forgets it
    inc = tmp_path / "inc.sp"
    inc.write_text("*\n")
    assert spice.run_deck(_deck(inc), tmp_path / "w2", "a", expect=["vout"]).points


def test_canonical_caps_gives_one_text_for_any_order():
    head = ".subckt c A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    caps = ["C0 VGND VPWR 0.03401f", "C1 Y VPWR 0.12759f", "C2 VGND Y 0.09986f", "C3 VPWR A 0.04571f"]
    a = canonical_caps(head + "\n".join(caps) + "\n.ends\n")
    b = canonical_caps(head + "\n".join(reversed([c.replace(c.split()[0], "Cx") for c in caps])) + "\n.ends\n")
    assert a == b
    assert a.startswith(head) and a.endswith("\n.ends\n")
    got = sorted((tuple(sorted(l.split()[1:3])), l.split()[3]) for l in a.splitlines() if l.startswith("C"))
    want = sorted((tuple(sorted(c.split()[1:3])), c.split()[3]) for c in caps)
    assert got == want
    assert [l.split()[0] for l in a.splitlines() if l.startswith("C")] == ["C0", "C1", "C2", "C3"]


def test_canonical_caps_gives_one_text_for_either_node_order():
    """Magic may write a capacitor's two nodes either way round (sg13g2_inv_1's A-Y capacitor did,
    with the process's environment): the netlist text is the same."""
    head = ".subckt c A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    caps = ["C0 Y A 0.05f", "C1 VGND VPWR 0.03401f", "C2 A VPWR 0.04571f"]
    swapped = [" ".join([c.split()[0], c.split()[2], c.split()[1], c.split()[3]]) for c in caps]
    a = canonical_caps(head + "\n".join(caps) + "\n.ends\n")
    b = canonical_caps(head + "\n".join(swapped) + "\n.ends\n")
    assert a == b
    for line in a.splitlines():
        if line.startswith("C"):
            n1, n2 = line.split()[1:3]
            assert n1 <= n2, line


def test_the_same_circuit_with_its_files_elsewhere_is_the_same_point(tmp_path, store):
    """Decks that differ only in where their included files lie (a test's temporary folder, a copy
    of the project) share a key: the same contents give the same output. Another content does not."""
    a, b = tmp_path / "x" / "inc.sp", tmp_path / "y" / "other_name.sp"
    for f in (a, b):
        f.parent.mkdir()
        f.write_text("* included\n")
    assert spice.deck_key(_deck(a), tmp_path) == spice.deck_key(_deck(b), tmp_path)
    spice.run_deck(_deck(a), tmp_path / "w0", "a", expect=["vout"])
    got = spice.run_deck(_deck(b), tmp_path / "w1", "a", expect=["vout"])
    assert got.extra["reused"] and spice.counts() == {"run": 1, "reused": 1}
    b.write_text("* included, another content\n")
    assert spice.deck_key(_deck(a), tmp_path) != spice.deck_key(_deck(b), tmp_path)
    assert not spice.run_deck(_deck(b), tmp_path / "w2", "a", expect=["vout"]).extra["reused"]


def test_a_missing_included_file_is_keyed_as_missing_not_by_its_path(tmp_path):
    k1 = spice.deck_key(_deck(tmp_path / "gone_1.sp"), tmp_path)
    k2 = spice.deck_key(_deck(tmp_path / "gone_2.sp"), tmp_path)
    assert k1 == k2 and "<sha256 missing>" in spice.keyed_text(_deck(tmp_path / "gone_1.sp"), tmp_path)


def _seed(tmp_path):
    """A store at tmp_path/seed holding one run of _deck(inc); the store is then off."""
    inc = tmp_path / "inc.sp"
    inc.write_text("* included\n")
    spice.use_store(tmp_path / "seed")
    spice.run_deck(_deck(inc), tmp_path / "w0", "a", expect=["vout"])
    spice.use_store(None)
    return inc


def test_a_seed_store_answers_a_deck_the_store_lacks_and_is_never_written(tmp_path):
    inc = _seed(tmp_path)
    try:
        seed_files = sorted(p.name for p in (tmp_path / "seed").rglob("*.json"))
        spice.use_store(tmp_path / "points", seeds=[tmp_path / "seed"])
        got = spice.run_deck(_deck(inc), tmp_path / "w1", "a", expect=["vout"])
        assert got.extra["reused"] and spice.counts() == {"run": 0, "reused": 1}
        assert sorted(p.name for p in (tmp_path / "points").rglob("*.json")) == seed_files      # copied in
        other = spice.run_deck(_deck(inc, "2.5"), tmp_path / "w1", "b", expect=["vout"])       # not in the seed
        assert not other.extra["reused"] and spice.counts() == {"run": 1, "reused": 1}
        assert sorted(p.name for p in (tmp_path / "seed").rglob("*.json")) == seed_files        # never written
    finally:
        spice.use_store(None)


def test_a_seed_that_is_no_folder_is_refused(tmp_path):
    with pytest.raises(spice.SpiceError, match="not a folder"):
        spice.use_store(tmp_path / "points", seeds=[tmp_path / "nowhere"])
    spice.use_store(None)


def test_a_garbled_seed_entry_fails_not_passes(tmp_path):
    inc = _seed(tmp_path)
    try:
        (entry,) = (tmp_path / "seed").rglob("*.json")
        entry.write_text("not json")
        spice.use_store(tmp_path / "points", seeds=[tmp_path / "seed"])
        with pytest.raises(spice.SpiceError, match="point store entry"):
            spice.run_deck(_deck(inc), tmp_path / "w1", "a", expect=["vout"])
    finally:
        spice.use_store(None)
