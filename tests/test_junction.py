# ============================================================================
# test_junction.py       junction terms and drain capacitance
# ============================================================================

import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import junction  # noqa: E402
from bausel.measure import MeasurementError  # noqa: E402


def evaluated(text):
    return {name: eval(expression) for name, expression in
            re.findall(r"(\w+)=\{([^}]*)\}", text)}

# ----------------------------------------------------------------------------
# Terms from the symbols
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("symbol", ["nfet", "pfet"])
def test_terms_scale_with_fins(symbol):
    values = evaluated(junction.junction_terms(symbol, 12))
    assert set(values) == {"asej", "adej", "psej", "pdej"}
    assert values["adej"] == pytest.approx(12 * 27e-9 * 34e-9)
    assert values["asej"] == pytest.approx(values["adej"])
    assert values["pdej"] == pytest.approx(12 * 27e-9 + 2 * 34e-9)
    assert values["psej"] == pytest.approx(values["pdej"])


def test_terms_one_fin_against_twenty():
    one = evaluated(junction.junction_terms("nfet", 1))
    twenty = evaluated(junction.junction_terms("nfet", 20))
    assert twenty["adej"] == pytest.approx(20 * one["adej"])
    assert twenty["pdej"] - one["pdej"] == pytest.approx(19 * 27e-9)


def test_terms_missing_symbol(tmp_path, monkeypatch):
    monkeypatch.setattr(junction, "SYMBOLS", tmp_path)
    with pytest.raises(MeasurementError):
        junction.junction_terms("nfet", 4)


def test_terms_missing_one_term(tmp_path, monkeypatch):
    text = (junction.SYMBOLS / "nfet.sym").read_text()
    (tmp_path / "nfet.sym").write_text(re.sub(r"pdej=\\\{[^}]*\\\}", "", text))
    monkeypatch.setattr(junction, "SYMBOLS", tmp_path)
    with pytest.raises(MeasurementError, match="pdej"):
        junction.junction_terms("nfet", 4)


def test_terms_without_format(tmp_path, monkeypatch):
    (tmp_path / "nfet.sym").write_text("v {xschem version=3.4.6 file_version=1.2}\nK {}\n")
    monkeypatch.setattr(junction, "SYMBOLS", tmp_path)
    with pytest.raises(MeasurementError):
        junction.junction_terms("nfet", 4)


@pytest.mark.parametrize("nfin", [0, 2.5, -3])
def test_terms_bad_fin_count(nfin):
    with pytest.raises(MeasurementError):
        junction.junction_terms("nfet", nfin)

# ----------------------------------------------------------------------------
# Capacitance from the AC branch current
# ----------------------------------------------------------------------------


def test_capacitance_known_value():
    current = -2 * math.pi * 1e9 * 0.5e-15
    assert junction.capacitance(current, 1e9) == pytest.approx(0.5e-15, rel=1e-12)
    assert junction.capacitance(current, 2e9) == pytest.approx(0.25e-15, rel=1e-12)
    assert junction.capacitance(current, 1e9, amplitude=2.0) == pytest.approx(0.25e-15)


@pytest.mark.parametrize("current", [2 * math.pi * 1e9 * 0.5e-15, 0.0, math.nan, math.inf])
def test_capacitance_wrong_sign_or_garbled(current):
    with pytest.raises(MeasurementError):
        junction.capacitance(current, 1e9)
