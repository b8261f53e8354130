# ============================================================================
# test_runner.py         ngspice runner against a stub simulator
# ============================================================================

import os
from pathlib import Path

import numpy as np
import pytest

from bausel import spice
from bausel.spice import SimulationError, read_wrdata, run_deck

STUB = Path(__file__).parent / "cases" / "stub_ngspice"

DECK = """* runner test
v1 a 0 1
r1 a 0 1k
.control
op
tran 1e-12 4e-9 0 1e-12
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(a)
echo answer = 42
echo bench_done = 1
.endc
.end
"""


@pytest.fixture
def stub(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", f"{STUB}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(spice, "osdi_path", lambda: tmp_path / "bsimcmg.osdi")
    for name in ("STUB_LOG", "STUB_STATUS", "STUB_STOP", "STUB_RC", "STUB_QUIT", "STUB_NOWAVE"):
        monkeypatch.delenv(name, raising=False)
    return monkeypatch

# ----------------------------------------------------------------------------
# Clean run
# ----------------------------------------------------------------------------


def test_clean_run_passes(stub, tmp_path):
    result = run_deck(DECK, tmp_path / "run")
    assert result.values["answer"] == 42
    waves = result.waves()
    assert waves["time"][-1] == pytest.approx(4e-9)
    assert (tmp_path / "run" / "deck.sp").read_text().count("sim_status = $sim_status") == 2


@pytest.mark.parametrize("message", [
    "Note: Starting dynamic gmin stepping\\nWarning: singular matrix:  check node n.x1.nm1#di\\n"
    "Note: Dynamic gmin stepping completed",
    "Warning: singular matrix:  check node n.x1.nm1#di\\nNote: Starting dynamic gmin stepping\\n"
    "Note: Dynamic gmin stepping completed",
    "Note: Starting dynamic gmin stepping\\nWarning: Dynamic gmin stepping failed\\n"
    "Note: Starting true gmin stepping\\nWarning: True gmin stepping failed\\n"
    "Note: Starting source stepping\\nNote: Source stepping completed",
])
def test_stepping_that_completes_passes(stub, tmp_path, message):
    stub.setenv("STUB_LOG", message)
    assert run_deck(DECK, tmp_path / "run").values["bench_done"] == 1


def test_singular_matrix_after_stepping_fails(stub, tmp_path):
    stub.setenv("STUB_LOG", "Note: Starting dynamic gmin stepping\\n"
                "Note: Dynamic gmin stepping completed\\n"
                "Warning: singular matrix:  check node n.x1.nm1#di")
    with pytest.raises(SimulationError, match="singular"):
        run_deck(DECK, tmp_path / "run")

# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("message, status", [
    ("tran simulation(s) aborted", "1"),
    ("tran simulation(s) aborted", "0"),
    ("Error: simulation not started", "0"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21", "0"),
    ("Warning: singular matrix:  check node n.x1.nm1#di", "0"),
    ("Warning: Dynamic gmin stepping failed", "0"),
    ("Warning: Dynamic gmin stepping failed\\nWarning: source stepping failed", "0"),
    ("", "1"),
    ("", "-1"),
])
def test_failed_analysis_fails(stub, tmp_path, message, status):
    stub.setenv("STUB_LOG", message)
    stub.setenv("STUB_STATUS", status)
    with pytest.raises(SimulationError):
        run_deck(DECK, tmp_path / "run")


def test_short_waveform_fails(stub, tmp_path):
    stub.setenv("STUB_STOP", "3e-9")
    with pytest.raises(SimulationError, match="short of"):
        run_deck(DECK, tmp_path / "run")


def test_waveform_rounded_to_seven_digits_passes(stub, tmp_path):
    stub.setenv("STUB_STOP", "3.9999998e-9")
    assert run_deck(DECK, tmp_path / "run").values["bench_done"] == 1


def test_waveform_one_step_short_fails(stub, tmp_path):
    stub.setenv("STUB_STOP", "3.999e-9")
    with pytest.raises(SimulationError, match="short of"):
        run_deck(DECK, tmp_path / "run")


def test_end_time_is_checked_when_given(stub, tmp_path):
    with pytest.raises(SimulationError, match="short of"):
        run_deck(DECK, tmp_path / "run", end_time=5e-9)


def test_old_waveform_is_removed(stub, tmp_path):
    workdir = tmp_path / "run"
    workdir.mkdir()
    (workdir / "waves.txt").write_text(" time v(a)\n 0 0\n 4e-9 1\n")
    stub.setenv("STUB_NOWAVE", "1")
    with pytest.raises(SimulationError, match="missing waveform"):
        run_deck(DECK, workdir)
    assert not (workdir / "waves.txt").exists()


def test_run_that_stops_early_fails(stub, tmp_path):
    stub.setenv("STUB_QUIT", "1")
    with pytest.raises(SimulationError):
        run_deck(DECK, tmp_path / "run")


def test_nonzero_exit_fails(stub, tmp_path):
    stub.setenv("STUB_RC", "1")
    with pytest.raises(SimulationError, match="exit 1"):
        run_deck(DECK, tmp_path / "run")


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr(spice, "osdi_path", lambda: tmp_path / "bsimcmg.osdi")
    with pytest.raises(SimulationError, match="not on PATH"):
        run_deck(DECK, tmp_path / "run")


def test_wrdata_without_tran_fails(stub, tmp_path):
    with pytest.raises(SimulationError):
        run_deck(DECK.replace("tran 1e-12 4e-9 0 1e-12\n", ""), tmp_path / "run")


def test_spice_numbers():
    assert spice.spice_number("10p") == pytest.approx(10e-12)
    assert spice.spice_number("1meg") == pytest.approx(1e6)
    assert spice.spice_number("3.2e-9") == pytest.approx(3.2e-9)
    with pytest.raises(SimulationError):
        spice.spice_number("{stop}")

# ----------------------------------------------------------------------------
# Waveform reader
# ----------------------------------------------------------------------------


def test_repeated_time_keeps_later_row(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a)\n 0 0\n 1e-9 1\n 1e-9 2\n 2e-9 3\n")
    waves = read_wrdata(path)
    assert np.array_equal(waves["time"], [0, 1e-9, 2e-9])
    assert np.array_equal(waves["v(a)"], [0, 2, 3])


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 0\n",
    " time v(a)\n 0 0\n 1e-9 1 2\n",
    " time v(a)\n 0 0\n 1e-9\n",
    " time v(a)\n 0 0\n 1e-9 garbage\n",
    " time v(a)\n 0 0\n 1e-9 nan\n",
    " time v(a)\n 0 0\n 2e-9 1\n 1e-9 2\n",
])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_wrdata(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "waves.txt")
