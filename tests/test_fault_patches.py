import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


def test_there_are_fault_patches():
    assert len(PATCHES) >= 2


# signoff plants each fault in a copy of the project, and a patch that no longer applies would
# leave its fault untried
@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_patch_applies_to_a_copy(patch, tmp_path):
    assert patch.read_text().lower().startswith("deliberate test bug")
    targets = [line.split()[1][2:] for line in patch.read_text().splitlines()
               if line.startswith("+++ ")]
    assert targets
    for t in targets:
        (tmp_path / t).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / t, tmp_path / t)
    r = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(patch)], cwd=tmp_path,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
