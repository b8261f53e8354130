# ============================================================================
# test_duty.py           duty cycle bench measurement and search
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import duty  # noqa: E402
from bausel import cornerfit  # noqa: E402
from bausel.measure import MeasurementError  # noqa: E402
from bausel.spice import Corner  # noqa: E402

PS     = 1e-12
PERIOD = 200 * PS
VDD    = 0.7

# ----------------------------------------------------------------------------
# Clock waveforms
# ----------------------------------------------------------------------------
# tanh edges of about 10 ps, sampled every 1 ps off the edge centres, cross
# vdd/2 exactly at the given times.


def clock(shares, start=37.3 * PS, periods=None, swing=None, stop=None):
    """Clock with one high share a period, rising at start + k * period."""
    shares = list(shares)
    periods = periods or [PERIOD] * len(shares)
    swing = swing or [1.0] * len(shares)
    rises = start + np.concatenate(([0.0], np.cumsum(periods)))
    stop = stop or rises[-1] + 20 * PS
    t = np.arange(0.0, stop, 1 * PS)
    v = np.zeros_like(t)
    for rise, period, share, scale in zip(rises, periods, shares, swing):
        fall = rise + share * period
        pulse = (np.tanh((t - rise) / (4 * PS)) - np.tanh((t - fall) / (4 * PS))) / 2
        v += scale * pulse
    v = VDD / 2 + (v - 0.5) * VDD
    return t, v, rises


def test_known_shares():
    for share in (0.4, 0.6):
        t, v, rises = clock([share] * 9)
        assert duty.duty_cycle(t, v, VDD / 2, 0.0, t[-1]) == pytest.approx(100 * share, abs=0.05)


def test_inverted_signal_reads_the_complement():
    t, v, _ = clock([0.4] * 9)
    assert duty.duty_cycle(t, VDD - v, VDD / 2, 0.0, t[-1]) == pytest.approx(60.0, abs=0.05)


def test_one_late_fall_shows():
    t, v, _ = clock([0.4] * 3 + [0.6] + [0.4] * 5)
    assert duty.duty_cycle(t, v, VDD / 2, 0.0, t[-1]) == pytest.approx(42.5, abs=0.05)


def test_partial_periods_at_the_window_ends_are_left_out():
    t, v, rises = clock([0.4] * 3 + [0.6] * 6 + [0.4] * 3)
    assert duty.duty_cycle(t, v, VDD / 2, rises[3] - 30 * PS, rises[9] + 30 * PS) == \
        pytest.approx(60.0, abs=0.05)


def test_garbled_inputs_fail():
    t, v, _ = clock([0.4] * 9)
    cases = [
        (t[::-1], v, 0.0, t[-1]),
        (t, v[:-3], 0.0, t[-1]),
        (t, np.where(t > 500 * PS, np.nan, v), 0.0, t[-1]),
        ([], [], 0.0, 1e-9),
        (t, v, 0.0, 2 * t[-1]),
        (t, v, t[-1], 0.0),
        (t, np.full_like(v, VDD / 4), 0.0, t[-1]),
    ]
    for times, values, start, stop in cases:
        with pytest.raises(MeasurementError):
            duty.duty_cycle(times, values, VDD / 2, start, stop)


def test_too_few_periods_fail():
    t, v, _ = clock([0.5] * (duty.MIN_PERIODS - 1))
    with pytest.raises(MeasurementError):
        duty.duty_cycle(t, v, VDD / 2, 0.0, t[-1])

# ----------------------------------------------------------------------------
# Running ring
# ----------------------------------------------------------------------------


def test_steady_clock_runs_at_its_frequency():
    t, v, _ = clock([0.45] * 9)
    assert duty.check_running(t, v, VDD, 0.0, t[-1]) == pytest.approx(1 / PERIOD, rel=1e-6)


def test_starting_ring_fails_on_swing():
    t, v, _ = clock([0.5] * 9, swing=[0.5, 0.7] + [1.0] * 7)
    with pytest.raises(MeasurementError):
        duty.check_running(t, v, VDD, 0.0, t[-1])
    assert duty.check_running(t, v, VDD, 450 * PS, t[-1]) == pytest.approx(1 / PERIOD, rel=1e-6)


def test_drifting_period_fails():
    periods = [PERIOD] * 4 + [1.05 * PERIOD] + [PERIOD] * 4
    t, v, _ = clock([0.5] * 9, periods=periods)
    with pytest.raises(MeasurementError):
        duty.check_running(t, v, VDD, 0.0, t[-1])


def test_glitch_fails():
    t, v, rises = clock([0.4] * 9)
    glitch = (t > rises[4] + 150 * PS) & (t < rises[4] + 160 * PS)
    with pytest.raises(MeasurementError):
        duty.check_running(t, np.where(glitch, VDD, v), VDD, 0.0, t[-1])


def test_stopped_ring_fails():
    t, v, _ = clock([0.5] * 4, stop=3e-9)
    with pytest.raises(MeasurementError):
        duty.check_running(t, v, VDD, 0.0, t[-1])

# ----------------------------------------------------------------------------
# Extremes over the seeds
# ----------------------------------------------------------------------------


def test_extremes_in_both_orders():
    seeds = (1, 2, 3)
    assert duty.extremes({1: 48.2, 2: 50.1, 3: 52.7}, seeds) == (48.2, 52.7)
    assert duty.extremes({1: 52.7, 2: 50.1, 3: 48.2}, seeds) == (48.2, 52.7)
    assert duty.extremes({1: 50.1, 2: 52.7, 3: 48.2}, seeds) == (48.2, 52.7)


@pytest.mark.parametrize("duties", [
    {1: 48.2, 2: 50.1},
    {1: 48.2, 2: 50.1, 3: 52.7, 4: 49.0},
    {1: 48.2, 2: float("nan"), 3: 52.7},
    {1: 48.2, 2: "x", 3: 52.7},
    {1: 48.2, 2: 50.1, 3: 48.2},
    {},
])
def test_extremes_garbled(duties):
    with pytest.raises(MeasurementError):
        duty.extremes(duties, (1, 2, 3))


def test_extremes_over_64_draws_see_the_tail():
    seeds = tuple(range(1, 65))
    duties = {seed: 50.0 + 0.01 * seed for seed in seeds}
    duties[17], duties[64] = 46.5, 53.4
    assert duty.extremes(duties, seeds) == (46.5, 53.4)
    with pytest.raises(MeasurementError):
        duty.extremes(duties, tuple(range(1, 17)))


def test_three_sigma_bound_in_both_orders():
    seeds = tuple(range(1, 5))
    spread = math.sqrt(10 / 3)
    for duties in ({1: 49.0, 2: 51.0, 3: 48.0, 4: 52.0}, {1: 52.0, 2: 48.0, 3: 51.0, 4: 49.0}):
        low, high = duty.three_sigma(duties, seeds)
        assert low == pytest.approx(50.0 - 3 * spread)
        assert high == pytest.approx(50.0 + 3 * spread)


def test_three_sigma_follows_the_mean():
    seeds = (1, 2, 3)
    low, high = duty.three_sigma({1: 47.0, 2: 48.0, 3: 49.0}, seeds)
    assert (low, high) == (pytest.approx(45.0), pytest.approx(51.0))


@pytest.mark.parametrize("duties", [{1: 48.2, 2: 50.1}, {1: 48.2, 2: float("nan"), 3: 52.7}, {}])
def test_three_sigma_garbled(duties):
    with pytest.raises(MeasurementError):
        duty.three_sigma(duties, (1, 2, 3))


@pytest.mark.parametrize("draws", ["1", "0", "-4", "x"])
def test_too_few_draws_fail(draws):
    with pytest.raises(SystemExit) as stop:
        duty.main(["--draws", draws])
    assert stop.value.code == 2

# ----------------------------------------------------------------------------
# Deck, band search and trim
# ----------------------------------------------------------------------------


def corner():
    return Corner("tt", VDD, 25, Path("/nowhere/header.spice"), Path("/nowhere/cells.spice"))


def test_seed_goes_ahead_of_the_header():
    lines = duty.deck(corner(), 6, 0.35, 1.75e-9, seed=7).splitlines()
    assert lines[1] == ".options seed=7"
    assert lines[2] == ".include /nowhere/header.spice"
    assert not any("seed" in line for line in duty.deck(corner(), 6, 0.35, 1.75e-9).splitlines())


def test_deck_loads_and_holds():
    text = duty.deck(corner(), 5, 0.35419, 1.75e-9)
    assert "v_band0 band0_drv 0 {vdd}" in text and "v_band1 band1_drv 0 0" in text
    assert "cload clk_out 0 2e-14\n" in text and "cload clk_out 0 {" not in text
    assert "c1 vctl vdd {2.4e-11*cap_scale}" in text
    assert ".ic v(vctl)=0.354190" in text


CENTRES = [1.9e9, 2.4e9, 3.0e9, 3.5e9, 4.1e9, 4.6e9, 5.2e9, 5.7e9]


def test_band_search_reads_few_bands(monkeypatch):
    read = []

    def fake(corner, label, band, vctl):
        read.append(band)
        return CENTRES[band], 1.0

    monkeypatch.setattr(duty, "ring_frequency", fake)
    centres = duty.BandCentres(corner())
    assert cornerfit.search_band(centres, 5.0e9) == 6
    assert read == [4, 6, 5]


def test_trim_reaches_the_target(monkeypatch):
    def fake(corner, label, band, vctl):
        return 5.2e9 * math.exp(-4.0 * (vctl - 0.35)), 1.0

    monkeypatch.setattr(duty, "ring_frequency", fake)
    vctl, error, _ = duty.trim(corner(), 6, 5.2e9)
    assert vctl == pytest.approx(0.35 + math.log(5.2 / 5.0) / 4.0, abs=1e-5)
    assert abs(error) < duty.TRIM_TOL


def test_trim_out_of_reach_fails(monkeypatch):
    def fake(corner, label, band, vctl):
        return 5.6e9 * math.exp(-1.0 * (vctl - 0.35)), 1.0

    monkeypatch.setattr(duty, "ring_frequency", fake)
    with pytest.raises(MeasurementError):
        duty.trim(corner(), 6, 5.6e9)

# ----------------------------------------------------------------------------
# Mismatch on chosen cells
# ----------------------------------------------------------------------------

CELLS_TEXT = """** sch_path: cells/buffer.sch
.subckt buffer inp inn oe out vdd vss
NMNA1 da inn ta vss nmos_lvt l=20n nfin=10
.ends buffer
.subckt div2 inp inn out outb vdd vss
NMN1 x inp vss vss nmos_lvt l=20n nfin=4
NMN2 y inn vss vss nmos_lvt l=20n nfin=4
.ends div2
"""


def test_mismatch_on_one_cell():
    text, devices = duty.mismatched(CELLS_TEXT, ["buffer"])
    drawn = [line.split()[0] for line in text.splitlines() if "delvtrand" in line]
    assert devices == 1 and drawn == ["NMNA1"]
    assert text.count("\n") == CELLS_TEXT.count("\n")


def test_mismatch_on_every_cell():
    text, devices = duty.mismatched(CELLS_TEXT)
    assert devices == 3 and text.count("delvtrand") == 3


def test_mismatch_on_a_missing_cell_fails():
    with pytest.raises(MeasurementError):
        duty.mismatched(CELLS_TEXT, ["biasgen"])
    with pytest.raises(MeasurementError):
        duty.mismatched(CELLS_TEXT.replace(".ends buffer\n", ""), ["buffer"])
