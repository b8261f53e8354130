# ============================================================================
# test_faults.py          planted faults apply to a clean copy
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_faults_exist():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_says_it_is_a_test_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_applies_without_fuzz(patch, tmp_path):
    for folder in ("cells", "rtl", "flow"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    result = subprocess.run(["patch", "-p1", "-F0", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout
