import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
HEADER = ("<!-- copied by make signoff from build/signoff/ldo/spec/table.md, "
          "written by signoff run signoff/ldo.toml -->")
OLD_TABLE = "| Row | Limit |\n|---|---|\n| from the last run | at most 1 |\n"
NEW_TABLE = "| Row | Limit |\n|---|---|\n| from this run | at most 2 |\n"


def make_signoff(folder, status, writes_table, cells_status=0):
    """Run the signoff target in folder with a stand-in signoff, leaving out the build."""
    tools = folder / "bin"
    tools.mkdir()
    script = ["#!/bin/sh", f'[ "$*" = "run signoff/lvt_cells.toml --only abutment,original" ] && exit {cells_status}',
              '[ "$1 $2" = "run signoff/ldo.toml" ] || exit 99']
    if writes_table:
        script += ["mkdir -p build/signoff/ldo/spec", f"printf '%s' '{NEW_TABLE}' > build/signoff/ldo/spec/table.md"]
    script.append(f"exit {status}")
    (tools / "signoff").write_text("\n".join(script) + "\n")
    (tools / "signoff").chmod(0o755)
    return subprocess.run(["make", "--no-print-directory", "-f", str(ROOT / "Makefile"), "-o", "build", "signoff"],
                          cwd=folder, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}"))


@pytest.fixture
def project(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/table.md").write_text(OLD_TABLE)
    return tmp_path


@pytest.mark.parametrize("status", [1, 2])
def test_a_run_without_a_table_leaves_the_old_one(project, status):
    result = make_signoff(project, status, writes_table=False)
    assert result.returncode != 0
    assert f"signoff] Error {status}" in result.stderr
    assert (project / "spec/table.md").read_text() == OLD_TABLE


def test_a_table_left_by_an_earlier_run_is_not_copied(project):
    stale = project / "build/signoff/ldo/spec/table.md"
    stale.parent.mkdir(parents=True)
    stale.write_text(NEW_TABLE)
    result = make_signoff(project, 2, writes_table=False)
    assert "signoff] Error 2" in result.stderr
    assert (project / "spec/table.md").read_text() == OLD_TABLE


@pytest.mark.parametrize("status", [0, 1])
def test_a_written_table_is_copied_under_its_header(project, status):
    result = make_signoff(project, status, writes_table=True)
    assert (result.returncode == 0) == (status == 0), result.stderr
    if status:
        assert f"signoff] Error {status}" in result.stderr
    assert (project / "spec/table.md").read_text() == HEADER + "\n" + NEW_TABLE


def test_a_missing_spec_folder_is_made(tmp_path):
    result = make_signoff(tmp_path, 0, writes_table=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "spec/table.md").read_text().startswith(HEADER + "\n")


def test_a_failing_cell_check_stops_the_run(project):
    result = make_signoff(project, 0, writes_table=True, cells_status=1)
    assert result.returncode != 0
    assert "signoff] Error 1" in result.stderr
    assert (project / "spec/table.md").read_text() == OLD_TABLE
