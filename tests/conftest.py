import os
import shutil
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
FIXTURES = REPO / "tests" / "fixtures"
SEED_POINTS_VARIABLE = "POHIT_TEST_SEED_POINTS"


def seed_points() -> list:
    """The point stores the tests that run whole stages read from (pohit.spice.use_store's seeds):
    the folders POHIT_TEST_SEED_POINTS names (os.pathsep between them). .ci/run names the fixed
    sample's store there, which it made just before the tests: a deck the sample ran with the same
    text and included contents is answered with what ngspice printed for it there (the store's key,
    pohit.spice.deck_key); any other deck runs. Unset: none, and every deck runs. A named folder
    that is missing fails the test, never a silent run without it."""
    got = [Path(s) for s in os.environ.get(SEED_POINTS_VARIABLE, "").split(os.pathsep) if s]
    missing = [str(s) for s in got if not s.is_dir()]
    if missing:
        pytest.fail(f"{SEED_POINTS_VARIABLE} names point stores that are not folders: {missing}")
    return got


@pytest.fixture(scope="session")
def kit():
    from pohit.kit import load_kit
    return load_kit("sky130A", "tt_025C_1v80")


def _extractions(root, kit, make=None):
    """cell -> its extraction into root/<cell>, each made once: by `make` (kit, cell, folder), by
    default pohit.extract.extract_and_lvs (Extracted, LVS-clean, the product's netlist form)."""
    from pohit.extract import extract_and_lvs
    make = make or extract_and_lvs
    cache = {}

    def get(cell):
        if cell not in cache:
            cache[cell] = make(kit, cell, root / cell)
        return cache[cell]
    return get


@pytest.fixture(scope="session")
def magic_extracted(tmp_path_factory, kit):
    """Magic's extractions (pohit.extract.extract_cell: the "c" form, its .ext files beside it, no
    LVS) of the sky130A cells the tests use, made once per session."""
    from pohit.extract import extract_cell
    return _extractions(tmp_path_factory.mktemp("magic_extract"), kit, extract_cell)


@pytest.fixture(scope="session")
def extracted(tmp_path_factory, kit):
    """Extracted (and LVS-clean) netlists of the sky130A cells the tests use, made once per session."""
    return _extractions(tmp_path_factory.mktemp("extract"), kit)


@pytest.fixture(scope="session")
def sg13g2_kit():
    """ihp-sg13g2 at the conditions of its sg13g2_stdcell_typ_1p20V_25C Liberty (the
    specification, section 2.4)."""
    from pohit.kit import load_kit
    return load_kit("ihp-sg13g2", "typ_1p20V_25C")


@pytest.fixture(scope="session")
def sg13g2_extracted(tmp_path_factory, sg13g2_kit):
    """Extracted (and LVS-clean) netlists of the ihp-sg13g2 cells the tests use, made once per session."""
    return _extractions(tmp_path_factory.mktemp("extract_sg13g2"), sg13g2_kit)
