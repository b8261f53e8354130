# ============================================================================
# test_yieldspur.py      known-answer tests of the part yield and spur
# ============================================================================

import math

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.stats import norm

from bausel import yieldspur
from bausel.measure import MeasurementError
from bausel.seedspread import seed_loop
from bausel.yieldspur import (PartSpread, direct_figures, failing_parts, LoopTable,
                              model_spur_dbc, seed_currents, split_spread, spur_dbc,
                              upper_sigma_factor, worst_spur, yield_loss)

UA = 1e-6
PS = 1e-12
F_REF = 250e6

# a loop near the bench's N = 20 at tt, 13.4 MHz and 0.73 dB at nominal
NOMINAL = dict(n=20, i_int=7.7 * UA, i_prop=38 * UA, k_vco=-29.2e9, k_p=3.3e13, r_vbp=1500,
               c_1=24e-12, c_2=1e-12)


def loop_at(scale_int, scale_prop, **changes):
    fit = dict(NOMINAL, **changes)
    return seed_loop(fit["n"], scale_int * fit["i_int"], scale_prop * fit["i_prop"],
                     fit["k_vco"], fit["k_p"], fit["r_vbp"], fit["c_1"], fit["c_2"], F_REF)


def crossing(figure, limit, low, high):
    return brentq(lambda scale: figure(scale) - limit, low, high, xtol=1e-9)


def binomial_band(share, parts=yieldspur.PARTS):
    return 4 * math.sqrt(max(share * (1 - share), 1e-6) / parts)

# ----------------------------------------------------------------------------
# Upper bound of a sigma
# ----------------------------------------------------------------------------


def test_upper_bound_of_sixteen_seeds():
    assert upper_sigma_factor(16) == pytest.approx(1.437, abs=1e-3)


def test_upper_bound_misses_one_time_in_twenty():
    rng = np.random.default_rng(7)
    sigmas = np.std(rng.standard_normal((40000, 16)), axis=1, ddof=1)
    share = np.mean(sigmas * upper_sigma_factor(16) < 1.0)
    assert share == pytest.approx(0.05, abs=0.005)


def test_upper_bound_widens_with_fewer_seeds():
    assert upper_sigma_factor(4) > upper_sigma_factor(16) > upper_sigma_factor(64) > 1


@pytest.mark.parametrize("count, confidence", [(1, 0.9), (16.5, 0.9), (True, 0.9), (16, 1.0),
                                               (16, 0.0), (16, "high"), (16, math.nan)])
def test_upper_bound_of_bad_input_fails(count, confidence):
    with pytest.raises(MeasurementError):
        upper_sigma_factor(count, confidence)

# ----------------------------------------------------------------------------
# Shared and own spreads
# ----------------------------------------------------------------------------


def correlated_currents(shared, own_int, own_prop, count=200000, seed=3):
    g_b, g_i, g_p = np.random.default_rng(seed).standard_normal((3, count))
    return 8 * UA * (1 + shared * g_b + own_int * g_i), 40 * UA * (1 + shared * g_b + own_prop * g_p)


def test_split_recovers_a_known_spread():
    spread, correlation = split_spread(*correlated_currents(0.03, 0.04, 0.02))
    assert spread.shared == pytest.approx(0.03, rel=0.02)
    assert spread.own_int == pytest.approx(0.04, rel=0.02)
    assert spread.own_prop == pytest.approx(0.02, rel=0.02)
    assert correlation == pytest.approx(0.03 ** 2 / (0.05 * math.hypot(0.03, 0.02)), abs=0.01)


def test_split_in_swapped_order_swaps_the_own_parts():
    i_int, i_prop = correlated_currents(0.03, 0.04, 0.02)
    spread, _ = split_spread(i_prop, i_int)
    assert spread.own_int == pytest.approx(0.02, rel=0.02)
    assert spread.own_prop == pytest.approx(0.04, rel=0.02)


def test_split_of_a_shared_spread_alone():
    spread, correlation = split_spread(*correlated_currents(0.05, 0.0, 0.0, count=100))
    assert correlation == pytest.approx(1.0)
    assert spread.shared == pytest.approx(0.05, rel=0.2)
    assert spread.own_int == pytest.approx(0.0, abs=1e-6)
    assert spread.own_prop == pytest.approx(0.0, abs=1e-6)


def test_split_of_opposed_currents_leaves_no_shared_part():
    g = np.random.default_rng(5).standard_normal(100)
    spread, correlation = split_spread(8 * UA * (1 + 0.04 * g), 40 * UA * (1 - 0.02 * g))
    assert correlation == pytest.approx(-1.0)
    assert spread.shared == 0
    i_int = 8 * UA * (1 + 0.04 * g)
    assert spread.own_int == pytest.approx(np.std(i_int, ddof=1) / np.mean(i_int), rel=1e-9)


def test_split_keeps_the_total_and_its_bound():
    i_int, i_prop = correlated_currents(0.03, 0.04, 0.02, count=16)
    spread, _ = split_spread(i_int, i_prop)
    for values, total in ((i_int, spread.total_int), (i_prop, spread.total_prop)):
        assert total == pytest.approx(np.std(values, ddof=1) / np.mean(values), rel=1e-9)
    bounded = spread.scaled(upper_sigma_factor(16))
    assert bounded.total_int == pytest.approx(1.437 * spread.total_int, rel=1e-3)


@pytest.mark.parametrize("i_int, i_prop", [
    ([8 * UA] * 2, [40 * UA] * 2),
    ([8 * UA] * 4, [40 * UA] * 3),
    ([8 * UA, 8.1 * UA, -8 * UA, 7.9 * UA], [40 * UA] * 4),
    ([8 * UA, math.nan, 8 * UA, 7.9 * UA], [40 * UA] * 4),
    ([8 * UA, "8e-6", 8 * UA, None], [40 * UA] * 4),
])
def test_split_of_bad_currents_fails(i_int, i_prop):
    with pytest.raises(MeasurementError):
        split_spread(i_int, i_prop)


def seed_record(seed, n, i_int=8 * UA, i_prop=40 * UA, prop_net=10 * PS):
    return dict(seed=seed, n=n, i_int=(i_int, i_int), i_prop=(i_prop * 0.99, i_prop * 1.01),
                prop_net=prop_net)


def test_seed_currents_take_each_n_alone():
    rows = [seed_record(seed, n, i_int=n * UA * (1 + 0.01 * seed)) for seed in (1, 2, 3)
            for n in (10, 20)]
    i_int, i_prop = seed_currents(rows, 20)
    assert i_int == pytest.approx([20.2 * UA, 20.4 * UA, 20.6 * UA])
    assert i_prop == pytest.approx([40 * UA] * 3)


@pytest.mark.parametrize("garble", [
    lambda row: row.pop("i_int"),
    lambda row: row.pop("n"),
    lambda row: row.update(i_prop=(40 * UA,)),
    lambda row: row.update(i_prop=("forty", 40 * UA)),
    lambda row: row.update(i_int=(8 * UA, -8 * UA)),
    lambda row: row.update(i_int=None),
])
def test_garbled_seed_records_fail(garble):
    rows = [seed_record(seed, 20) for seed in (1, 2, 3, 4)]
    garble(rows[2])
    with pytest.raises(MeasurementError):
        seed_currents(rows, 20)


def test_too_few_seed_records_fail():
    with pytest.raises(MeasurementError):
        seed_currents([seed_record(1, 20), seed_record(2, 20), seed_record(3, 10)], 20)

# ----------------------------------------------------------------------------
# Yield over parts
# ----------------------------------------------------------------------------


def nominal_loops():
    return {20: loop_at}


def test_parts_at_nominal_all_pass():
    loss, counts = yield_loss(nominal_loops(), {20: PartSpread(0, 0, 0)}, parts=500)
    assert loss == 0
    assert counts[(20, "least bandwidth")] == pytest.approx(loop_at(1, 1).bandwidth_hz(), rel=1e-6)


def test_loss_of_an_i_p_spread_alone_matches_the_normal_tails():
    sigma = 0.12
    bandwidth = lambda scale: loop_at(1, scale).bandwidth_hz()
    low = crossing(bandwidth, 10e6, 0.3, 1.0)
    high = crossing(bandwidth, 17e6, 1.0, 2.0)
    peaking = crossing(lambda scale: loop_at(1, scale).peaking_db(), 1.5, 0.2, 1.0)
    expected = norm.cdf((max(low, peaking) - 1) / sigma) + norm.sf((high - 1) / sigma)
    loss, counts = yield_loss(nominal_loops(), {20: PartSpread(0, 0, sigma)})
    assert 1 < 100 * expected < 20
    assert loss / 100 == pytest.approx(expected, abs=binomial_band(expected))


def test_loss_of_a_shared_spread_follows_both_currents():
    sigma = 0.15
    bandwidth = lambda scale: loop_at(scale, scale).bandwidth_hz()
    low = crossing(bandwidth, 10e6, 0.3, 1.0)
    high = crossing(bandwidth, 17e6, 1.0, 2.0)
    expected = norm.cdf((low - 1) / sigma) + norm.sf((high - 1) / sigma)
    shared, _ = yield_loss(nominal_loops(), {20: PartSpread(sigma, 0, 0)})
    assert shared / 100 == pytest.approx(expected, abs=binomial_band(expected))

    # the same totals drawn independently miss less often
    apart, _ = yield_loss(nominal_loops(), {20: PartSpread(0, sigma, sigma)})
    assert apart < 0.8 * shared


def test_parts_keep_their_draw_at_each_n():
    loops = {10: loop_at, 20: loop_at}
    spread = PartSpread(0, 0, 0.12)
    one, _ = yield_loss({20: loop_at}, {20: spread})
    both, _ = yield_loss(loops, {10: spread, 20: spread})
    assert both == one


def test_loss_counts_a_part_missing_at_either_n():
    def shifted(scale_int, scale_prop):
        return loop_at(scale_int, 1.15 * scale_prop)
    spread = {20: PartSpread(0, 0, 0.12)}
    alone = [yield_loss({20: loop}, spread)[0] for loop in (loop_at, shifted)]
    both, _ = yield_loss({10: shifted, 20: loop_at}, {10: spread[20], 20: spread[20]})
    assert both >= max(alone)
    assert both > min(alone)


def test_table_agrees_with_direct_evaluation():
    factors = np.random.default_rng(11).standard_normal((3, 400))
    spread = PartSpread(0.05, 0.09, 0.07)
    scale_int, scale_prop = yieldspur.part_scales(spread, factors)
    table = LoopTable.build(loop_at, scale_int, scale_prop)
    bandwidth, peaking, covered = table.figures(scale_int, scale_prop)
    direct_bw, direct_peak = direct_figures(loop_at, scale_int, scale_prop)
    assert covered.all()
    assert np.max(np.abs(bandwidth - direct_bw)) < 10
    assert np.max(np.abs(peaking - direct_peak)) < 1e-4
    for name, mask in failing_parts(bandwidth, peaking).items():
        assert np.array_equal(mask, failing_parts(direct_bw, direct_peak)[name]), name


def test_part_without_a_loop_fails_every_row():
    rows = failing_parts([12e6, math.nan, 12e6], [0.5, 0.5, math.nan])
    for mask in rows.values():
        assert mask.tolist() == [False, True, True]


def test_part_without_current_has_no_loop():
    bandwidth, peaking = direct_figures(loop_at, np.array([1.0, -0.1]), np.array([1.0, 1.0]))
    assert math.isfinite(bandwidth[0]) and math.isnan(bandwidth[1])


def test_bandwidth_rows_in_both_directions():
    rows = failing_parts([9.9e6, 10.1e6, 16.9e6, 17.1e6], [0.5, 1.49, 1.51, 0.5])
    assert rows["bandwidth low"].tolist() == [True, False, False, False]
    assert rows["bandwidth high"].tolist() == [False, False, False, True]
    assert rows["peaking"].tolist() == [False, False, True, False]


@pytest.mark.parametrize("loops, spreads", [
    ({}, {}),
    ({20: loop_at}, {10: PartSpread(0, 0, 0.1)}),
])
def test_loops_and_spreads_must_match(loops, spreads):
    with pytest.raises(MeasurementError):
        yield_loss(loops, spreads, parts=10)


@pytest.mark.parametrize("values", [(-0.01, 0, 0), (0, math.nan, 0), (0, 0, "wide")])
def test_bad_spreads_fail(values):
    with pytest.raises(MeasurementError):
        PartSpread(*values)

# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------
# The architecture's I_p k_p: 0.25 ps of output time a ps of net pulse at 5 GHz


KICK_PER_S = 0.25 * 5e9


def pole(r_vbp, c_2):
    return 1 / (2 * math.pi * r_vbp * c_2)


def spectrum_sidebands_dbc(kick, pole_hz, f_ref=F_REF, points=1 << 14):
    """Lower and upper first sidebands of exp(j 2 pi phase) over one cycle of the kicked phase."""
    t = np.arange(points) / (points * f_ref)
    if math.isinf(pole_hz):
        phase = -kick * t * f_ref
    else:
        tau = 1 / (2 * math.pi * pole_hz)
        phase = kick * (1 - np.exp(-t / tau)) / (1 - np.exp(-1 / (f_ref * tau))) - kick * t * f_ref
    lines = np.abs(np.fft.fft(np.exp(2j * np.pi * phase)))
    return 20 * np.log10(np.array([lines[-1], lines[1]]) / lines[0])


def test_impulse_form_of_the_review_case():
    assert spur_dbc(KICK_PER_S * 14.9 * PS) == pytest.approx(-34.6, abs=0.05)


def test_c2_pole_of_the_review_case_at_ss():
    assert spur_dbc(KICK_PER_S * 14.9 * PS, pole(2000, 1.1e-12)) == pytest.approx(-45.8, abs=0.1)


def test_architecture_pulses_at_minus_35_dbc():
    assert spur_dbc(KICK_PER_S * 13 * PS) == pytest.approx(-35, abs=1)
    assert spur_dbc(KICK_PER_S * 27 * PS, pole(1137, 0.9e-12)) == pytest.approx(-35, abs=0.2)
    assert spur_dbc(KICK_PER_S * 51 * PS, pole(2000, 1.1e-12)) == pytest.approx(-35, abs=0.2)


@pytest.mark.parametrize("pole_hz", [math.inf, 150e6, 70e6, 20e6])
def test_spur_matches_the_spectrum_of_the_kicked_phase(pole_hz):
    # the narrowband form gives the sidebands' mean, and the larger one
    # stands about K higher in proportion at this kick
    kick = KICK_PER_S * 14.9 * PS
    sidebands = spectrum_sidebands_dbc(kick, pole_hz)
    assert spur_dbc(kick, pole_hz) == pytest.approx(np.mean(sidebands), abs=0.02)
    assert max(sidebands) - spur_dbc(kick, pole_hz) < 0.2


def test_twice_the_pulse_is_six_db_more():
    model = loop_at(1, 1)
    assert (model_spur_dbc(model, 20 * PS) - model_spur_dbc(model, 10 * PS)
            == pytest.approx(20 * math.log10(2), abs=1e-9))
    assert model_spur_dbc(model, -10 * PS) == model_spur_dbc(model, 10 * PS)


def test_model_spur_takes_i_p_k_p_and_the_c2_pole():
    model = loop_at(1, 1)
    kick = NOMINAL["i_prop"] * NOMINAL["k_p"] * 12 * PS
    assert model_spur_dbc(model, 12 * PS) == pytest.approx(
        spur_dbc(kick, pole(NOMINAL["r_vbp"], NOMINAL["c_2"])), abs=1e-9)
    assert model_spur_dbc(model, 12 * PS, pole=False) == pytest.approx(spur_dbc(kick), abs=1e-9)


@pytest.mark.parametrize("args", [(0.0,), (math.nan,), ("big",), (0.01, 0.0), (0.01, "x"),
                                  (0.01, 1e8, -250e6)])
def test_spur_of_bad_input_fails(args):
    with pytest.raises(MeasurementError):
        spur_dbc(*args)


def spur_records(order):
    rows = [seed_record(1, 20, prop_net=+9 * PS), seed_record(2, 20, prop_net=-14 * PS),
            seed_record(3, 20, prop_net=+12 * PS), seed_record(2, 10, prop_net=+30 * PS)]
    return rows if order else rows[::-1]


@pytest.mark.parametrize("order", [True, False])
def test_worst_spur_in_either_order(order):
    models = {seed: loop_at(1, 1) for seed in (1, 2, 3)}
    row, spur, impulse = worst_spur(spur_records(order), models, 20)
    assert row["seed"] == 2
    assert spur == pytest.approx(model_spur_dbc(models[2], 14 * PS))
    assert impulse > spur


@pytest.mark.parametrize("order", [True, False])
def test_worst_spur_weighs_each_seeds_i_p(order):
    models = {1: loop_at(1, 1.6), 2: loop_at(1, 1), 3: loop_at(1, 1)}
    row, _, _ = worst_spur(spur_records(order), models, 20)
    assert row["seed"] == 1


@pytest.mark.parametrize("garble", [
    lambda rows, models: rows[1].pop("prop_net"),
    lambda rows, models: rows[1].update(prop_net="wide"),
    lambda rows, models: rows[1].update(prop_net=math.nan),
    lambda rows, models: models.pop(3),
    lambda rows, models: rows.clear(),
    lambda rows, models: [row.update(prop_net=0.0) for row in rows],
])
def test_worst_spur_of_missing_or_garbled_records_fails(garble):
    rows = spur_records(True)
    models = {seed: loop_at(1, 1) for seed in (1, 2, 3)}
    garble(rows, models)
    with pytest.raises(MeasurementError):
        worst_spur(rows, models, 20)
