# ============================================================================
# test_sweeps.py         sweep tables of temperature and N
# ============================================================================

import json
import shutil
from pathlib import Path

import pytest

from bausel import sweeps
from bausel.phase import LoopModel
from bausel.sweeps import SweepError, Limit

CASES = Path(__file__).parent / "cases" / "sweeps"
TEMPS = (-40.0, 25.0)


def rows():
    return sweeps.read_rows(CASES / "limits.toml", CASES / "config.toml")


def copy_cases(tmp_path):
    root = tmp_path / "sweeps"
    shutil.copytree(CASES, root)
    return root


def temp_sweep(root):
    return sweeps.load_temp([root / "temp"], rows(), benches=("osc", "model"), temperatures=TEMPS)


def n_sweep(root):
    sweep = sweeps.NSweep(rows=rows())
    sweeps.load_model(sweep, root / "n" / "model")
    sweeps.load_loop(sweep, root / "n")
    return sweep


def failures_at(sweep, point):
    return [failure for failure in sweep.failures if failure.point == point]


def line_of(lines, start):
    found = [line for line in lines if line.startswith(start)]
    assert len(found) == 1, start
    return found[0]

# ----------------------------------------------------------------------------
# Limits and verdicts
# ----------------------------------------------------------------------------


def test_rows_come_from_both_files():
    found = rows()
    assert found["supply_pushing"].low == -0.06 and found["supply_pushing"].high == 0.06
    assert found["range_high"].low == 5.0 and found["range_high"].high is None


def test_verdict_on_each_side_of_a_window():
    window = Limit("row", "model.bw_n10_mhz", 10.0, 17.0, "MHz", ("tt",), False)
    assert sweeps.verdict(window, 9.0) == "missed"
    assert sweeps.verdict(window, 18.0) == "missed"
    assert sweeps.verdict(window, 12.0) == "met"
    assert sweeps.verdict(window, None) == "failed"
    stretch = Limit("row", "model.rj_ps", None, 3.0, "ps", ("tt",), True)
    assert sweeps.verdict(stretch, 3.2) == "missed (stretch)"


def test_row_of_a_shared_figure_is_the_typical_one():
    shared = {"lock_tt": Limit("lock_tt", "loop.settled_ns", None, 300.0, "ns", ("tt",), False),
              "lock": Limit("lock", "loop.settled_ns", None, 400.0, "ns", ("tt", "ss", "ff"), False)}
    assert sweeps.limit_for(shared, "loop.settled_ns").row == "lock_tt"
    assert sweeps.limit_for(dict(reversed(shared.items())), "loop.settled_ns").row == "lock_tt"
    assert sweeps.limit_for(shared, "loop.spur_dbc") is None

# ----------------------------------------------------------------------------
# Logs and values
# ----------------------------------------------------------------------------


def test_stamp_reads_commit_times_and_status():
    stamp = sweeps.read_stamp(CASES / "temp.log")
    assert (stamp.commit, stamp.status) == ("abc1234", 1)
    assert stamp.ended == "2026-01-01T00:20:00Z"


def test_stamp_without_exit_status_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("\n".join(line for line in (CASES / "temp.log").read_text().splitlines()
                              if not line.startswith("exit status")))
    with pytest.raises(SweepError, match="exit status"):
        sweeps.read_stamp(path)
    with pytest.raises(SweepError, match="missing"):
        sweeps.read_stamp(tmp_path / "none.log")


def test_figures_take_the_last_and_refuse_garbled_values():
    text = "settled_ns = 150.0\nsettled_ns = 144.5\noffset_ps = -3.5\n"
    assert sweeps.figures_in(text, ("settled_ns", "offset_ps", "spur_dbc")) == \
        {"settled_ns": 144.5, "offset_ps": -3.5}
    with pytest.raises(SweepError, match="not a number"):
        sweeps.figures_in("settled_ns = 1.5.2\n", ("settled_ns",))
    with pytest.raises(SweepError, match="not finite"):
        sweeps.figures_in("settled_ns = nan\n", ("settled_ns",))


def test_temperature_of_a_point():
    assert sweeps.where_temp("tt temp=-40.0") == -40.0
    assert sweeps.where_temp("tt temp=125.0") == 125.0
    for where in ("ss temp=-40.0", "tt", "tt temp=cold"):
        with pytest.raises(SweepError):
            sweeps.where_temp(where)


def test_garbled_values_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nrange_high,tt temp=25.0,8.7.5\n")
    with pytest.raises(SweepError, match="not a number"):
        sweeps.read_values(path)
    path.write_text("name;value\n")
    with pytest.raises(SweepError, match="header"):
        sweeps.read_values(path)

# ----------------------------------------------------------------------------
# Temperature sweep
# ----------------------------------------------------------------------------


def test_known_figures_and_cpu_at_each_temperature(tmp_path):
    sweep = temp_sweep(copy_cases(tmp_path))
    assert sweep.values["range_high", -40.0] == 9.2125
    assert sweep.values["range_high", 25.0] == 8.753
    assert sweep.cpu["osc", -40.0] == pytest.approx(2.0)
    assert sweep.cpu["osc", 25.0] == pytest.approx(3.0)
    lines = sweeps.temp_tables(sweep, TEMPS)
    assert line_of(lines, "| range_high ") == "| range_high | osc.fmax_ghz | at least 5 GHz | 9.213 | 8.753 | met |"
    assert line_of(lines, "| band_overlap ").endswith("| 95.21 | **4.5** | missed at some points |")
    assert line_of(lines, "| lock_time ").endswith("| **2210** | failed | failed at some points |")


def test_missing_figure_is_a_failure_with_its_log_and_reason(tmp_path):
    root = copy_cases(tmp_path)
    sweep = temp_sweep(root)
    found = {failure.what: failure for failure in failures_at(sweep, "25 °C")}
    assert set(found) == {"osc supply_pushing", "model bandwidth_n10", "model peaking_n10",
                          "model lock_time"}
    assert found["osc supply_pushing"].reason == "the bench printed no push_ghz_per_v"
    assert found["model lock_time"].reason.startswith("model bench failed: kick run")
    assert found["model lock_time"].log.endswith("spec/model/tt_temp_25.0/command.log")
    assert not failures_at(sweep, "-40 °C")


def test_point_with_no_run_is_a_failure(tmp_path):
    root = copy_cases(tmp_path)
    sweep = sweeps.load_temp([root / "temp"], rows(), benches=("osc",), temperatures=(-40.0, 85.0))
    reasons = {failure.what: failure.reason for failure in failures_at(sweep, "85 °C")}
    assert reasons["osc range_high"] == "no run of the bench at this point"


def test_garbled_values_of_a_run_fail_every_point(tmp_path):
    root = copy_cases(tmp_path)
    (root / "temp" / "spec" / "values.csv").write_text("row,where,value\nrange_high,tt temp=25.0,eight\n")
    sweep = temp_sweep(root)
    assert any(failure.what == "values" and "not a number" in failure.reason for failure in sweep.failures)
    assert sweep.values["range_high", 25.0] is None


def test_main_writes_between_markers_and_reports_failures(tmp_path):
    root = copy_cases(tmp_path)
    doc = root / "doc.md"
    code = sweeps.main(["temp", "--runs", str(root / "temp"), "--limits", str(root / "limits.toml"),
                        "--config", str(root / "config.toml"), "--doc", str(doc)])
    text = doc.read_text()
    assert code == 1
    assert "old temperature table" not in text and "old N table" in text
    assert text.startswith("# Sweeps\n\nText before.\n") and text.endswith("Text after.\n")
    assert "- 25 °C, model lock_time: model bench failed" in text


def test_doc_without_markers_fails(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text("# Sweeps\n")
    with pytest.raises(SweepError, match="markers"):
        sweeps.write_doc(doc, "temp", "table\n")

# ----------------------------------------------------------------------------
# N sweep
# ----------------------------------------------------------------------------


def fit():
    return json.loads((CASES / "n" / "model" / "spec" / "model" / "tt" / "model_tt" / "record"
                       / "fit.json").read_text())


def test_fit_between_measured_n_is_linear():
    carried = sweeps.fit_at(fit(), 16)
    assert carried["i_prop_by_n_a"]["16"] == pytest.approx(2.544e-05 + 0.6 * (4.234e-05 - 2.544e-05))
    assert carried["k_vco_hz_per_v"]["16"] == pytest.approx(-1.459e10 + 0.6 * (-3.07e10 + 1.459e10))
    model = LoopModel.from_fit(carried, 16)
    k_p = 1.863e13 + 0.6 * (3.4e13 - 1.863e13)
    assert model.omega_c == pytest.approx(carried["i_prop_by_n_a"]["16"] * k_p / 16)
    assert sweeps.fit_at(fit(), 10) is not None


def test_fit_outside_the_range_or_without_a_value_fails():
    with pytest.raises(SweepError, match="outside"):
        sweeps.fit_at(fit(), 22)
    broken = fit()
    del broken["k_p_cycles_per_c"]["20"]
    with pytest.raises(SweepError, match="k_p_cycles_per_c"):
        sweeps.fit_at(broken, 14)


def test_model_at_each_n(tmp_path):
    sweep = n_sweep(copy_cases(tmp_path))
    assert sweep.model[10]["bandwidth"] == pytest.approx(10.3585, abs=1e-3)
    assert sweep.model[20]["bandwidth"] == pytest.approx(15.8045, abs=1e-3)
    assert 10.36 < sweep.model[14]["bandwidth"] < 15.80
    assert sweep.model[12]["source"] == "interpolated" and sweep.model[20]["source"] == "measured"
    assert sweep.model[18]["lock"] == (1084.0, "5")
    assert sweep.model_cpu == pytest.approx(13.0)
    lines = sweeps.n_tables(sweep)
    assert "| **2064** ns | 6 |" in line_of(lines, "| 20 | 5.0 GHz ")
    assert "| failed ns | failed |" in line_of(lines, "| 14 | 3.5 GHz ")


def test_model_that_disagrees_with_its_bench_fails(tmp_path):
    root = copy_cases(tmp_path)
    values = root / "n" / "model" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("10.359", "20.718"))
    sweep = n_sweep(root)
    assert any("printed 20.718 MHz" in failure.reason for failure in failures_at(sweep, "N = 10"))


def loop_failures(sweep, n):
    return [failure for failure in failures_at(sweep, f"N = {n}") if failure.what == "loop bench"]


def test_loop_points_known_garbled_failed_missing_and_wrong_n(tmp_path):
    sweep = n_sweep(copy_cases(tmp_path))
    assert sweep.loop[12]["figures"]["settled_ns"] == 152.0
    assert sweep.loop[12]["cpu"] == 12.5
    assert sweep.loop[10]["figures"]["spur_dbc"] == -30.5
    assert not loop_failures(sweep, 12) and not loop_failures(sweep, 10)
    assert "not a number" in loop_failures(sweep, 14)[0].reason
    assert loop_failures(sweep, 16)[0].reason.startswith(
        "loop bench failed: the settling run did not settle; no settled_ns, offset_ps")
    assert "missing" in loop_failures(sweep, 18)[0].reason
    assert loop_failures(sweep, 20)[0].reason == "the run is at N = 10"
    lines = sweeps.n_tables(sweep)
    assert line_of(lines, "| spur_dbc ") == ("| spur_dbc | at most -35 dBc | **-30.5** | not in the run "
                                             "| not in the run | not in the run | not in the run | failed |")
    assert line_of(lines, "| settled_ns ").startswith("| settled_ns | at most 400 ns | 144 | 152 | failed |")
    assert line_of(lines, "| CPU-minutes ").endswith("| 40.2 | 12.5 | not logged | 13.0 | not logged | not logged |")


def test_model_from_the_temperature_sweep_at_25_degrees(tmp_path):
    root = copy_cases(tmp_path)
    model = root / "n" / "model" / "spec"
    (model / "model" / "tt").rename(model / "model" / "tt_temp_25.0")
    values = model / "values.csv"
    values.write_text(values.read_text().replace(",tt,", ",tt temp=25.0,"))
    sweep = n_sweep(root)
    assert sweep.model[18]["lock"] == (1084.0, "5")
    assert not [failure for failure in sweep.failures if failure.what.startswith("model")
                and failure.point != "N = 14"]


def test_two_typical_model_runs_fail(tmp_path):
    root = copy_cases(tmp_path)
    model = root / "n" / "model" / "spec" / "model"
    shutil.copytree(model / "tt", model / "tt_temp_25.0")
    sweep = n_sweep(root)
    assert any("2 runs of the model bench" in failure.reason for failure in sweep.failures)
    assert all(point.get("model") is None for point in sweep.model.values())


def test_row_missed_at_every_point_says_so(tmp_path):
    root = copy_cases(tmp_path)
    values = root / "temp" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("95.21", "5.21"))
    lines = sweeps.temp_tables(temp_sweep(root), TEMPS)
    assert line_of(lines, "| band_overlap ").endswith("| **5.21** | **4.5** | missed at every point |")
