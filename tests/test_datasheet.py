# ============================================================================
# test_datasheet.py      datasheet table from a signoff run
# ============================================================================

import shutil
from pathlib import Path

import pytest

from bausel import datasheet
from bausel.datasheet import DatasheetError, Row, judge, worst

CASES = Path(__file__).parent / "cases" / "datasheet"
NAME  = "test run on commit 0000000"


def copy_case(tmp_path):
    root = tmp_path / "case"
    shutil.copytree(CASES, root)
    return root


def load(root):
    lines = datasheet.load(root / "run", root / "config.toml", root / "pending", root)
    return {line.row.name: line for line in lines}


def row(low=None, high=None, corners=("tt", "ss", "ff")):
    return Row(name="r", figure="model.x", about="r", low=low, high=high, unit="",
               corners=corners, stretch=False)

# ============================================================================
# Rows of the case run
# ============================================================================


def test_row_at_three_corners():
    line = load(CASES)["bandwidth"]
    assert line.cells == {"tt": "10.36", "ss": "10.99", "ff": "10.39"}
    assert line.status == "met"
    assert line.limit == "10 to 17 MHz"
    assert (line.label, line.run) == ("model", "model bench")


def test_row_at_tt_alone_reads_other_corners_from_logs():
    line = load(CASES)["jitter"]
    assert line.cells == {"tt": "3.231", "ss": "3.47 †", "ff": "not run"}
    assert line.status == "met"
    assert line.limit == "at most 4 ps at tt"
    assert line.label == "model, estimate"


def test_row_with_no_value_is_pending():
    line = load(CASES)["spread"]
    assert line.cells == {corner: "not measured" for corner in ("tt", "ss", "ff")}
    assert line.status == "not measured, pending"


def test_missed_own_row_keeps_sign():
    line = load(CASES)["push"]
    assert line.cells == {"tt": "-0.5277", "ss": "-0.6087", "ff": "0.3484"}
    assert line.status == "missed, pending"
    assert line.limit == "-0.06 to 0.06 GHz/V"


def test_labels_of_loop_and_logic():
    lines = load(CASES)
    assert (lines["lock"].label, lines["lock"].run) == ("behavioural", "loop bench, settling run")
    logic = lines["logic_bench"]
    assert logic.cells == {"tt": "0", "ss": "—", "ff": "—"}
    assert logic.limit == "at most 0"
    assert logic.label == "logic"


def test_config_order_puts_locked_rows_first():
    names = list(load(CASES))
    assert names == ["bandwidth", "jitter", "spread", "lock", "logic_bench", "push", "cold"]

def test_crossing_row_stands_in_its_corner_alone():
    line = load(CASES)["cold"]
    assert line.cells == {"tt": "—", "ss": "16.07", "ff": "—"}
    assert line.status == "met"
    assert line.limit == "10 to 17 MHz at ss with temp = -40"


def test_crossing_row_takes_only_its_own_place():
    cold = Row(name="cold", figure="model.x", about="cold", low=10, high=17, unit="MHz",
               corners=("ss",), stretch=False, at=(("temp", (-40.0,)),))
    assert cold.place("ss temp=-40.0") == "ss"
    assert cold.place("ss temp=-40") == "ss"
    for where in ("ss", "ss temp=25.0", "tt temp=-40.0", "ss vdd=0.665", "ss temp=-40.0 vdd=0.665",
                  "ss temp=cold"):
        assert cold.place(where) is None


def test_garbled_crossing_in_config_fails(tmp_path):
    root = copy_case(tmp_path)
    path = root / "config.toml"
    path.write_text(path.read_text().replace("at      = {temp = [-40]}", 'at      = {temp = ["cold"]}'))
    fails(root, "garbled at")


@pytest.mark.parametrize("where", ["ss", "ss temp=25.0", "ff temp=-40.0"])
def test_crossing_value_elsewhere_fails(tmp_path, where):
    root = copy_case(tmp_path)
    path = root / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("cold,ss temp=-40.0,", f"cold,{where},"))
    fails(root, "unknown corner")

# ============================================================================
# Worst figure and verdict
# ============================================================================


def test_worst_of_a_max_row_in_both_orders():
    limit = row(high=4)
    assert worst(limit, [("tt", 1.0), ("ss", 3.0)]) == ("ss", 3.0)
    assert worst(limit, [("ss", 3.0), ("tt", 1.0)]) == ("ss", 3.0)


def test_worst_of_a_min_row_in_both_orders():
    limit = row(low=10)
    assert worst(limit, [("tt", 12.0), ("ss", 11.0)]) == ("ss", 11.0)
    assert worst(limit, [("ss", 11.0), ("tt", 12.0)]) == ("ss", 11.0)


def test_worst_of_a_window_row_in_both_orders():
    limit = row(low=10, high=17)
    assert worst(limit, [("tt", 10.2), ("ss", 16.5)]) == ("tt", 10.2)
    assert worst(limit, [("ss", 16.5), ("tt", 10.2)]) == ("tt", 10.2)
    assert worst(limit, [("tt", 10.9), ("ss", 16.5)]) == ("ss", 16.5)


def test_one_corner_out_misses_whichever_it_is():
    limit = row(low=-0.06, high=0.06)
    first = {("r", "tt"): 0.1, ("r", "ss"): 0.0, ("r", "ff"): 0.01}
    last = {("r", "tt"): 0.0, ("r", "ss"): 0.01, ("r", "ff"): -0.1}
    assert judge(limit, first) == ("missed", ("tt", 0.1))
    assert judge(limit, last) == ("missed", ("ff", -0.1))


def test_missing_judged_corner_is_not_met():
    limit = row(high=4)
    assert judge(limit, {("r", "tt"): 1.0, ("r", "ff"): 2.0})[0] == "not measured at ss"
    assert judge(limit, {}) == ("not measured", None)


def test_figure_text():
    assert datasheet.figure_text(10.362) == "10.36"
    assert datasheet.figure_text(1088.0) == "1088"
    assert datasheet.figure_text(-0.6087) == "-0.6087"
    assert datasheet.figure_text(-0.0) == "0"

# ============================================================================
# Document and command line
# ============================================================================


def test_writes_between_markers_and_keeps_the_rest(tmp_path):
    root = copy_case(tmp_path)
    doc = root / "doc.md"
    argv = ["--run", str(root / "run"), "--run-name", NAME, "--config", str(root / "config.toml"),
            "--pending", str(root / "pending"), "--root", str(root), "--doc", str(doc)]
    assert datasheet.main(argv) == 0
    text = doc.read_text()
    assert "old table" not in text
    assert text.startswith("# Case datasheet\n")
    assert text.rstrip().endswith("Text after the table.")
    assert f"generated by {datasheet.GENERATOR} from the {NAME}" in " ".join(text.split())
    assert "| bandwidth | Closed-loop bandwidth | 10 to 17 MHz | 10.36 | 10.99 | 10.39 | met |" in text
    assert "the bench left no folder there" in " ".join(text.split())

    assert datasheet.main(argv) == 0
    assert doc.read_text() == text


def test_readme_table_is_the_datasheet_table(tmp_path, capsys):
    root = copy_case(tmp_path)
    argv = ["--run", str(root / "run"), "--run-name", NAME, "--config", str(root / "config.toml"),
            "--pending", str(root / "pending"), "--root", str(root), "--doc", str(root / "doc.md"),
            "--readme"]
    assert datasheet.main(argv) == 0
    printed = capsys.readouterr().out
    table = [line for line in printed.splitlines() if line.startswith("|")]
    doc = [line for line in (root / "doc.md").read_text().splitlines() if line.startswith("|")]
    assert table == doc
    assert len(table) == 2 + 7


def test_build_folder_layout(tmp_path):
    root = copy_case(tmp_path)
    build = tmp_path / "build" / "signoff" / "case"
    shutil.copytree(root / "run" / "spec", build / "spec")
    lines = datasheet.load(build, root / "config.toml", root / "pending", root)
    assert [line.cells["ss"] for line in lines if line.row.name == "jitter"] == ["3.47 †"]

# ============================================================================
# Missing and garbled input
# ============================================================================


def fails(root, match):
    with pytest.raises(DatasheetError, match=match):
        load(root)


def test_missing_values_fails(tmp_path):
    root = copy_case(tmp_path)
    (root / "run" / "spec" / "values.csv").unlink()
    fails(root, "no values.csv")


def test_missing_table_fails(tmp_path):
    root = copy_case(tmp_path)
    (root / "run" / "spec" / "table.md").unlink()
    fails(root, "table.md: missing")


def test_missing_pending_fails(tmp_path):
    root = copy_case(tmp_path)
    (root / "pending").unlink()
    fails(root, "pending: missing")


def test_garbled_value_fails(tmp_path):
    root = copy_case(tmp_path)
    path = root / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("10.99", "10,99"))
    fails(root, "fields")
    path.write_text(path.read_text().replace("10,99", "ten"))
    fails(root, "not a number")


def test_garbled_header_fails(tmp_path):
    root = copy_case(tmp_path)
    path = root / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("row,where", "row,corner"))
    fails(root, "header")


def test_unknown_row_or_unit_fails(tmp_path):
    root = copy_case(tmp_path)
    path = root / "run" / "spec" / "values.csv"
    original = path.read_text()
    path.write_text(original + "nosuchrow,tt,1.0,ps,schematic\n")
    fails(root, "unknown row")
    path.write_text(original.replace("3.231,ps", "3.231,ns"))
    fails(root, "unit")


def test_table_that_disagrees_fails(tmp_path):
    root = copy_case(tmp_path)
    path = root / "run" / "spec" / "table.md"
    original = path.read_text()
    path.write_text(original.replace("| 0.3484 | missed on the schematic |", "| 0.3484 | met |"))
    fails(root, "push: missed by its values")
    path.write_text(original.replace("| 156 | ns | ff |", "| 144 | ns | tt |"))
    fails(root, "lock: worst 156")


def test_garbled_table_row_fails(tmp_path):
    root = copy_case(tmp_path)
    path = root / "run" / "spec" / "table.md"
    path.write_text(path.read_text().replace("| met on the schematic |\n", "\n", 1))
    fails(root, "not a table row")


def test_garbled_log_figure_fails(tmp_path):
    root = copy_case(tmp_path)
    log = root / "run" / "spec" / "model" / "ss" / "command.log"
    log.write_text(log.read_text().replace("rj_ps = 3.47", "rj_ps = nan"))
    fails(root, "not a finite number")
    log.write_text("rj_ps = 3.47\nrj_ps = 3.5\n")
    fails(root, "printed 2 different values")


def test_log_that_stops_early_reads_not_printed(tmp_path):
    root = copy_case(tmp_path)
    log = root / "run" / "spec" / "model" / "ss" / "command.log"
    log.write_text("cpu model bench: 700.0 s\n")
    assert load(root)["jitter"].cells["ss"] == "not printed"
    log.unlink()
    fails(root, "command.log: missing")


def test_doc_without_markers_fails(tmp_path):
    root = copy_case(tmp_path)
    doc = root / "doc.md"
    doc.write_text("# Case datasheet\n")
    with pytest.raises(DatasheetError, match="exactly one"):
        datasheet.write_doc(doc, "table")


def test_command_line_reports_failure(tmp_path, capsys):
    root = copy_case(tmp_path)
    (root / "run" / "spec" / "values.csv").unlink()
    argv = ["--run", str(root / "run"), "--run-name", NAME, "--config", str(root / "config.toml"),
            "--pending", str(root / "pending"), "--root", str(root), "--readme"]
    assert datasheet.main(argv) == 1
    assert "datasheet:" in capsys.readouterr().err
