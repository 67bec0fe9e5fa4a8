"""No committed file says that a person did what was done here: the project's files say what was
done and by what (a rule of the code, a run, a derivation written out in the test), never who did
it. This test reads every tracked text file and fails on the phrases that say it."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Each pattern names work done by a person. `hand` alone catches "by hand", "hand-computed",
# "hand-derived", "hand value" and a variable named so.
PERSON_WORDS = [
    r"\bhand\b(?!\s+(on|over|back)\b)",
    r"\bhand-\w+",
    r"\bmanual(ly)?\b(?!\s+(page|pages|section))",
    r"\bby eye\b",
    r"\beyeball\w*",
    r"\b(before|after) (anyone|somebody|someone)\b",
    r"\b(anyone|somebody|someone|a person|a human|the reviewer|the author)\b",
    r"\b(I|we) (checked|verified|ran|read|labell?ed|chose|picked|set|looked|counted|measured)\b",
]
SKIP_SUFFIXES = {".png", ".lib", ".gz", ".json", ".csv"}
THIS = Path(__file__).resolve()


def tracked_text_files() -> list:
    try:
        out = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as e:
        pytest.fail(f"git ls-files could not list the tracked files: {e}")
    files = [ROOT / f for f in out.splitlines() if f]
    if not files:
        pytest.fail("git ls-files listed no file")
    return [f for f in files if f.suffix not in SKIP_SUFFIXES and f.resolve() != THIS and f.is_file()]


def offending_lines(text: str) -> list:
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        for pat in PERSON_WORDS:
            if re.search(pat, line, re.I if not pat.startswith(r"\b(I|we)") else 0):
                out.append((n, line.strip()))
                break
    return out


@pytest.mark.parametrize("line", [
    "The constants are then set to it by hand.",
    "# by hand: the triangle P-a-b",
    "hand = squares * rs",
    "checked against hand-computed values",
    "The choice is made before anyone reads them.",
    "the rows were labelled manually",
    "I checked the tables",
    "we ran the sweep again",
])
def test_a_person_word_is_found(line):
    assert offending_lines(line), line


@pytest.mark.parametrize("line", [
    "what the stages pass on",
    "labelled by reading each record",
    "the constants are set to the study's choice in the code",
    "worked out as a star-delta reduction",
    "i = 0",
    "If I is the current",
])
def test_plain_wording_passes(line):
    assert not offending_lines(line), line


def test_no_tracked_file_says_a_person_did_the_work():
    hits = []
    for f in tracked_text_files():
        try:
            text = f.read_text()
        except UnicodeDecodeError:
            continue
        hits += [f"{f.relative_to(ROOT)}:{n}: {line}" for n, line in offending_lines(text)]
    assert not hits, "files that say a person did the work:\n" + "\n".join(hits)
