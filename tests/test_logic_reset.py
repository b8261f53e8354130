# ============================================================================
# test_logic_reset.py    the reset test finds an unreset register
# ============================================================================

from pathlib import Path

import pytest

from bausel.lockrun import RTL, LockRunError, run_cocotb

BENCH = Path(__file__).parent / "logic"
COUNT_RESET = "            last_count         <= '0;\n"


def reset_run(rtl, workdir):
    return run_cocotb(["reset"], BENCH, workdir, {}, rtl=rtl)["reset"]


def test_clean_sequencer_has_no_unknown_output(tmp_path):
    result = reset_run(RTL, tmp_path)
    assert result["unknown_outputs"] == 0
    assert result["record"] == []


def test_unreset_count_register_is_found(tmp_path):
    text = RTL.read_text()
    assert text.count(COUNT_RESET) == 1
    broken = tmp_path / "sequencer.sv"
    broken.write_text(text.replace(COUNT_RESET, ""))
    result = reset_run(broken, tmp_path / "run")
    assert result["unknown_outputs"] >= 8
    assert any("rdata" in line and "addr 3" in line for line in result["record"])


def test_rtl_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "sequencer.sv"
    broken.write_text(RTL.read_text().replace("endmodule", ""))
    with pytest.raises(LockRunError, match="could not build"):
        reset_run(broken, tmp_path / "run")
