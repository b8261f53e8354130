# ============================================================================
# test_review_cases.py   pfd and pump block benches against review cases
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from bausel.spice import parse_values

ROOT = Path(__file__).resolve().parents[1]


def bench(name):
    env = dict(os.environ, BAUSEL_CORNER="tt", PYTHONPATH=str(ROOT / "model"))
    env.pop("SIGNOFF_HEADER", None)
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}.py")], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=1800)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    return parse_values(proc.stdout)


@pytest.fixture(scope="module")
def pfd():
    return bench("pfd")


@pytest.fixture(scope="module")
def pump():
    return bench("pump")

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
# hold keeps both pumps idle during the band search, the hold switch brings
# C_1 to the window centre within the 16 cycles that the search waits, and
# vctl leaks no more than the static error budget allows.


def test_hold_stops_every_pulse(pfd):
    assert pfd["hold_cycles"] >= 10
    assert pfd["hold_pulses"] == 0


def test_reset_pulse_near_plan(pfd):
    assert 20 <= pfd["reset_ps"] <= 45


def test_hold_settles_within_search_wait(pump):
    assert 0 < pump["hold_settle_ns"] <= 64


def test_vctl_leakage_within_budget(pump):
    assert 0 <= pump["leak_na"] <= 3
