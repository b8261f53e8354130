# ============================================================================
# test_osc_bands.py      band figures of the oscillator bench
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import osc  # noqa: E402
from bausel.measure import MeasurementError  # noqa: E402


# ----------------------------------------------------------------------------
# Band extremes and gain
# ----------------------------------------------------------------------------

def test_band_figures_known_band():
    f_low, f_high, ratio = osc.band_figures(4e9, 2e9, 0.2)
    assert (f_low, f_high) == (2e9, 4e9)
    assert ratio == pytest.approx((2e9 / 0.2) / 3e9, rel=1e-12)


def test_band_figures_either_end_order():
    assert osc.band_figures(2e9, 4e9, 0.2) == osc.band_figures(4e9, 2e9, 0.2)


@pytest.mark.parametrize("ends", [(np.nan, 4e9, 0.2), (2e9, 4e9, 0.0), (-2e9, 4e9, 0.2),
                                  (2e9, None, 0.2)])
def test_band_figures_garbled(ends):
    with pytest.raises((MeasurementError, TypeError)):
        osc.band_figures(*ends)

# ----------------------------------------------------------------------------
# Least overlap
# ----------------------------------------------------------------------------


def test_overlap_worst_last():
    bands = [(1.0, 2.0), (1.5, 3.0), (2.9, 4.0)]
    assert osc.least_overlap(bands) == pytest.approx(100 * 0.1 / 1.5)


def test_overlap_worst_first():
    bands = [(1.0, 2.0), (1.9, 3.0), (2.0, 4.0)]
    assert osc.least_overlap(bands) == pytest.approx(10.0)


def test_overlap_gap_is_negative():
    assert osc.least_overlap([(1.0, 2.0), (2.5, 3.0)]) == pytest.approx(-50.0)


@pytest.mark.parametrize("bands", [[(1.0, 2.0)], [], [(1.0, 2.0), (2.0, 1.5)],
                                   [(1.0, np.nan), (1.5, 3.0)], [(1.0, 2.0, 3.0)]])
def test_overlap_garbled(bands):
    with pytest.raises(MeasurementError):
        osc.least_overlap(bands)

# ----------------------------------------------------------------------------
# Copy of vco_cell without its band slices
# ----------------------------------------------------------------------------

CELL = """* made-up cell
.subckt cell inp inn outp outn vbp vbn band0 band1 band2 vdd vss
NMIN_B outp inn cs_b vss nmos_lvt l=20n nfin=4
NMT_B cs_b vbn vss vss nmos_lvt l=20n nfin=4
NMLD_B outp outp vdd vdd pmos_lvt l=20n
+ nfin=4
NMBP0 band0b band0 vdd vdd pmos_lvt l=20n nfin=2
NMSP_1 top_1 band0b vdd vdd pmos_lvt l=20n nfin=4
NMLD_1 outp outp top_1 vdd pmos_lvt l=20n nfin=1
NMSN_1 cs_1 band0 tl_1 vss nmos_lvt l=20n nfin=4
NMIN_1 outp inn cs_1 vss nmos_lvt l=20n nfin=1
NMT_1_1 tl_1 vbn t_1_1 vss nmos_lvt l=20n nfin=1
NMT_1_2 t_1_1 vbn vss vss nmos_lvt l=20n nfin=1
CW1 outp vss {cwire}
CW2 top_1 vss {cwire}
CW3 band0b vss {cwire}
.ends cell
"""


def test_without_slices_keeps_the_base():
    text, removed = osc.without_slices(CELL, name="cell", copy="base")
    lines = text.splitlines()
    assert lines[0] == ".subckt base inp inn outp outn vbp vbn band0 band1 band2 vdd vss"
    assert lines[-1] == ".ends base"
    assert [line.split()[0] for line in lines[1:-1]] == ["NMIN_B", "NMT_B", "NMLD_B", "CW1"]
    assert "nfin=4" in lines[3]
    assert removed == 9


def test_without_slices_garbled():
    with pytest.raises(MeasurementError):
        osc.without_slices(CELL, name="vco_cell")
    with pytest.raises(MeasurementError):
        osc.without_slices(CELL.replace("band0", "bias0"), name="cell")
    with pytest.raises(MeasurementError):
        osc.without_slices(CELL.replace("CW3", "XU3 band0b vss cap\nCW3"), name="cell")

# ----------------------------------------------------------------------------
# DC gain and swing
# ----------------------------------------------------------------------------


def transfer(gain, limit, centre=0.55, span=0.35, points=201):
    vin = np.linspace(centre - span, centre + span, points)
    return vin, limit * np.tanh(gain * (vin - centre) / limit)


def test_gain_and_swing_known_stage():
    vin, vod = transfer(6.0, 0.34)
    gain, swing = osc.gain_and_swing(vin, vod, 0.55, 0.15)
    assert gain == pytest.approx(6.0, rel=0.01)
    assert swing == pytest.approx(0.34 * np.tanh(6.0 * 0.15 / 0.34), rel=1e-3)


def test_gain_and_swing_half_gain_and_inverted():
    vin, vod = transfer(3.0, 0.34)
    assert osc.gain_and_swing(vin, vod, 0.55, 0.15)[0] == pytest.approx(3.0, rel=0.01)
    gain, swing = osc.gain_and_swing(vin, -vod, 0.55, 0.15)
    assert gain < 0 and swing < 0


@pytest.mark.parametrize("change", ["short", "nan", "falling", "reach"])
def test_gain_and_swing_garbled(change):
    vin, vod = transfer(6.0, 0.34)
    centre, reach = 0.55, 0.15
    if change == "short":
        vin, vod = vin[:3], vod[:3]
    elif change == "nan":
        vod[10] = np.nan
    elif change == "falling":
        vin = vin[::-1]
    else:
        reach = 0.5
    with pytest.raises(MeasurementError):
        osc.gain_and_swing(vin, vod, centre, reach)

# ----------------------------------------------------------------------------
# Run plans
# ----------------------------------------------------------------------------


def test_run_plan_steps_and_stops():
    step, stop = osc.run_plan(200e-12)
    assert step == pytest.approx(3.1e-12)
    assert stop == pytest.approx(0.3e-9 + 4 * 200e-12)
    assert osc.run_plan(201.1e-12)[1] == pytest.approx(1.105e-9)
    assert f"{osc.run_plan(207.3e-12)[1]:.6e}" == "1.130000e-09"
    assert osc.run_plan(100e-12)[0] == pytest.approx(2e-12)
    assert osc.run_plan(2e-9) == pytest.approx((5e-12, 8e-9))


def test_interpolate_between_outer_bands():
    frequency = {(0, "lo"): 2e9, (7, "lo"): 9e9, (0, "hi"): 1e9, (7, "hi"): 0.3e9}
    assert osc.interpolate(frequency, 3, "lo") == pytest.approx(5e9)
    assert osc.interpolate(frequency, 7, "hi") == pytest.approx(0.3e9)
    assert osc.interpolate(frequency, 0, "hi") == pytest.approx(1e9)


def fake_run(period, stop):
    t = np.arange(0, stop, period / 100)
    outp = np.sin(2 * np.pi * t / period)
    flat = np.full_like(t, 0.3)
    columns = [t, outp, -outp, flat, flat, -np.full_like(t, 1e-3), -np.full_like(t, 1e-4)]
    edges = np.arange(0, stop, period)
    both = np.sort(np.concatenate((edges, edges + period / 2)))
    both = both[both < stop]
    return columns, edges[edges >= osc.SETTLE], (2 * (both[-1] - both[-2]) if both.size >= 2
                                                 else None)


@pytest.mark.parametrize("period, guess, runs", [(0.5e-9, 2e9, 1), (0.5e-9, 8e9, 2),
                                                  (0.5e-9, 0.5e9, 1), (0.5e-9, 20e9, 2),
                                                  (0.2e-9, 2e9, 2), (0.2e-9, 5e9, 1)])
def test_measure_point_repeats_a_short_or_coarse_run(monkeypatch, period, guess, runs):
    calls = []

    def simulate(corner, name, band, vctl, step, stop, extra):
        calls.append((step, stop))
        columns, edges, seen = fake_run(period, stop)
        return None, columns, edges, seen

    monkeypatch.setattr(osc, "simulate", simulate)
    corner = type("Corner", (), {"vdd": 0.7})()
    result = osc.measure_point(corner, "b0_lo", 0, 0.25, guess)
    assert result["f"] == pytest.approx(1 / period, rel=1e-6)
    assert len(calls) == runs
    if runs == 2:
        assert calls[-1] == pytest.approx(osc.run_plan(period))


def test_measure_point_fails_without_edges(monkeypatch):
    monkeypatch.setattr(osc, "simulate", lambda *args: (type("R", (), {"workdir": "x"})(),
                                                        None, np.array([]), None))
    with pytest.raises(osc.spice.SimulationError):
        osc.measure_point(type("Corner", (), {"vdd": 0.7})(), "b0_lo", 0, 0.25, 2e9)

# ----------------------------------------------------------------------------
# Tables printed by ngspice
# ----------------------------------------------------------------------------

TABLE = """                          * vco_cell DC transfer
                          DC transfer characteristic  Sun Dec 20 22:45:23  2026
------------------------------------------------------------------------
Index   v-sweep         v(outp)         v(outn)
------------------------------------------------------------------------
0\t1.000000e-01\t6.000000e-01\t3.000000e-01\t
1\t2.000000e-01\t5.000000e-01\t4.000000e-01\t
2\t3.000000e-01\t4.000000e-01\t5.000000e-01\t
"""


def test_read_table_known_columns(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(TABLE)
    vin, outn = osc.read_table(path, ["v-sweep", "v(outn)"])
    assert vin == pytest.approx([0.1, 0.2, 0.3])
    assert outn == pytest.approx([0.3, 0.4, 0.5])


@pytest.mark.parametrize("text", [
    "",
    TABLE.replace("5.000000e-01\t4.000000e-01", "5.000000e-01"),
    TABLE.replace("4.000000e-01\t5.000000e-01", "4.0e-01\tnot"),
    TABLE.split("0\t1.0")[0],
])
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "dc.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        osc.read_table(path, ["v-sweep", "v(outp)"])


def test_read_table_missing_file_or_column(tmp_path):
    with pytest.raises(MeasurementError):
        osc.read_table(tmp_path / "none.txt", ["v-sweep"])
    path = tmp_path / "dc.txt"
    path.write_text(TABLE)
    with pytest.raises(MeasurementError):
        osc.read_table(path, ["v(inp)"])

# ----------------------------------------------------------------------------
# Losses against the copy without slices
# ----------------------------------------------------------------------------


def test_losses_known_shares():
    assert osc.losses((4.0, 0.25), (5.0, 0.5)) == pytest.approx((20.0, 50.0))
    assert osc.losses((5.0, 0.5), (4.0, 0.25)) == pytest.approx((-25.0, -100.0))
    assert osc.losses((6.0, 0.3), (6.0, 0.3)) == pytest.approx((0.0, 0.0))


@pytest.mark.parametrize("cell, base", [((4.0, 0.25), (0.0, 0.5)), ((4.0, 0.25), (5.0, -0.5)),
                                        ((np.nan, 0.25), (5.0, 0.5)), ((4.0,), (5.0, 0.5))])
def test_losses_garbled(cell, base):
    with pytest.raises(MeasurementError):
        osc.losses(cell, base)
