# ============================================================================
# test_logic_fault.py    the logic fault still applies to the sequencer
# ============================================================================

import shutil
import subprocess
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "failure_record_never_clears.patch"
CLEAR = "if (windows_since_lock == RECORD_CLEAR - 1)"


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().splitlines()[0].lower().startswith("deliberate test bug")


def test_patch_applies_to_a_copy(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "sequencer.sv", tmp_path / "rtl")
    result = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    patched = (tmp_path / "rtl" / "sequencer.sv").read_text()
    assert CLEAR not in patched
    assert CLEAR in (ROOT / "rtl" / "sequencer.sv").read_text()
