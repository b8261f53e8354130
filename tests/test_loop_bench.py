# ============================================================================
# test_loop_bench.py     known-answer tests of the loop bench's figures
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop                                                       # noqa: E402
from bausel import measure                                        # noqa: E402

VDD = 0.7
T_REF = 4e-9
PS = 1e-12


def pwl_waveform(line):
    """Time and value arrays of the bench's reference PWL source line."""
    text = line[line.index("pwl(") + 4:line.rindex(")")]
    numbers = np.array(text.split(), dtype=float)
    return numbers[0::2], numbers[1::2]


def synthetic_run(errors, beta=0.0, current=-1e-3, start=5e-9):
    """A run dict as transistor_run returns, from a known error sequence.

    The reference edges carry the bench's 30 ps move, as the transistor run's do.
    """
    count = len(errors)
    edges = start + T_REF * np.arange(count)
    edges[loop.TRAN_SETTLE + loop.TRAN_WINDOW:] += loop.MOVE
    t = np.arange(0, edges[-1] + T_REF / 2, 1e-12)
    phase = 2 * np.pi * 5e9 * (t - start) + beta * np.sin(2 * np.pi * 250e6 * (t - start))
    clk = VDD / 2 * (1 + np.tanh(np.sin(phase) / 0.05))
    waves = {"v(clk_out)": clk, "i(vsupply)": np.full_like(t, current)}
    outs = measure.crossings(t, clk, VDD / 2, "rise")
    return dict(t=t, waves=waves, edges=edges, refs=edges.copy(),
                fbs=edges + np.asarray(errors), outs=outs)


class Corner:
    vdd = VDD

# ----------------------------------------------------------------------------
# Reference source
# ----------------------------------------------------------------------------


def test_reference_edges_land_where_asked():
    wanted = np.array([1e-9, 5e-9, 9.03e-9])
    time, value = pwl_waveform(loop.reference_pwl(wanted, VDD)[0])
    rises = measure.crossings(time, value, VDD / 2, "rise")
    falls = measure.crossings(time, value, VDD / 2, "fall")
    assert np.allclose(rises, wanted, atol=1e-15)
    assert np.allclose(falls - rises, T_REF / 2, atol=1e-15)


def test_reference_goes_through_a_resistance():
    lines = loop.reference_pwl([1e-9], VDD)
    assert lines[1].split()[0].startswith("r")
    assert float(lines[1].split()[-1]) > 0

# ----------------------------------------------------------------------------
# Transistor-run figures
# ----------------------------------------------------------------------------


def moved_errors(move=-30 * PS, rate=0.7):
    """Locked at 2 ps, then a reference move that decays by rate a cycle."""
    before = [2 * PS] * (loop.TRAN_SETTLE + loop.TRAN_WINDOW)
    after = [2 * PS + move * rate ** k for k in range(loop.TRAN_AFTER + 1)]
    return before + after


def test_figures_of_a_clean_loop():
    figures = loop.transistor_figures(Corner, synthetic_run(moved_errors()))
    assert figures["count_error"] == 0
    assert figures["power"] == pytest.approx(0.7e-3, rel=1e-3)
    assert figures["correction"] == pytest.approx(30 * PS * (1 - 0.7 ** 5), abs=0.05 * PS)
    assert figures["spur"] < -80


def test_spur_of_a_known_modulation():
    beta = 0.02
    figures = loop.transistor_figures(Corner, synthetic_run(moved_errors(), beta=beta))
    assert figures["spur"] == pytest.approx(20 * np.log10(beta / 2), abs=0.2)


def test_correction_sign_follows_the_loop():
    growing = moved_errors(rate=1.2)
    figures = loop.transistor_figures(Corner, synthetic_run(growing))
    assert figures["correction"] < 0


def test_power_sign():
    figures = loop.transistor_figures(Corner, synthetic_run(moved_errors(), current=+1e-3))
    assert figures["power"] == pytest.approx(-0.7e-3, rel=1e-3)


def test_missing_waveform_fails():
    run = synthetic_run(moved_errors())
    del run["waves"]["i(vsupply)"]
    with pytest.raises(KeyError):
        loop.transistor_figures(Corner, run)


def test_too_short_run_fails():
    run = synthetic_run(moved_errors()[:loop.TRAN_SETTLE + 3])
    with pytest.raises((measure.MeasurementError, IndexError)):
        loop.transistor_figures(Corner, run)
