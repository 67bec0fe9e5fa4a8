"""The CI script's time limit is the specification's (section 9, ci_minutes): .ci/run reads that
row from ../shared/specification.md instead of holding a number of its own, and fails loudly
when it cannot. The lines of .ci/run that read it (between its `# --- ci_minutes: begin` and
`# --- ci_minutes: end` markers) are run here by themselves with bash, on the specification and
on edited copies of it in tmp_path. The specification is not skipped when missing: it fails."""
import re
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SPEC = REPO.parent / "shared" / "specification.md"
RUN = REPO / ".ci" / "run"


def spec_text() -> str:
    assert SPEC.is_file(), f"the specification is missing: {SPEC}"
    return SPEC.read_text()


def ci_minutes_row(text: str) -> tuple[str, str]:
    """(value, unit) of the ci_minutes row of section 9's table, read here apart from .ci/run."""
    m = re.search(r"^## 9\. .*?$(.*?)(?=^## |\Z)", text, re.M | re.S)
    assert m, "no section 9 in the specification"
    rows = [[c.strip() for c in line.strip().strip("|").split("|")]
            for line in m.group(1).splitlines() if line.strip().startswith("|")]
    hits = [r for r in rows if r[0] == "ci_minutes"]
    assert len(hits) == 1, hits
    return hits[0][1], hits[0][2]


def snippet() -> str:
    text = RUN.read_text()
    m = re.search(r"^# --- ci_minutes: begin\n(.*?)^# --- ci_minutes: end$", text, re.M | re.S)
    assert m, ".ci/run has no ci_minutes block between its markers"
    return m.group(1)


def run_snippet(cwd: Path) -> subprocess.CompletedProcess:
    """The block in bash as .ci/run runs it (set -euo pipefail), in `cwd` (the repository's place:
    it reads cwd/../shared/specification.md); prints the minutes and the seconds it computed."""
    script = "set -euo pipefail\n" + snippet() + 'echo "$ci_minutes $ci_limit_s"\n'
    return subprocess.run(["bash", "-c", script], cwd=cwd, capture_output=True, text=True)


def spec_copy(tmp_path: Path, text: str) -> Path:
    """A repository place in tmp_path whose ../shared/specification.md holds `text`."""
    (tmp_path / "shared").mkdir()
    (tmp_path / "shared" / "specification.md").write_text(text)
    (tmp_path / "repo").mkdir()
    return tmp_path / "repo"


def test_the_specification_gives_60_minutes():
    assert ci_minutes_row(spec_text()) == ("60", "min")


def test_run_holds_no_number_of_its_own():
    text = RUN.read_text()
    assert not re.search(r"\b3600\b", text)
    assert not re.search(r"\b60 min", text)
    assert re.search(r'^\[ "\$elapsed" -le "\$ci_limit_s" \] \|\|', text, re.M), "the final check is not on ci_limit_s"
    # the block is run before the long steps (the venv, the main job), so a bad row fails early
    assert text.index("# --- ci_minutes: begin") < text.index('"$PY" -m venv .venv')


def test_block_reads_the_specification_s_row():
    value, _ = ci_minutes_row(spec_text())
    p = run_snippet(REPO)
    assert p.returncode == 0, p.stderr
    assert p.stdout.split() == [value, str(int(float(value) * 60))]
    assert p.stdout.split() == ["60", "3600"]


def test_block_follows_a_changed_row(tmp_path):
    """A copy of the specification with 45 min: the block gives 45 and 2700 s."""
    text = spec_text()
    row = re.search(r"^\| ci_minutes \| 60 \| min \|.*$", text, re.M)
    assert row, "the specification's ci_minutes row is not as this test expects"
    changed = text.replace(row.group(0), row.group(0).replace("| 60 |", "| 45 |", 1), 1)
    p = run_snippet(spec_copy(tmp_path, changed))
    assert p.returncode == 0, p.stderr
    assert p.stdout.split() == ["45", "2700"]


def _row(text: str) -> str:
    m = re.search(r"^\| ci_minutes \|.*\n", text, re.M)
    assert m
    return m.group(0)


@pytest.mark.parametrize("edit", ["no_row", "other_unit", "no_number", "twice", "outside_section_9", "no_file"])
def test_block_fails_loudly_without_the_row(tmp_path, edit):
    text = spec_text()
    row = _row(text)
    if edit == "no_row":
        text = text.replace(row, "", 1)
    elif edit == "other_unit":
        text = text.replace(row, row.replace("| min |", "| h |", 1), 1)
    elif edit == "no_number":
        text = text.replace(row, row.replace("| 60 |", "| sixty |", 1), 1)
    elif edit == "twice":
        text = text.replace(row, row + row, 1)
    elif edit == "outside_section_9":
        text = text.replace(row, "", 1) + "\n## 99. Elsewhere\n\n| name | value | unit | meaning |\n|---|---|---|---|\n" + row
    cwd = spec_copy(tmp_path, text)
    if edit == "no_file":
        (tmp_path / "shared" / "specification.md").unlink()
    p = run_snippet(cwd)
    assert p.returncode != 0
    assert p.stdout.strip() == ""
    assert p.stderr.strip() != ""
    if edit != "no_file":
        assert "cannot read ci_minutes" in p.stderr
