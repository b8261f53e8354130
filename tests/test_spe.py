# ============================================================================
# test_spe.py            known-answer tests of the static phase error
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import spe                                                        # noqa: E402
import spe_sources                                                # noqa: E402
from bausel.measure import MeasurementError                      # noqa: E402
from bausel.mismatch import with_mismatch                         # noqa: E402
from bausel.staticphase import (balance_skew, charge_at, check_pulses, check_spread,  # noqa: E402
                                drain_devices, ids_sum, meter_charge, pulse_charge, static_error,
                                tail_currents, window_charge, window_mean, worst_magnitude)

PS = 1e-12
AC = 1e-18
UA = 1e-6

PUMP = """* two cells
.subckt pfd ref fb vdd vss
NMP1 sink_int ref vdd vdd pmos_lvt l=20n nfin=2
.ends
.subckt pump up vctl vbn vdd vss
NMN12A sink_int vbn mid vss nmos_lvt l=20n nfin=19 asej={ 19 * 27e-9 * 34e-9 }
+ pdej={ 19 * 27e-9 + 68e-9 }
NMN12B mid vbn vss vss nmos_lvt l=20n nfin=19
NMN13 vctl up sink_int vss nmos_slvt l=20n nfin=8
NMP12A source_int pref vdd vdd pmos_lvt l=20n nfin=3
NMP13A source_int trim vdd vdd pmos_lvt l=20n nfin=8
CW1 sink_int vss {cwire}
.ends
"""

# ----------------------------------------------------------------------------
# Charge over a window
# ----------------------------------------------------------------------------


def test_charge_of_a_current_pulse():
    t = np.linspace(0, 4e-9, 4001)
    current = np.where((t >= 1e-9) & (t < 1.04e-9), 10 * UA, 0.0)
    assert window_charge(t, current, 0.5e-9, 3.5e-9) == pytest.approx(10 * UA * 40 * PS, rel=0.03)
    assert window_charge(t, -current, 0.5e-9, 3.5e-9) == pytest.approx(-10 * UA * 40 * PS,
                                                                       rel=0.03)


def test_charge_window_ends_are_interpolated():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    current = np.full(4, 2 * UA)
    assert window_charge(t, current, 0.25e-9, 2.75e-9) == pytest.approx(2 * UA * 2.5e-9)


def test_meter_charge_is_the_change_of_level():
    t = np.linspace(0, 8e-9, 801)
    level = 3e6 * t + 0.1
    scale = 1e-15
    assert meter_charge(t, level, scale, 2e-9, 6e-9) == pytest.approx(scale * 3e6 * 4e-9)
    assert meter_charge(t, -level, scale, 2e-9, 6e-9) == pytest.approx(-scale * 3e6 * 4e-9)


def test_pulse_charge_leaves_out_the_steady_current():
    # -150 nA of leakage all cycle and a 70 aC pulse at 4.5 ns
    t = np.linspace(0, 8e-9, 8001)
    charge = -150e-9 * t + np.where(t >= 4.5e-9, 70 * AC, 0.0)
    scale = 1e-15
    pulse, steady = pulse_charge(t, charge / scale, scale, (3e-9, 7e-9), (3e-9, 4.4e-9))
    assert steady == pytest.approx(-150e-9)
    assert pulse == pytest.approx(70 * AC, rel=1e-3)
    pulse, steady = pulse_charge(t, -charge / scale, scale, (3e-9, 7e-9), (3e-9, 4.4e-9))
    assert (pulse, steady) == (pytest.approx(-70 * AC, rel=1e-3), pytest.approx(150e-9))


def test_pulse_charge_needs_its_quiet_span_in_the_data():
    t = np.linspace(0, 8e-9, 801)
    with pytest.raises(MeasurementError):
        pulse_charge(t, t, 1e-15, (3e-9, 7e-9), (7e-9, 9e-9))


def test_window_mean_of_a_level():
    t = np.linspace(0, 8e-9, 81)
    assert window_mean(t, np.full(81, -9.5 * UA), 1e-9, 7e-9) == pytest.approx(-9.5 * UA)


@pytest.mark.parametrize("t, values, start, stop", [
    (np.linspace(0, 1e-9, 11), np.full(11, np.nan), 0.2e-9, 0.8e-9),
    (np.linspace(0, 1e-9, 11), np.ones(10), 0.2e-9, 0.8e-9),
    (np.linspace(0, 1e-9, 11), np.ones(11), 0.2e-9, 1.8e-9),
    (np.linspace(0, 1e-9, 11), np.ones(11), 0.8e-9, 0.2e-9),
    (np.linspace(0, 1e-9, 11)[::-1], np.ones(11), 0.2e-9, 0.8e-9),
    ([], [], 0.2e-9, 0.8e-9),
    ("garbled", "input", 0.2e-9, 0.8e-9),
])
def test_bad_waveforms_fail(t, values, start, stop):
    with pytest.raises(MeasurementError):
        window_charge(t, values, start, stop)
    with pytest.raises(MeasurementError):
        meter_charge(t, values, 1e-15, start, stop)


def test_meter_needs_a_positive_scale():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        meter_charge(t, t, 0.0, 0.2e-9, 0.8e-9)

# ----------------------------------------------------------------------------
# Pulses and tail currents
# ----------------------------------------------------------------------------


def pulses(starts, width=40 * PS, vdd=0.7):
    t = np.linspace(0, 8e-9, 8001)
    level = np.zeros_like(t)
    for start in starts:
        level[(t >= start) & (t < start + width)] = vdd
    return t, level


def test_one_pulse_each_passes():
    t, up = pulses([0.5e-9, 4.5e-9])
    _, dn = pulses([0.501e-9, 4.502e-9])
    check_pulses(t, up, dn, 0.35, 3e-9, 7e-9)


@pytest.mark.parametrize("dn_starts", [[0.5e-9], [0.5e-9, 4.5e-9, 5.5e-9]])
def test_missing_or_extra_pulse_fails(dn_starts):
    t, up = pulses([0.5e-9, 4.5e-9])
    _, dn = pulses(dn_starts)
    with pytest.raises(MeasurementError):
        check_pulses(t, up, dn, 0.35, 3e-9, 7e-9)
    with pytest.raises(MeasurementError):
        check_pulses(t, dn, up, 0.35, 3e-9, 7e-9)


def test_tail_currents_take_magnitudes():
    assert tail_currents(9.8 * UA, -10.3 * UA) == (9.8 * UA, 10.3 * UA)


@pytest.mark.parametrize("sink, source", [(-9.8e-6, 10.3e-6), (9.8e-6, 10.3e-6), (0.0, -1e-5),
                                          (None, -1e-5), (float("nan"), -1e-5)])
def test_tail_currents_of_wrong_sign_or_missing_fail(sink, source):
    with pytest.raises(MeasurementError):
        tail_currents(sink, source)


def test_drain_devices_of_the_pump_only():
    assert drain_devices(PUMP, "pump", "sink_int") == ["nmn12a"]
    assert drain_devices(PUMP, "pump", "source_int") == ["nmp12a", "nmp13a"]
    assert ids_sum("xpump", ["nmp12a", "nmp13a"]) == \
        "@n.xpump.nmp12a[ids] + @n.xpump.nmp13a[ids]"


@pytest.mark.parametrize("cell, node", [("pump", "sink_prop"), ("biasgen", "sink_int")])
def test_drain_devices_missing_fails(cell, node):
    with pytest.raises(MeasurementError):
        drain_devices(PUMP, cell, node)
    with pytest.raises(MeasurementError):
        ids_sum("xpump", [])

# ----------------------------------------------------------------------------
# Zero-charge skew
# ----------------------------------------------------------------------------


def test_net_charge_into_vctl_needs_a_wider_up():
    # 10 aC too much into vctl, up 10 uA and dn 5 uA: ref must come 1 ps after fb
    assert balance_skew(10 * AC, 10 * UA, 5 * UA) == pytest.approx(-1 * PS)
    assert balance_skew(10 * AC, 5 * UA, 10 * UA) == pytest.approx(-2 * PS)


def test_net_charge_out_of_vctl_needs_a_wider_dn():
    assert balance_skew(-10 * AC, 10 * UA, 5 * UA) == pytest.approx(2 * PS)
    assert balance_skew(-10 * AC, 5 * UA, 10 * UA) == pytest.approx(1 * PS)


@pytest.mark.parametrize("charge", [13 * AC, -7 * AC, 0.0])
def test_charge_is_zero_at_the_balance_skew(charge):
    skew = balance_skew(charge, 9 * UA, 11 * UA)
    assert charge_at(charge, 9 * UA, 11 * UA, skew) == pytest.approx(0.0, abs=1e-24)


@pytest.mark.parametrize("args", [(None, 1e-5, 1e-5), ("x", 1e-5, 1e-5), (1e-17, 0.0, 1e-5),
                                  (1e-17, 1e-5, -1e-5), (float("inf"), 1e-5, 1e-5)])
def test_balance_skew_of_bad_input_fails(args):
    with pytest.raises(MeasurementError):
        balance_skew(*args)

# ----------------------------------------------------------------------------
# Static phase error
# ----------------------------------------------------------------------------


def test_error_adds_half_the_proportional_kick():
    # 40 aC into vbp at zero skew, a 1 ps skew widens dn (20 uA): 60 aC, which
    # kicks the output 3e13 * 60e-18 cycles late, 0.36 ps at 5 GHz
    figures = static_error(1 * PS, 40 * AC, 40 * UA, 20 * UA, 3e13, 5e9)
    assert figures["prop_charge"] == pytest.approx(60 * AC)
    assert figures["kick"] == pytest.approx(-0.36 * PS)
    assert figures["error"] == pytest.approx(0.82 * PS)
    assert figures["prop_net"] == pytest.approx(3 * PS)


def test_error_of_a_net_up_pulse_leads():
    figures = static_error(-1 * PS, -20 * AC, 40 * UA, 20 * UA, 3e13, 2.5e9)
    assert figures["prop_charge"] == pytest.approx(-60 * AC)
    assert figures["kick"] == pytest.approx(0.72 * PS)
    assert figures["error"] == pytest.approx(-0.64 * PS)
    assert figures["prop_net"] == pytest.approx(-1.5 * PS)


def test_error_without_proportional_charge_is_the_skew():
    figures = static_error(-2.5 * PS, 100 * AC, 40 * UA, 40 * UA, 3e13, 5e9)
    assert figures["prop_charge"] == pytest.approx(0.0, abs=1e-24)
    assert figures["error"] == pytest.approx(-2.5 * PS)


@pytest.mark.parametrize("args", [(None, 0, 1e-5, 1e-5, 3e13, 5e9),
                                  (1e-12, 0, 1e-5, 1e-5, float("nan"), 5e9),
                                  (1e-12, 0, 1e-5, 1e-5, 3e13, 0.0)])
def test_error_of_bad_input_fails(args):
    with pytest.raises(MeasurementError):
        static_error(*args)

# ----------------------------------------------------------------------------
# Worst over seeds
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("values, worst", [([1.0, -3.0, 2.0], -3.0), ([-3.0, 2.0, 1.0], -3.0),
                                           ([2.0, 1.0, -3.0], -3.0), ([0.5, -0.2], 0.5),
                                           ([-0.2, 0.5], 0.5)])
def test_worst_keeps_sign_in_any_order(values, worst):
    assert worst_magnitude(values) == worst


@pytest.mark.parametrize("values", [[], [1.0, None], [float("nan"), 1.0], ["garbled"]])
def test_worst_of_missing_or_garbled_fails(values):
    with pytest.raises(MeasurementError):
        worst_magnitude(values)

# ----------------------------------------------------------------------------
# Bench helpers
# ----------------------------------------------------------------------------


class FakeCorner:
    vdd = 0.7


def fake_points(slope=4.0):
    """osc bench points on a line in ln f, band b at 2.0 GHz times 1.126^b at vctl 0.35."""
    made = []

    def measure_point(corner, name, band, vctl, guess):
        made.append((band, vctl))
        freq = 2.0e9 * 1.126 ** band * math.exp(-slope * (vctl - 0.35))
        return dict(f=freq, vbp=vctl - 0.01, vbn=0.33)
    return measure_point, made


def test_locked_point_trims_to_the_target(monkeypatch):
    fake, made = fake_points()
    monkeypatch.setattr(spe.osc, "measure_point", fake)
    point = spe.locked_point(FakeCorner, 20, {})
    centre = 2.0e9 * 1.126 ** point["band"]
    assert point["band"] == 7
    assert point["vctl"] == pytest.approx(0.35 + math.log(centre / 5e9) / 4.0, abs=1e-4)
    assert point["vbp"] == pytest.approx(point["vctl"] - 0.01, abs=1e-9)


def test_locked_point_out_of_reach_fails(monkeypatch):
    fake, _ = fake_points(slope=0.2)
    monkeypatch.setattr(spe.osc, "measure_point", fake)
    with pytest.raises(MeasurementError):
        spe.locked_point(FakeCorner, 20, {})


def test_pace_source_spans_each_edge():
    line = spe.pace_source([0.5e-9], 2e-12)[0]
    numbers = np.array(line[line.index("pwl(") + 4:line.rindex(")")].split(), dtype=float)
    times = numbers[0::2][1:]
    assert times[0] == pytest.approx(spe.HOLD_RELEASE + spe.HOLD_SPAN[0])
    rise = times[(times >= 0.5e-9 + spe.RISE_SPAN[0] - 1e-15) & (times < 1e-9)]
    assert rise[0] == pytest.approx(0.5e-9 + spe.RISE_SPAN[0])
    assert rise[-1] == pytest.approx(0.5e-9 + spe.RISE_SPAN[1])
    assert np.max(np.diff(rise)) == pytest.approx(2e-12)
    fall = times[times > 1e-9]
    assert fall[0] == pytest.approx(0.5e-9 + spe.PERIOD / 2 + spe.FALL_SPAN[0])
    assert fall[-1] == pytest.approx(0.5e-9 + spe.PERIOD / 2 + spe.FALL_SPAN[1])


def test_seeds_that_differ_pass():
    check_spread([12.9 * AC, -3.1 * AC, 0.4 * AC], "N 20")


@pytest.mark.parametrize("charges", [[12.9 * AC] * 16, [0.0, 0.0], [5 * AC], []])
def test_seeds_that_all_agree_fail(charges):
    with pytest.raises(MeasurementError):
        check_spread(charges, "N 20")

# ----------------------------------------------------------------------------
# Draws by device group
# ----------------------------------------------------------------------------


def test_zero_draws_keeps_the_named_group():
    text, _ = with_mismatch(PUMP)
    zeroed, count = spe_sources.zero_draws(text, "pump:^nmn12a|^nmp13")
    lines = {line.split()[0]: line for line in zeroed.splitlines() if line.startswith("N")}
    assert count == 4
    assert lines["NMN12A"].endswith("1)}") and lines["NMP13A"].endswith("1)}")
    for name in ("NMP1", "NMN12B", "NMN13", "NMP12A"):
        assert lines[name].endswith("1)*0}")
    _, every = spe_sources.zero_draws(text, "")
    _, kept_all = spe_sources.zero_draws(text, "pfd,pump")
    assert (every, kept_all) == (6, 0)


def test_zero_draws_of_a_device_without_draw_fails():
    with pytest.raises(MeasurementError):
        spe_sources.zero_draws(PUMP, "")

# ----------------------------------------------------------------------------
# Parts and spur from the seed records
# ----------------------------------------------------------------------------

BENCH_POINTS = {10: dict(k_vco=-15.3e9), 20: dict(k_vco=-29.2e9)}
BENCH_GAINS = {10: 1.9e13, 20: 3.3e13}
BENCH_R = {10: 2660.0, 20: 1500.0}
BENCH_I = {10: (6.2 * UA, 36 * UA), 20: (7.7 * UA, 38 * UA)}


def bench_records(spread_int=0.0, spread_prop=0.0, seeds=16):
    g = np.random.default_rng(2).standard_normal((2, seeds))
    rows = []
    for seed in range(1, seeds + 1):
        for n, (i_int, i_prop) in BENCH_I.items():
            i_int *= 1 + spread_int * g[0, seed - 1]
            i_prop *= 1 + spread_prop * g[1, seed - 1]
            rows.append(dict(seed=seed, n=n, i_int=(i_int, i_int), i_prop=(i_prop, i_prop),
                             prop_net=(seed - 8) * PS))
    nominal = {n: dict(i_int=(i_int, i_int), i_prop=(i_prop, i_prop))
               for n, (i_int, i_prop) in BENCH_I.items()}
    return rows, nominal


def bench_yield(rows, nominal, parts=400):
    return spe.part_yield(rows, nominal, BENCH_POINTS, BENCH_GAINS, BENCH_R, 1.0, parts)


def test_part_yield_of_seeds_without_spread_is_zero():
    assert bench_yield(*bench_records()) == 0


def test_part_yield_of_a_wide_spread_misses():
    assert bench_yield(*bench_records(0.2, 0.2)) > 5


@pytest.mark.parametrize("garble", [
    lambda rows, nominal: nominal.pop(20),
    lambda rows, nominal: nominal[10].update(i_prop=(36 * UA, None)),
    lambda rows, nominal: rows[5].pop("i_int"),
    lambda rows, nominal: rows.__delitem__(slice(3, None)),
])
def test_part_yield_of_missing_or_garbled_records_fails(garble):
    rows, nominal = bench_records(0.02, 0.02)
    garble(rows, nominal)
    with pytest.raises(MeasurementError):
        bench_yield(rows, nominal)


def test_seed_spur_is_the_largest_pulse_at_its_n():
    rows, _ = bench_records()
    models = {(row["seed"], row["n"]): spe.part_loop(row["n"], *BENCH_I[row["n"]],
                                                     BENCH_POINTS[row["n"]], BENCH_GAINS[row["n"]],
                                                     BENCH_R[row["n"]], 1.0)(1, 1)
              for row in rows}
    spur = spe.seed_spur(rows, models, 20)
    model = models[(16, 20)]
    assert spur == pytest.approx(20 * math.log10(38 * UA * 3.3e13 * 8 * PS)
                                 - 10 * math.log10(1 + (250e6 / model.pole_hz) ** 2))
