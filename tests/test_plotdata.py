# ============================================================================
# test_plotdata.py       run records behind the datasheet plots
# ============================================================================

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bausel import noise, plotdata
from bausel.plotdata import PlotDataError

ROOT = Path(__file__).resolve().parents[1]
PLOT = ROOT / "doc" / "plots" / "plot.py"
COMMIT = "abc1234"


def tuning_points(scale=1.0):
    """Band b runs (1 + b / 4) * (3 - 4 (vctl - 0.25)) GHz, so band 0 ends at 2.2 GHz and band 7 starts at 8.25."""
    vctl = np.linspace(0.25, 0.45, 5)
    return [(band, level, scale * (1 + band / 4) * (3 - 4 * (level - 0.25)) * 1e9)
            for band in range(8) for level in vctl]

# ----------------------------------------------------------------------------
# Tuning points
# ----------------------------------------------------------------------------


def test_tuning_round_trip_gives_the_band_ends(tmp_path):
    path = plotdata.write_tuning(tmp_path / "t.csv", "tt", COMMIT, 0.7, tuning_points())
    run = plotdata.read_tuning(path)
    assert (run["corner"], run["commit"], run["vdd"]) == ("tt", COMMIT, 0.7)
    fmin, fmax = plotdata.band_ends(run["bands"])
    assert fmin == pytest.approx(2.2e9, rel=1e-5)
    assert fmax == pytest.approx(8.25e9, rel=1e-5)
    vctl, freq = run["bands"][3]
    assert list(vctl) == pytest.approx([0.25, 0.3, 0.35, 0.4, 0.45])
    assert freq[0] > freq[-1]


def test_band_ends_take_the_extremes_in_either_order(tmp_path):
    points = [(band, vctl, freq) for band, vctl, freq in tuning_points()]
    points.reverse()
    run = plotdata.read_tuning(plotdata.write_tuning(tmp_path / "t.csv", "ss", COMMIT, 0.665, points))
    assert plotdata.band_ends(run["bands"]) == pytest.approx((2.2e9, 8.25e9), rel=1e-5)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("# commit = abc1234\n", ""), "no commit"),
    (lambda text: text.replace("# commit = abc1234", "# commit = unknown"), "no commit"),
    (lambda text: text.replace("0,0.25000,", "0,0.25000,x"), "unparsed row"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("7,")), "band 7"),
    (lambda text: text.replace("band,vctl_v,freq_hz", "band,freq_hz,vctl_v"), "columns"),
    (lambda text: text.replace("# vdd = 0.7000", "# vdd 0.7"), "unparsed comment"),
])
def test_garbled_tuning_points_fail(tmp_path, change, message):
    path = plotdata.write_tuning(tmp_path / "t.csv", "tt", COMMIT, 0.7, tuning_points())
    path.write_text(change(path.read_text()))
    with pytest.raises(PlotDataError, match=message):
        plotdata.read_tuning(path)


def test_missing_tuning_points_fail(tmp_path):
    with pytest.raises(PlotDataError, match="missing"):
        plotdata.read_tuning(tmp_path / "none.csv")

# ----------------------------------------------------------------------------
# Noise by source
# ----------------------------------------------------------------------------


def flat_noise(tmp_path, **changes):
    offsets = noise.offsets(50)
    sources = {name: np.full(offsets.size, (index + 1) * 1e-28)
               for index, name in enumerate(plotdata.NOISE_SOURCES)}
    record = plotdata.noise_record(offsets, sources, 5e9, "tt", 20, COMMIT)
    record.update(changes)
    return plotdata.write_json(tmp_path / "noise.json", record)


def test_noise_total_is_the_sum_and_integrates_flat(tmp_path):
    record = plotdata.read_noise(flat_noise(tmp_path))
    assert record["spectra"]["total"] == pytest.approx(np.full(50, 10e-28))
    # a flat 1e-27 s^2/Hz over 10 kHz to 125 MHz
    expected = math.sqrt(1e-27 * (125e6 - 10e3))
    assert noise.integrated_rms(record["offsets"], record["spectra"]["total"]) == pytest.approx(expected)
    assert record["spectra"]["pump_prop"][0] == pytest.approx(4e-28)


def test_noise_with_a_wrong_total_or_source_fails(tmp_path):
    path = flat_noise(tmp_path)
    record = json.loads(path.read_text())
    record["time_psd_s2_per_hz"]["total"][3] *= 2
    path.write_text(json.dumps(record))
    with pytest.raises(PlotDataError, match="sum"):
        plotdata.read_noise(path)
    del record["time_psd_s2_per_hz"]["biasgen"]
    path.write_text(json.dumps(record))
    with pytest.raises(PlotDataError, match="biasgen"):
        plotdata.read_noise(path)


def test_garbled_noise_record_fails(tmp_path):
    path = tmp_path / "noise.json"
    path.write_text("{\"corner\": ")
    with pytest.raises(PlotDataError, match="garbled"):
        plotdata.read_noise(path)
    with pytest.raises(PlotDataError, match="missing"):
        plotdata.read_noise(tmp_path / "none.json")

# ----------------------------------------------------------------------------
# Lock trace
# ----------------------------------------------------------------------------


def test_lock_trace_columns():
    rows = [[4e-9 * k, -1 if k < 2 else 6, int(k < 5), int(k >= 5), int(k >= 8), 0.35, 5e9]
            for k in range(10)]
    trace = plotdata.lock_trace(rows)
    assert list(trace["band"][:3]) == [-1, -1, 6]
    assert trace["locked"].sum() == 2 and trace["hold"].sum() == 5


@pytest.mark.parametrize("rows, message", [
    ([[0.0, 6, 0, 1, 0, 0.35, 5e9], [0.0, 6, 0, 1, 0, 0.35, 5e9]], "time"),
    ([[0.0, 6, 2, 1, 0, 0.35, 5e9], [1.0, 6, 0, 1, 0, 0.35, 5e9]], "hold"),
    ([[0.0, 6, 0, 1, 0, float("nan"), 5e9], [1.0, 6, 0, 1, 0, 0.35, 5e9]], "NaN"),
])
def test_bad_lock_trace_fails(rows, message):
    with pytest.raises(PlotDataError, match=message):
        plotdata.lock_trace(rows)

# ----------------------------------------------------------------------------
# Transistor settling log
# ----------------------------------------------------------------------------


def settling_log(tmp_path, extra="full_settled_ns = 96.00\n", cycles=30):
    lines = ["run commit = abc1234", "corner tt: vdd 0.7 V, 25 C, window 0.250 to 0.450 V"]
    lines += [f"full settling cycle {k:2d}: phase error {-120 * math.exp(-k / 8):+7.2f} ps"
              for k in range(cycles)]
    path = tmp_path / "full_settling_tt.log"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_settling_log_known_answer(tmp_path):
    run = plotdata.read_settling(settling_log(tmp_path))
    assert (run["corner"], run["commit"], run["settled_ns"]) == ("tt", COMMIT, 96.0)
    assert run["errors"][0] == pytest.approx(-120e-12)
    assert run["errors"].size == 30 and np.all(run["errors"] < 0)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("full_settled_ns = 96.00\n", ""), "did not finish"),
    (lambda text: text.replace("run commit = abc1234\n", ""), "commit"),
    (lambda text: text.replace("cycle  3: phase error", "cycle  3: phase err"), "unparsed"),
    (lambda text: text.replace("cycle  3:", "cycle  4:"), "cycles"),
])
def test_garbled_settling_log_fails(tmp_path, change, message):
    path = settling_log(tmp_path)
    path.write_text(change(path.read_text()))
    with pytest.raises(PlotDataError, match=message):
        plotdata.read_settling(path)

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------


def test_plots_are_drawn_small_and_a_missing_run_fails(tmp_path):
    csv = plotdata.write_tuning(tmp_path / "t.csv", "tt", COMMIT, 0.7, tuning_points())
    for command in (["tuning", str(csv), str(tmp_path / "tuning.png")],
                    ["noise", str(flat_noise(tmp_path)), str(tmp_path / "noise.png")],
                    ["settling", str(settling_log(tmp_path)), str(tmp_path / "settling.png")]):
        done = subprocess.run([sys.executable, str(PLOT), *command], capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        assert 0 < Path(command[-1]).stat().st_size < 150_000
    plotdata.write_json(tmp_path / "run" / "record" / "fit.json", {"commit": COMMIT, "corner": "tt"})
    for n in (10, 20):
        rows = [[4e-9 * k, 6, int(k < 5), int(k >= 5), int(k >= 8), 0.35, n * 250e6] for k in range(10)]
        plotdata.write_json(tmp_path / "run" / f"lock_n{n}" / "lock_trace.json",
                            {"n": n, "f_ref_hz": 250e6, "release_s": 0.0, "lock_time_ns": 32.0,
                             "columns": list(plotdata.TRACE_COLUMNS), "trace": rows,
                             "edge_s": [4e-9 * k for k in range(10)], "error_s": [1e-12] * 10})
    done = subprocess.run([sys.executable, str(PLOT), "lock", str(tmp_path / "run"),
                           str(tmp_path / "lock.png")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    done = subprocess.run([sys.executable, str(PLOT), "lock", str(tmp_path / "none"),
                           str(tmp_path / "lock.png")], capture_output=True, text=True)
    assert done.returncode == 1 and "missing run record" in done.stderr
    assert "missing run record" in done.stderr
