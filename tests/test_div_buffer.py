# ============================================================================
# test_div_buffer.py     edge checks of the divider and buffer benches
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import buffer  # noqa: E402
import div  # noqa: E402
from bausel.measure import MeasurementError  # noqa: E402

PS = 1e-12
T_IN = 200 * PS

# ----------------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------------


def test_duty_known_share():
    rises = np.arange(5) * 200 * PS
    assert buffer.duty_cycle(rises, rises + 60 * PS) == pytest.approx(30.0)
    assert buffer.duty_cycle(rises, rises + 140 * PS) == pytest.approx(70.0)


def test_duty_ignores_fall_before_first_rise():
    rises = 50 * PS + np.arange(4) * 200 * PS
    falls = np.concatenate(([10 * PS], rises + 101 * PS))
    assert buffer.duty_cycle(rises, falls) == pytest.approx(50.5)


def test_duty_swapped_edges_read_the_complement():
    rises = np.arange(5) * 200 * PS
    falls = rises + 60 * PS
    assert buffer.duty_cycle(falls, rises[1:]) == pytest.approx(70.0)


@pytest.mark.parametrize("rises, falls", [
    ([0.0], [100 * PS]),
    ([], []),
    ([0.0, 200 * PS, 400 * PS], [100 * PS]),
    ([0.0, 200 * PS], [50 * PS, 120 * PS]),
    ([0.0, np.nan], [100 * PS]),
])
def test_duty_garbled(rises, falls):
    with pytest.raises(MeasurementError):
        buffer.duty_cycle(rises, falls)

# ----------------------------------------------------------------------------
# Divider periods, latency and delay
# ----------------------------------------------------------------------------


def test_periods_ok_exact_and_off_by_one():
    edges = 1e-9 + np.arange(3) * 20 * T_IN
    assert div.periods_ok(edges, 20 * T_IN, 2)
    assert not div.periods_ok(edges, 18 * T_IN, 2)
    assert not div.periods_ok(edges, 40 * T_IN, 2)
    assert not div.periods_ok(edges[:2], 20 * T_IN, 2)


def test_periods_ok_one_bad_interval():
    edges = np.array([0.0, 20, 41, 61]) * T_IN
    assert not div.periods_ok(edges, 20 * T_IN, 3)


def edge_set(p, release, lag):
    ring = np.arange(200) * T_IN
    div2 = ring[::2] + 30 * PS
    fb = div2[div2 > release][p::p] + lag
    return dict(ring=ring, div2=div2, fb=fb)


@pytest.mark.parametrize("p", [5, 10])
def test_latency_counts_div2_edges(p):
    release = 4.5 * T_IN
    edges = edge_set(p, release, 25 * PS)
    assert div.latency(edges, release) == p + 1


def test_latency_without_fb_edge():
    assert div.latency(dict(ring=np.arange(5.0), div2=np.arange(5.0), fb=np.array([])), 0) == -1


def test_delay_known_answer():
    edges = edge_set(7, 4.5 * T_IN, 25 * PS)
    assert div.delay(edges, 4.5 * T_IN) == pytest.approx(55 * PS, abs=1e-15)


def test_delay_garbled():
    edges = dict(ring=np.array([]), div2=np.array([1e-9]), fb=np.array([2e-9]))
    with pytest.raises(MeasurementError):
        div.delay(edges, 0.0)
    with pytest.raises(MeasurementError):
        div.delay(edge_set(5, 0.0, 0.0) | dict(fb=np.array([])), 0.0)

# ----------------------------------------------------------------------------
# Worst duty over the window
# ----------------------------------------------------------------------------


def test_worst_duty_either_order():
    assert buffer.worst_duty([50.2, 49.6, 50.1]) == pytest.approx(49.6)
    assert buffer.worst_duty([49.6, 50.2, 50.1]) == pytest.approx(49.6)
    assert buffer.worst_duty([49.9, 50.7]) == pytest.approx(50.7)
    assert buffer.worst_duty([50.7, 49.9]) == pytest.approx(50.7)


@pytest.mark.parametrize("duties", [[], [50.1, np.nan]])
def test_worst_duty_garbled(duties):
    with pytest.raises(MeasurementError):
        buffer.worst_duty(duties)
