# ============================================================================
# test_wirestudy.py      wire-load study table and margins
# ============================================================================

import shutil
from pathlib import Path

import pytest

from bausel import wirestudy
from bausel.wirestudy import Limit, StudyError, margin, read_limits, read_values

CASES = Path(__file__).parent / "cases" / "wire"


def study_tree(tmp_path):
    """Lay the case files out as signoff sim --out leaves them."""
    root = tmp_path / "wire"
    for values in CASES.glob("*fF/*/values.csv"):
        run = values.parent
        bench, corner = run.name.split("_")
        folder = root / run.parent.name / run.name
        logs = folder / "spec" / bench / (corner if run.parent.name == "0.15fF" else f"{corner}_cwire_3e-16")
        logs.mkdir(parents=True)
        shutil.copy(values, folder / "spec" / "values.csv")
        shutil.copy(run / "command.log", logs / "command.log")
    doc = tmp_path / "doc.md"
    shutil.copy(CASES / "doc.md", doc)
    return root, doc


def run_study(tmp_path, root, doc):
    argv = ["--runs", str(root), "--limits", str(CASES / "limits.toml"), "--doc", str(doc)]
    return wirestudy.main(argv)


def study(root):
    return wirestudy.load_study(root, read_limits(CASES / "limits.toml"),
                                benches=("osc", "model"), corners=("tt", "ss"))


def line_of(text, start):
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert len(found) == 1, start
    return found[0]

# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------


def limit(low=None, high=None, unit="GHz"):
    return Limit("row", "osc.figure", low, high, unit, ("tt",), False)


def test_upper_limit_margin_is_share_below_it():
    assert margin(limit(high=2.5), 1.5) == (pytest.approx(0.4), True)
    assert margin(limit(high=2.5), 3.0) == (pytest.approx(-0.2), True)


def test_lower_limit_margin_is_share_above_it():
    assert margin(limit(low=5.0), 6.0) == (pytest.approx(0.2), True)
    assert margin(limit(low=5.0), 4.0) == (pytest.approx(-0.2), True)


def test_two_sided_limit_takes_the_nearer_side_in_both_orders():
    assert margin(limit(low=10, high=17), 16.0) == (pytest.approx(1 / 17), True)
    assert margin(limit(low=10, high=17), 11.0) == (pytest.approx(0.1), True)


def test_negative_limit_share_keeps_its_sign():
    assert margin(limit(high=-35, unit="dBc"), -50.0) == (pytest.approx(15 / 35), True)
    assert margin(limit(high=-35, unit="dBc"), -30.0) == (pytest.approx(-5 / 35), True)


def test_zero_limit_gives_distance_not_share():
    assert margin(limit(high=0, unit=""), 0.0) == (0.0, False)
    assert margin(limit(high=0, unit=""), 2.0) == (-2.0, False)


def test_limits_of_the_project_read_with_min_and_max_in_place():
    limits = {item.row: item for item in read_limits(CASES / "limits.toml")}
    assert (limits["range_low"].low, limits["range_low"].high) == (None, 2.5)
    assert (limits["range_high"].low, limits["range_high"].high) == (5.0, None)
    assert limits["jitter"].corners == ("tt",)
    assert limits["range_low"].corners == ("tt", "ss")

# ----------------------------------------------------------------------------
# Whole table
# ----------------------------------------------------------------------------


def test_table_has_each_load_in_its_own_column(tmp_path):
    root, doc = study_tree(tmp_path)
    block = wirestudy.render(study(root))
    assert line_of(block, "| range_low | tt |") == (
        "| range_low | tt | at most 2.5 GHz | 0.762 | 0.7 | +69.5 % | +72.0 % | met |")
    assert line_of(block, "| range_high | ss |") == (
        "| range_high | ss | at least 5 GHz | 5.5 | 4.8 | +10.0 % | -4.0 % | broken |")
    assert line_of(block, "| bandwidth_n10 | tt |") == (
        "| bandwidth_n10 | tt | 10 to 17 MHz | 16 | 11 | +5.9 % | +10.0 % | met |")
    assert line_of(block, "| bandwidth_n10 | ss |") == (
        "| bandwidth_n10 | ss | 10 to 17 MHz | 12 | 9 | +20.0 % | -10.0 % | broken |")


def test_row_limited_to_one_corner_is_not_listed_at_others(tmp_path):
    root, doc = study_tree(tmp_path)
    block = wirestudy.render(study(root))
    assert line_of(block, "| jitter | tt |").endswith("| +25.0 % | +12.5 % | met |")
    assert "| jitter | ss |" not in block


def test_ring_drop_and_gains(tmp_path):
    root, doc = study_tree(tmp_path)
    block = wirestudy.render(study(root))
    assert line_of(block, "| tt | 0.762, 0.7 GHz |") == (
        "| tt | 0.762, 0.7 GHz | 8, 7.2 GHz | +8.1 % | +10.0 % | +60.0 % | +69.5 % |")
    assert line_of(block, "| tt | model bench fit, N = 10 |") == (
        "| tt | model bench fit, N = 10 | -15, -14 | -6.7 % | 2, 2.2 | +10.0 % |")
    assert line_of(block, "| ss | model bench fit, N = 20 |") == (
        "| ss | model bench fit, N = 20 | -24, -22 | -8.3 % | 2.7, 2.8 | +3.7 % |")


def test_cpu_time_per_run_and_in_all(tmp_path):
    root, doc = study_tree(tmp_path)
    block = wirestudy.render(study(root))
    assert line_of(block, "| osc | tt |") == "| osc | tt | 2 | 3 |"
    assert line_of(block, "| total logged |") == "| total logged | | 23.5 | 27.5 |"
    assert "No run, figure or log line is missing." in block


def test_doc_keeps_text_outside_markers(tmp_path):
    root, doc = study_tree(tmp_path)
    wirestudy.write_doc(doc, wirestudy.render(study(root)))
    text = doc.read_text()
    assert text.startswith("# Study\n\nText before.\n\n" + wirestudy.BEGIN)
    assert text.endswith(wirestudy.END + "\n\nText after.\n")
    assert "old table" not in text
    assert "generated by model/bausel/wirestudy.py" in text

# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------


def test_full_bench_set_reports_every_absent_run(tmp_path):
    root, doc = study_tree(tmp_path)
    assert run_study(tmp_path, root, doc) == 1
    text = doc.read_text()
    assert "- 0.30 fF spe at tt: no run folder" in text
    assert "- 0.15 fF loop at ss: no run folder" in text


def test_missing_values_file_is_a_missing_item(tmp_path):
    root, doc = study_tree(tmp_path)
    (root / "0.30fF" / "osc_ss" / "spec" / "values.csv").unlink()
    block = wirestudy.render(study(root))
    assert "- 0.30 fF osc at ss:" in block and "values.csv: missing" in block
    assert line_of(block, "| range_high | ss |").endswith("| missing | +10.0 % | missing | missing |")


def test_garbled_value_is_a_missing_item(tmp_path):
    root, doc = study_tree(tmp_path)
    path = root / "0.15fF" / "model_tt" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("16.0", "16.O"))
    block = wirestudy.render(study(root))
    assert "is not a number" in block
    assert line_of(block, "| bandwidth_n10 | tt |").startswith("| bandwidth_n10 | tt | 10 to 17 MHz | missing |")


def test_empty_value_leaves_its_row_missing(tmp_path):
    root, doc = study_tree(tmp_path)
    path = root / "0.30fF" / "model_ss" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("9.0", ""))
    block = wirestudy.render(study(root))
    assert "- 0.30 fF model at ss: no figure for row bandwidth_n10" in block


def test_missing_cpu_line_is_a_missing_item(tmp_path):
    root, doc = study_tree(tmp_path)
    path = root / "0.15fF" / "osc_tt" / "spec" / "osc" / "tt" / "command.log"
    path.write_text("fmin_ghz = 1\n")
    block = wirestudy.render(study(root))
    assert "- 0.15 fF osc at tt: osc log: 0 CPU time lines, expected one" in block


def test_garbled_fit_line_is_a_missing_item(tmp_path):
    root, doc = study_tree(tmp_path)
    path = root / "0.30fF" / "model_tt" / "spec" / "model" / "tt_cwire_3e-16" / "command.log"
    path.write_text(path.read_text().replace('"20": -27e9', '"20": x'))
    block = wirestudy.render(study(root))
    assert "- 0.30 fF model at tt: model log: fit line unreadable" in block
    assert line_of(block, "| tt | model bench fit, N = 20 |").count("missing") == 4


@pytest.mark.parametrize("text", ["", "row,value\nrange_low,0.7\n", "row,where,value\nrange_low,xx,0.7\n",
                                  "row,where,value\nrange_low,tt\n", "row,where,value\n"])
def test_read_values_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(StudyError):
        read_values(path)


def test_read_values_refuses_a_missing_file(tmp_path):
    with pytest.raises(StudyError):
        read_values(tmp_path / "values.csv")


def test_doc_without_markers_fails(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text("# Study\n")
    with pytest.raises(StudyError):
        wirestudy.write_doc(doc, "table\n")


def test_loop_log_gains():
    kvco, kick = wirestudy.loop_gains((CASES / "loop_command.log").read_text())
    assert kvco == pytest.approx(-29.03e9)
    assert kick == pytest.approx(3.2084e13)
    with pytest.raises(StudyError):
        wirestudy.loop_gains("K_VCO -29.03 GHz/V\n")


def test_two_logs_for_one_corner_fail(tmp_path):
    root, doc = study_tree(tmp_path)
    extra = root / "0.15fF" / "osc_tt" / "spec" / "osc" / "tt_cwire_1e-16"
    extra.mkdir()
    (extra / "command.log").write_text("osc_cpu_s = 1.0\n")
    block = wirestudy.render(study(root))
    assert "- 0.15 fF osc at tt:" in block and "2 command logs for tt, expected one" in block


def test_missing_log_is_a_missing_item(tmp_path):
    root, doc = study_tree(tmp_path)
    (root / "0.30fF" / "osc_ss" / "spec" / "osc" / "ss_cwire_3e-16" / "command.log").unlink()
    block = wirestudy.render(study(root))
    assert "0 command logs for ss, expected one" in block


def test_stretch_row_is_missed_not_broken(tmp_path):
    root, doc = study_tree(tmp_path)
    values = root / "0.30fF" / "model_tt" / "spec" / "values.csv"
    values.write_text(values.read_text() + "jitter_stretch,tt cwire=3e-16,3.5,ps,schematic\n")
    limits = read_limits(CASES / "limits.toml") + [Limit("jitter_stretch", "model.rj_ps", None, 3.0, "ps",
                                                         ("tt",), True)]
    block = wirestudy.render(wirestudy.load_study(root, limits, benches=("osc", "model"), corners=("tt", "ss")))
    assert line_of(block, "| jitter_stretch | tt |").endswith("| missing | -16.7 % | missed (stretch) |")
    assert line_of(block, "| range_high | ss |").endswith("| broken |")


def test_failed_run_log_is_named(tmp_path):
    root, doc = study_tree(tmp_path)
    folder = root / "0.30fF" / "osc_ss"
    (folder / "spec" / "values.csv").unlink()
    (root / "0.30fF" / "osc_ss.failed.log").write_text("signoff sim exit status 2\n")
    block = wirestudy.render(study(root))
    assert "- 0.30 fF osc at ss: the run left no figures, see " in block


def test_run_filed_under_the_wrong_load_fails(tmp_path):
    root, doc = study_tree(tmp_path)
    base = root / "0.15fF" / "osc_tt" / "spec" / "values.csv"
    double = root / "0.30fF" / "osc_tt" / "spec" / "values.csv"
    base_text, double_text = base.read_text(), double.read_text()
    base.write_text(double_text)
    double.write_text(base_text)
    block = wirestudy.render(study(root))
    assert "is not a run at cwire = 1.5e-16 F" in block
    assert "is not a run at cwire = 3e-16 F" in block
    assert line_of(block, "| range_low | tt |").startswith("| range_low | tt | at most 2.5 GHz | missing | missing |")


def test_where_without_cwire_fails_when_a_load_is_asked(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nrange_low,tt,0.7\n")
    assert read_values(path) == {("range_low", "tt"): 0.7}
    with pytest.raises(StudyError):
        read_values(path, cwire=0.3e-15)
