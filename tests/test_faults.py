# ----------------------------------------------------------------------------
# test_faults.py   Planted faults apply to the tree as it stands
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))
TARGET  = re.compile(r"^\+\+\+ b/(\S+)", re.MULTILINE)


def test_there_are_faults():
    assert len(PATCHES) >= 7


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_says_what_it_is(patch):
    assert patch.read_text().startswith("Deliberate test bug")


# A patch that no longer applies would leave its fault uncaught only when
# signoff plants it, late in CI, so each is tried here on a copy.
@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_applies(patch, tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("the patch command is not installed")
    targets = TARGET.findall(patch.read_text())
    assert targets, f"{patch.name} names no file"
    for target in targets:
        copy = tmp_path / target
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / target, copy)
    result = subprocess.run(["patch", "--dry-run", "-p1", "-d", str(tmp_path), "-i", str(patch)],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout
