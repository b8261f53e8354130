# ============================================================================
# test_osc_push.py       supply pushing of the oscillator bench
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import osc  # noqa: E402
from bausel import spice  # noqa: E402
from bausel.measure import MeasurementError  # noqa: E402


def edges(frequency, start=0.0, stop=osc.PUSH_WINDOW[1] + 0.1e-9):
    return np.arange(start, stop, 1 / frequency)

# ----------------------------------------------------------------------------
# Pushing from two runs
# ----------------------------------------------------------------------------


def test_pushing_known_step():
    still, stepped = edges(5.0e9), edges(5.0e9 + 0.6e6)
    assert osc.pushing(stepped, still, 0.010) == pytest.approx(0.06e9, rel=0.01)


def test_pushing_keeps_the_sign():
    still, stepped = edges(5.0e9), edges(5.0e9 - 7.4e6)
    assert osc.pushing(stepped, still, 0.010) == pytest.approx(-0.74e9, rel=0.001)
    assert osc.pushing(still, stepped, 0.010) == pytest.approx(0.74e9, rel=0.001)


def test_pushing_reads_the_window_only():
    # a still run that drifts before the window must not count
    early = edges(5.1e9, stop=osc.PUSH_WINDOW[0] - 0.5e-9)
    still = np.concatenate((early, edges(5.0e9, start=early[-1] + 0.5e-9)))
    stepped = edges(5.0e9 + 1.2e6)
    assert osc.pushing(stepped, still, 0.010) == pytest.approx(0.12e9, rel=0.01)


@pytest.mark.parametrize("change", ["no_edges", "short", "zero_step", "nan_step"])
def test_pushing_garbled(change):
    still, stepped, step = edges(5.0e9), edges(5.0e9), 0.010
    if change == "no_edges":
        stepped = np.array([])
    elif change == "short":
        still = edges(5.0e9, stop=osc.PUSH_WINDOW[0] + 0.3e-9)
    elif change == "zero_step":
        step = 0.0
    else:
        step = np.nan
    with pytest.raises(MeasurementError):
        osc.pushing(stepped, still, step)

# ----------------------------------------------------------------------------
# Band and vctl of the 5 GHz point
# ----------------------------------------------------------------------------


def test_push_vctl_between_centre_and_end():
    points = [(0.25, 7.0e9), (0.35, 5.2e9), (0.45, 2.2e9)]
    assert osc.push_vctl(points) == pytest.approx(0.35 + 0.1 * 0.2 / 3.0)
    assert osc.push_vctl(points[::-1]) == pytest.approx(0.35 + 0.1 * 0.2 / 3.0)
    assert osc.push_vctl([(0.25, 7.0e9), (0.35, 6.0e9), (0.45, 2.0e9)]) == pytest.approx(0.375)


def test_push_vctl_at_the_low_target():
    points = [(0.25, 3.8e9), (0.35, 2.4e9), (0.45, 1.0e9)]
    assert osc.push_vctl(points, 2.5e9) == pytest.approx(0.25 + 0.1 * 1.3 / 1.4)
    assert osc.push_vctl(points, 2.0e9) == pytest.approx(0.35 + 0.1 * 0.4 / 1.4)
    with pytest.raises(MeasurementError):
        osc.push_vctl(points, 5.0e9)


@pytest.mark.parametrize("points", [[], [(0.25, 7e9)], [(0.25, 7e9, 1.0), (0.45, 2e9, 1.0)],
                                    [(0.25, np.nan), (0.45, 2e9)], [(0.25, 2e9), (0.45, 7e9)],
                                    [(0.25, 4.9e9), (0.45, 2e9)], [(0.25, 7e9), (0.25, 2e9)]])
def test_push_vctl_garbled(points):
    with pytest.raises(MeasurementError):
        osc.push_vctl(points)


def test_centres_run_only_the_bands_the_search_compares():
    true = [1.9e9, 2.4e9, 3.0e9, 3.5e9, 4.1e9, 4.6e9, 5.1e9, 5.7e9]
    asked = []
    centres = osc.Centres(lambda band: asked.append(band) or true[band])
    assert osc.cornerfit.search_band(centres, 5.0e9) == 6
    assert sorted(set(asked)) == [4, 5, 6]
    assert osc.cornerfit.search_band(osc.Centres(lambda band: true[band]), 4.9e9) == 6
    assert osc.cornerfit.search_band(osc.Centres(lambda band: true[band]), 4.8e9) == 5

# ----------------------------------------------------------------------------
# A run that is missing
# ----------------------------------------------------------------------------


def test_push_run_fails_without_its_waveform(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    result = spice.Result("", 0.0, 0.0, {}, tmp_path)
    monkeypatch.setattr(spice, "run_retrying", lambda make, workdir, name, step: (result, step))
    corner = type("Corner", (), {"vdd": 0.7, "name": "tt"})()
    with pytest.raises(MeasurementError):
        osc.push_run(corner, "push_still", 6, 0.35, 0.0)

# ----------------------------------------------------------------------------
# Both supply runs of a point at one step
# ----------------------------------------------------------------------------
# The stand-in ring moves by -5.3 MHz at 5 GHz (band 6) and by +0.8 MHz at
# 2.5 GHz (band 1) for the 10 mV step.

MOVED = {"push": (6, 0.356, 5.0e9, -5.3e6), "push_low": (1, 0.344, 2.5e9, 0.8e6)}
LOW_STEP = osc.PUSH_POINTS["push_low"][1]


def fake_push_runs(monkeypatch, lost):
    """push_run stand-in whose named runs lose their step once, as ngspice does."""
    calls = []

    def push_run(corner, name, band, vctl, rise, step=osc.PUSH_TMAX):
        point = name.rsplit("_", 1)[0]
        if name in lost and step == osc.PUSH_POINTS[point][1]:
            step = step / 2
        calls.append((name, band, vctl, step))
        _, _, frequency, moved = MOVED[point]
        return edges(frequency + (moved if rise else 0.0)), 0.7 + rise, step

    def search_band(centres, target):
        return {5.0e9: 6, 2.5e9: 1}[target]

    def push_vctl(points, target):
        return {5.0e9: 0.356, 2.5e9: 0.344}[target]

    monkeypatch.setattr(osc, "push_run", push_run)
    monkeypatch.setattr(osc, "push_vctl", push_vctl)
    monkeypatch.setattr(osc, "measure_point", lambda *args: {"f": 4.0e9})
    monkeypatch.setattr(osc.cornerfit, "search_band", search_band)
    corner = type("Corner", (), {"vdd": 0.7, "name": "tt"})()
    results = {(6, 0.25): {"f": 7.9e9}, (6, 0.45): {"f": 2.2e9},
               (1, 0.25): {"f": 3.8e9}, (1, 0.45): {"f": 1.0e9}}
    return osc.supply_push(corner, results, 0.25, 0.45, 1), calls


def test_supply_runs_share_their_step(monkeypatch):
    push, calls = fake_push_runs(monkeypatch, ())
    assert calls == [("push_still", 6, 0.356, osc.PUSH_TMAX), ("push_step", 6, 0.356, osc.PUSH_TMAX),
                     ("push_low_still", 1, 0.344, LOW_STEP), ("push_low_step", 1, 0.344, LOW_STEP)]
    assert push["push"]["step"] == osc.PUSH_TMAX
    assert push["push_low"]["step"] == LOW_STEP


def test_each_point_keeps_its_own_figures(monkeypatch):
    push, _ = fake_push_runs(monkeypatch, ())
    assert push["push"]["push"] == pytest.approx(-0.53e9, rel=0.01)
    assert push["push_low"]["push"] == pytest.approx(0.08e9, rel=0.01)
    assert (push["push"]["band"], push["push_low"]["band"]) == (6, 1)
    assert push["push"]["f"] == pytest.approx(5.0e9, rel=1e-3)
    assert push["push_low"]["f"] == pytest.approx(2.5e9, rel=1e-3)


@pytest.mark.parametrize("lost", [("push_step",), ("push_still",), ("push_low_step",),
                                  ("push_low_still",)])
def test_a_run_that_lost_its_step_is_matched(monkeypatch, lost):
    push, calls = fake_push_runs(monkeypatch, lost)
    point = lost[0].rsplit("_", 1)[0]
    other = ({f"{point}_still", f"{point}_step"} - set(lost)).pop()
    finer = osc.PUSH_POINTS[point][1] / 2
    assert calls[-1] == (other, *MOVED[point][:2], finer)
    assert push[point]["step"] == finer
    assert push[point]["push"] == pytest.approx(MOVED[point][3] / 0.010, rel=0.01)
    unmoved = ({"push", "push_low"} - {point}).pop()
    assert push[unmoved]["step"] == osc.PUSH_POINTS[unmoved][1]
