# ============================================================================
# test_sequencer_synth.py  the sequencer synthesises without latches
# ============================================================================

import re
import subprocess
from pathlib import Path

RTL = Path(__file__).resolve().parents[1] / "rtl" / "sequencer.sv"


def test_synthesis_has_flip_flops_and_no_latch(tmp_path):
    script = f"read_slang {RTL}; synth -top sequencer; stat"
    result = subprocess.run(["yosys", "-q", "-p", script, "-l", str(tmp_path / "yosys.log")],
                            capture_output=True, text=True)
    log = (tmp_path / "yosys.log").read_text() if (tmp_path / "yosys.log").exists() else ""
    assert result.returncode == 0, result.stderr[-2000:]
    cells = dict((name, int(count)) for count, name in re.findall(r"^\s+(\d+)\s+(\$_\w+)", log, re.M))
    flops = sum(count for name, count in cells.items() if name.startswith(("$_DFF", "$_SDFF")))
    latches = sum(count for name, count in cells.items() if "DLATCH" in name)
    assert flops > 100
    assert latches == 0
