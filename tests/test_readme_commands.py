"""README.md's two commands for a fresh machine: each an indented line that pastes into a shell as it
stands, marked by a trailing shell comment (`# main job`, `# tests`) that CI reads. The lines of
.ci/run that read them (between its `# --- commands: begin` and `# --- commands: end` markers)
are run here by themselves with bash, on README.md and on edited copies of it."""
import re
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
RUN = REPO / ".ci" / "run"


def snippet() -> str:
    m = re.search(r"^# --- commands: begin\n(.*?)^# --- commands: end$", RUN.read_text(), re.M | re.S)
    assert m, ".ci/run has no commands block between its markers"
    return m.group(1)


def commands(readme_text: str, tmp_path: Path) -> subprocess.CompletedProcess:
    (tmp_path / "README.md").write_text(readme_text)
    script = "set -euo pipefail\n" + snippet() + 'printf "%s\\n%s\\n" "$main_cmd" "$test_cmd"\n'
    return subprocess.run(["bash", "-c", script], cwd=tmp_path, capture_output=True, text=True)


def test_ci_reads_the_two_commands_of_the_readme(tmp_path):
    r = commands((REPO / "README.md").read_text(), tmp_path)
    assert r.returncode == 0, r.stderr
    main_cmd, test_cmd = r.stdout.splitlines()
    assert main_cmd == ".venv/bin/pohit run --out out --workers 2"
    assert test_cmd.startswith(".venv/bin/pytest ")
    text = (REPO / "README.md").read_text()
    assert f"    {main_cmd}   # main job\n" in text and f"    {test_cmd}   # tests\n" in text


def test_each_line_pastes_as_it_stands(tmp_path):
    """The indented lines of the fresh-machine block are shell lines: no prompt or label before the
    command, and bash parses each (the comment is the shell's own)."""
    text = (REPO / "README.md").read_text()
    block = re.search(r"^## On a fresh machine\n(.*?)^##", text, re.M | re.S).group(1)
    lines = [l[4:] for l in block.splitlines() if l.startswith("    ")]
    assert len(lines) == 3, lines
    for line in lines:
        assert not line.startswith("$") and not re.match(r"^\w[\w ]*: ", line), line
        r = subprocess.run(["bash", "-n", "-c", line], capture_output=True, text=True)
        assert r.returncode == 0, (line, r.stderr)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("   # main job\n", "\n"),                                   # no marker
    lambda t: t.replace("   # tests\n", "\n"),
    lambda t: t + "\n    .venv/bin/pohit run --out other   # main job\n",           # two lines
    lambda t: t.replace("   # main job\n", "   #main job\n"),                         # a garbled marker
])
def test_a_readme_without_one_marked_line_each_fails(tmp_path, edit):
    r = commands(edit((REPO / "README.md").read_text()), tmp_path)
    assert r.returncode != 0 and "does not give the two commands" in r.stderr
