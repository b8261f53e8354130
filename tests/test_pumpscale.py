# ============================================================================
# test_pumpscale.py      pump current scaling on the corner fits
# ============================================================================

import json
import math
from pathlib import Path

import pytest

from bausel.phase import LoopModel
from bausel.pumpscale import (PumpScaleError, lock_times, loop_rows, margin, read_fit,
                              row_limits, scaled_fit)

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def fit():
    return json.loads((CASES / "band_table_ss.json").read_text())

# ----------------------------------------------------------------------------
# Scaling
# ----------------------------------------------------------------------------


def test_scales_each_pump_alone(fit):
    scaled = scaled_fit(fit, int_scale=2.0, prop_scale=0.5)
    assert scaled["i_int_a"] == pytest.approx(2 * fit["i_int_a"])
    assert scaled["i_prop_a"] == pytest.approx(0.5 * fit["i_prop_a"])
    for n in ("10", "20"):
        assert scaled["i_int_by_n_a"][n] == pytest.approx(2 * fit["i_int_by_n_a"][n])
        assert scaled["i_prop_by_n_a"][n] == pytest.approx(0.5 * fit["i_prop_by_n_a"][n])
    for key in ("k_p_cycles_per_c", "k_vco_hz_per_v", "r_vbp_by_n_ohm", "c_1_f", "bands"):
        assert scaled[key] == fit[key]


def test_leaves_the_fit_alone(fit):
    before = json.dumps(fit, sort_keys=True)
    scaled_fit(fit, 3.0, 3.0)
    assert json.dumps(fit, sort_keys=True) == before


@pytest.mark.parametrize("n", [10, 20])
def test_loop_follows_the_scales(fit, n):
    plain = LoopModel.from_fit(fit, n)
    scaled = LoopModel.from_fit(scaled_fit(fit, int_scale=4.0, prop_scale=0.5), n)
    assert scaled.omega_n == pytest.approx(2 * plain.omega_n)
    assert scaled.omega_c == pytest.approx(0.5 * plain.omega_c)
    assert scaled.pole_hz == pytest.approx(plain.pole_hz)


@pytest.mark.parametrize("bad", [0.0, -1.0, math.nan, math.inf, True, "2"])
def test_bad_scale_fails(fit, bad):
    with pytest.raises(PumpScaleError):
        scaled_fit(fit, int_scale=bad)
    with pytest.raises(PumpScaleError):
        scaled_fit(fit, prop_scale=bad)


def test_fit_without_a_pump_current_fails(fit):
    del fit["i_int_a"]
    with pytest.raises(PumpScaleError, match="i_int_a"):
        scaled_fit(fit, 1.5, 1.0)

# ----------------------------------------------------------------------------
# Reading fits and limits
# ----------------------------------------------------------------------------


def test_reads_the_last_fit_line_of_a_log(fit, tmp_path):
    older = dict(fit, corner="tt")
    log = tmp_path / "command.log"
    log.write_text("corner ss: vdd 0.665 V\n"
                   f"corner fit: {json.dumps(older)}\n"
                   "model N 10: bandwidth 12.60 MHz\n"
                   f"corner fit: {json.dumps(fit)}\n"
                   "bw_n10_mhz = 12.601\n")
    assert read_fit(log) == fit


def test_reads_a_fit_file(fit, tmp_path):
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(fit))
    assert read_fit(path) == fit


@pytest.mark.parametrize("text, message", [
    ("bw_n10_mhz = 12.601\n", "no 'corner fit:' line"),
    ("corner fit: {\"corner\": \"ss\", \"bands\": [\n", "not valid JSON"),
    ("corner fit: {\"bands\": []}\n", "names no corner"),
])
def test_garbled_log_fails(tmp_path, text, message):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(PumpScaleError, match=message):
        read_fit(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(PumpScaleError, match="cannot read"):
        read_fit(tmp_path / "absent.log")


def test_limits_of_the_loop_rows():
    limits = row_limits()
    assert limits["bw_n10_mhz"] == (10, 17)
    assert limits["bw_n20_mhz"] == (10, 17)
    assert limits["peak_n10_db"][1] == 1.5
    assert limits["peak_n20_db"][1] == 1.5


def test_limits_without_a_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "bandwidth_n10"\nfigure = "model.bw_n10_mhz"\nmin = 10\nmax = 17\n')
    with pytest.raises(PumpScaleError, match="bw_n20_mhz"):
        row_limits(path)

# ----------------------------------------------------------------------------
# Margin
# ----------------------------------------------------------------------------

LIMITS = {"bw_n10_mhz": (10, 17), "bw_n20_mhz": (10, 17), "peak_n10_db": (None, 1.5),
          "peak_n20_db": (None, 1.5)}


def test_margin_of_a_known_case():
    rows = {"bw_n10_mhz": 11.0, "bw_n20_mhz": 15.3, "peak_n10_db": 0.6, "peak_n20_db": 0.5}
    share, name = margin(rows, LIMITS)
    assert name == "bw_n20_mhz"
    assert share == pytest.approx(0.1)


@pytest.mark.parametrize("low, high, worst", [(10.5, 16.0, "bw_n10_mhz"), (12.0, 16.5, "bw_n20_mhz")])
def test_margin_picks_the_worst_in_either_order(low, high, worst):
    rows = {"bw_n10_mhz": low, "bw_n20_mhz": high, "peak_n10_db": 0.2, "peak_n20_db": 0.2}
    assert margin(rows, LIMITS)[1] == worst
    swapped = {"bw_n10_mhz": high, "bw_n20_mhz": low, "peak_n10_db": 0.2, "peak_n20_db": 0.2}
    assert margin(swapped, LIMITS)[1] == ("bw_n20_mhz" if worst == "bw_n10_mhz" else "bw_n10_mhz")


def test_a_row_outside_gives_a_negative_margin():
    rows = {"bw_n10_mhz": 12.0, "bw_n20_mhz": 13.0, "peak_n10_db": 1.8, "peak_n20_db": 0.5}
    share, name = margin(rows, LIMITS)
    assert name == "peak_n10_db"
    assert share == pytest.approx(-0.2)


def test_loop_rows_match_the_model(fit):
    rows = loop_rows(fit)
    assert rows["bw_n10_mhz"] == pytest.approx(LoopModel.from_fit(fit, 10).bandwidth_hz() / 1e6)
    assert rows["peak_n20_db"] == pytest.approx(LoopModel.from_fit(fit, 20).peaking_db())

# ----------------------------------------------------------------------------
# Lock time
# ----------------------------------------------------------------------------
# At ss, N = 10 the loop closes a static frequency error through pump_int, so
# more integral current must lock sooner and more proportional current later.


def test_lock_time_follows_the_integral_scale(fit, tmp_path):
    plain = lock_times(fit, tmp_path / "plain", n_values=(10,))[10][0]
    more_int = lock_times(scaled_fit(fit, int_scale=1.6), tmp_path / "int", n_values=(10,))[10][0]
    more_prop = lock_times(scaled_fit(fit, prop_scale=1.2), tmp_path / "prop", n_values=(10,))[10][0]
    assert more_int < 0.85 * plain
    assert more_prop > plain
