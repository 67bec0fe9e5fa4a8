"""UNMET.md: every item not built and every measured miss, with reasons; empty only when all is met."""
from pathlib import Path

from pohit.unmet import NOT_BUILT, Row, render

REPO = Path(__file__).resolve().parents[1]


def test_empty_only_when_nothing_stands():
    assert "None:" in render([])
    assert "None:" not in render([Row("x", "9", "why", "1 ps")])


def test_not_built_items_of_the_specification_are_listed():
    items = " ".join(r.item for r in NOT_BUILT)
    # the SET of the six cells of section 2.2 is built now: no "SET of <cell>" row stands
    for cell in ("inv_1", "nor3_2", "a2bb2oi_1", "mux2i_4", "fa_1", "clkbuf_8"):
        assert f"SET of {cell}" not in items
    # the timing of the six cells and nand2_1 is built now (issue 7): a miss stands as a measured row
    for cell in ("inv_1", "nand2_1", "nor3_2", "a2bb2oi_1", "mux2i_4", "fa_1", "clkbuf_8"):
        assert f"timing of {cell}" not in items
    # the gate SER and its ranking are built now (issue 14): a miss stands as a measured row
    assert "gate SER" not in items and "sg13g2" in items
    assert all(r.reason for r in NOT_BUILT)


def test_committed_unmet_holds_every_row():
    text = (REPO / "UNMET.md").read_text()
    for r in NOT_BUILT:
        assert f"| {r.item} |" in text, r.item
    assert "Made by `pohit run" in text
