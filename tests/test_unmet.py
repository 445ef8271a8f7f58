"""UNMET.md is the one list of figures not met: every row is asserted by the test it names (the Makefile's
`test` target refuses a skipped or expected-to-fail test before pytest runs), `make release` refuses
while a row is left and `.ci/run` prints the table."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import unmet

ROOT = Path(__file__).resolve().parent.parent


def test_every_row_is_asserted_by_its_test():
    rs = unmet.rows()
    assert rs, "UNMET.md has no row: then this test should assert the release gate opens instead"
    for r in rs:
        test = re.search(r"(tests/\w+\.py)::(\w+)", r.where)
        assert test, f"{r.id}: 'where measured' names no test"
        text = (ROOT / test.group(1)).read_text()
        assert f"def {test.group(2)}(" in text and f'"{r.id}"' in text, r.id
        assert r.tolerance <= 0.1 * abs(r.measured) and r.reason, r.id


def _release(tmp_path, table):
    """`make release VERSION=9.9.9` in a copy holding the Makefile, the given UNMET.md and tests/unmet.py,
    outside any git repository (so a release that got past the gate fails at `git`, tagging nothing)."""
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copy(ROOT / "pyproject.toml", tmp_path)
    (tmp_path / "tests").mkdir()
    shutil.copy(ROOT / "tests" / "unmet.py", tmp_path / "tests")
    (tmp_path / "UNMET.md").write_text(table)
    env = {**os.environ, "GIT_CEILING_DIRECTORIES": str(tmp_path.parent), "GIT_DIR": str(tmp_path / "no-git")}
    return subprocess.run(["make", "-s", "release", "VERSION=9.9.9"], cwd=tmp_path, env=env,
                          capture_output=True, text=True)


def test_release_refused_while_a_row_is_left(tmp_path):
    table = (ROOT / "UNMET.md").read_text()
    r = _release(tmp_path, table)
    assert r.returncode != 0
    assert f"UNMET.md has {len(unmet.rows())} unmet figure(s)" in r.stderr
    assert 'version = "9.9.9"' not in (tmp_path / "pyproject.toml").read_text()     # refused before the bump


def test_release_gate_opens_on_an_empty_table(tmp_path):
    header = "\n".join(line for line in (ROOT / "UNMET.md").read_text().splitlines()
                       if not line.startswith("|") or line.startswith(("| id ", "|---")))
    r = _release(tmp_path, header + "\n")
    assert "unmet figure" not in r.stderr
    assert 'version = "9.9.9"' in (tmp_path / "pyproject.toml").read_text()        # got to the bump
    assert r.returncode != 0                                                        # and stopped at git


def test_ci_prints_unmet_after_every_run():
    text = (ROOT / ".ci" / "run").read_text()
    assert re.search(r"trap .*cat UNMET\.md.* EXIT", text)
