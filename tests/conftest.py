import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def patched_copy(tmp_path):
    """A copy of the library with one of tests/faults applied, as signoff plants it."""
    def make(fault):
        copy = tmp_path / "copy"
        shutil.copytree(ROOT / "yanlay", copy / "yanlay")
        patch = (ROOT / f"tests/faults/{fault}.patch").read_text()
        assert patch.lower().startswith("deliberate test bug")
        subprocess.run(["patch", "-p1", "--quiet"], input=patch, text=True, cwd=copy, check=True)
        return copy
    return make
