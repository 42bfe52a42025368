import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def patched_copy(tmp_path):
    """A copy of the library with one of tests/faults applied, as signoff plants it, or a copy of other
    parts of the tree with a patch file given by its path."""
    def make(fault, parts=("yanlay",)):
        copy = tmp_path / "copy"
        for part in parts:
            shutil.copytree(ROOT / part, copy / part)
        path = Path(fault) if isinstance(fault, Path) else ROOT / f"tests/faults/{fault}.patch"
        patch = path.read_text()
        assert patch.lower().startswith("deliberate test bug")
        subprocess.run(["patch", "-p1", "--quiet"], input=patch, text=True, cwd=copy, check=True)
        return copy
    return make
