# ============================================================================
# test_loop_bench.py     known-answer tests of the loop bench's figures
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop                                                       # noqa: E402
from bausel import blocks, measure                                # noqa: E402

VDD = 0.7
T_REF = 4e-9
PS = 1e-12


def pwl_waveform(line):
    """Time and value arrays of the bench's reference PWL source line."""
    text = line[line.index("pwl(") + 4:line.rindex(")")]
    numbers = np.array(text.split(), dtype=float)
    return numbers[0::2], numbers[1::2]


def synthetic_run(errors, beta=0.0, current=-1e-3, start=5e-9):
    """A run dict as transistor_run returns, from a known error sequence.

    The reference edges carry the bench's 30 ps move, as the transistor run's do.
    """
    count = len(errors)
    edges = start + T_REF * np.arange(count)
    edges[loop.TRAN_SETTLE + loop.TRAN_WINDOW:] += loop.MOVE
    t = np.arange(0, edges[-1] + T_REF / 2, 1e-12)
    phase = 2 * np.pi * 5e9 * (t - start) + beta * np.sin(2 * np.pi * 250e6 * (t - start))
    clk = VDD / 2 * (1 + np.tanh(np.sin(phase) / 0.05))
    waves = {"v(clk_out)": clk, "i(vsupply)": np.full_like(t, current)}
    outs = measure.crossings(t, clk, VDD / 2, "rise")
    return dict(t=t, waves=waves, edges=edges, refs=edges.copy(),
                fbs=edges + np.asarray(errors), outs=outs)


class Corner:
    vdd = VDD

# ----------------------------------------------------------------------------
# Reference source
# ----------------------------------------------------------------------------


def test_reference_edges_land_where_asked():
    wanted = np.array([1e-9, 5e-9, 9.03e-9])
    time, value = pwl_waveform(loop.reference_pwl(wanted, VDD)[0])
    rises = measure.crossings(time, value, VDD / 2, "rise")
    falls = measure.crossings(time, value, VDD / 2, "fall")
    assert np.allclose(rises, wanted, atol=1e-15)
    assert np.allclose(falls - rises, T_REF / 2, atol=1e-15)


def test_reference_goes_through_a_resistance():
    lines = loop.reference_pwl([1e-9], VDD)
    assert lines[1].split()[0].startswith("r")
    assert float(lines[1].split()[-1]) > 0

# ----------------------------------------------------------------------------
# Transistor-run figures
# ----------------------------------------------------------------------------


def moved_errors(move=-30 * PS, rate=0.7):
    """Locked at 2 ps, then a reference move that decays by rate a cycle."""
    before = [2 * PS] * (loop.TRAN_SETTLE + loop.TRAN_WINDOW)
    after = [2 * PS + move * rate ** k for k in range(loop.TRAN_AFTER + 1)]
    return before + after


def test_figures_of_a_clean_loop():
    figures = loop.transistor_figures(Corner, synthetic_run(moved_errors()))
    assert figures["count_error"] == 0
    assert figures["power"] == pytest.approx(0.7e-3, rel=1e-3)
    assert figures["correction"] == pytest.approx(30 * PS * (1 - 0.7 ** 5), abs=0.05 * PS)
    assert figures["spur"] < -80


def test_spur_of_a_known_modulation():
    # the detrending line takes up about 0.35 dB of a modulation over 4 periods
    beta = 0.02
    figures = loop.transistor_figures(Corner, synthetic_run(moved_errors(), beta=beta))
    assert figures["spur"] == pytest.approx(20 * np.log10(beta / 2), abs=0.5)


def test_correction_sign_follows_the_loop():
    growing = moved_errors(rate=1.2)
    figures = loop.transistor_figures(Corner, synthetic_run(growing))
    assert figures["correction"] < 0


def test_power_sign():
    figures = loop.transistor_figures(Corner, synthetic_run(moved_errors(), current=+1e-3))
    assert figures["power"] == pytest.approx(-0.7e-3, rel=1e-3)


def test_missing_waveform_fails():
    run = synthetic_run(moved_errors())
    del run["waves"]["i(vsupply)"]
    with pytest.raises(KeyError):
        loop.transistor_figures(Corner, run)


def test_too_short_run_fails():
    run = synthetic_run(moved_errors()[:loop.TRAN_SETTLE + 3])
    with pytest.raises((measure.MeasurementError, IndexError)):
        loop.transistor_figures(Corner, run)

# ----------------------------------------------------------------------------
# Settled state, ring fit and model comparison
# ----------------------------------------------------------------------------

STATE = """* Intermediate Transient Solution
* Circuit: * settling run
* Recorded at simulation time: 2.5e-07
.ic v(vctl) = 0.3512
.ic v(vdd) = 0.6981
.ic v(vbp) = 0.3498
.ic v(vbn) = 0.334
.ic v(up) = 0
.ic v(upb) = 0.7
.ic v(dn) = 0
.ic v(dnb) = 0.7
.ic v(xpump.trim_int) = 0.41
.ic v(xpfd.n3) = 0.69
.ic v(xvco.dev_d) = -1.25
.ic v(n.xpump.nm1#di) = 0.2
.ic v(ref_clk) = 0
"""


def test_settled_state_maps_into_the_pll(tmp_path):
    path = tmp_path / "final.ic"
    path.write_text(STATE)
    state = loop.read_state(path)
    assert state["xvco.dev_d"] == -1.25
    text = loop.loop_state(state, "xpll.")
    assert "v(xpll.vctl)=0.351200" in text
    assert "v(xpll.xpump.trim_int)=0.410000" in text
    assert "v(xpll.xpfd.n3)=0.690000" in text
    assert "v(vdd)=0.698100" in text and "xpll.vdd" not in text
    for left_out in ("xvco", "#", "ref_clk"):
        assert left_out not in text


def test_settled_state_without_loop_nodes_fails(tmp_path):
    path = tmp_path / "final.ic"
    path.write_text(STATE.replace(".ic v(vbp) = 0.3498\n", ""))
    with pytest.raises(measure.MeasurementError):
        loop.loop_state(loop.read_state(path))


@pytest.mark.parametrize("text", ["", "* nothing\n", ".ic vctl = 0.35\n"])
def test_garbled_state_fails(tmp_path, text):
    path = tmp_path / "final.ic"
    path.write_text(text)
    with pytest.raises(measure.MeasurementError):
        loop.read_state(path)


def test_settling_preset_holds_vdd_at_the_fit():
    text = loop.settling_preset(0.32722, 0.32666, {"vdd0": 0.662769})
    assert text == "v(vctl)=0.327220 v(vbp)=0.326660 v(vdd)=0.662769"


def test_settling_preset_needs_the_fitted_vdd():
    with pytest.raises(KeyError):
        loop.settling_preset(0.32722, 0.32666, {})


def release_waves(kick=-0.6e-3, vdd=0.7):
    """vctl - vdd at -0.345 V until hold falls at 0.1 ns, then kicked."""
    t = np.linspace(0, 0.8e-9, 81)
    vctl = vdd - 0.345 + np.where(t > 0.12e-9, kick, 0.0)
    return {"time": t, "v(vctl)": vctl, "v(vdd)": np.full_like(t, vdd)}


def test_release_shift_takes_back_the_kick():
    assert loop.release_shift(release_waves(), -0.345) == pytest.approx(0.6e-3, abs=1e-9)
    assert loop.release_shift(release_waves(kick=+0.3e-3), -0.345) == pytest.approx(-0.3e-3, abs=1e-9)


def test_release_shift_reads_against_the_target():
    assert loop.release_shift(release_waves(kick=0.0), -0.344) == pytest.approx(1e-3, abs=1e-9)


def test_release_shift_needs_the_read_time():
    with pytest.raises(measure.MeasurementError):
        loop.release_shift(release_waves(), -0.345, at=1.0e-9)


def test_release_shift_needs_vctl():
    waves = release_waves()
    del waves["v(vctl)"]
    with pytest.raises(measure.MeasurementError):
        loop.release_shift(waves, -0.345)


def test_ring_fit_solves_both_gains():
    kp, kn = -30e9, 12e9
    response = {"area_vbp": -3e-12, "area_vbn": 1e-13}
    response["gained"] = kp * response["area_vbp"] + kn * response["area_vbn"]
    slopes = {"a_p": 0.98, "a_n": -0.4}
    slopes["k_vco"] = kp * slopes["a_p"] + kn * slopes["a_n"]
    trimmed = {"freq": 5e9, "vbp": 0.35, "vbn": 0.33, "divider_delay": 66e-12, "supply": 2e-3,
               "vdd": 0.698}
    fit = loop.ring_fit(trimmed, slopes, response)
    assert fit["kp"] == pytest.approx(kp, rel=1e-9)
    assert fit["kn"] == pytest.approx(kn, rel=1e-9)


def test_ring_fit_fails_when_singular():
    response = {"area_vbp": -3e-12, "area_vbn": 0.0, "gained": 0.1}
    slopes = {"a_p": 1.0, "a_n": 0.0, "k_vco": -3e10}
    trimmed = {"freq": 5e9, "vbp": 0.35, "vbn": 0.33, "divider_delay": 66e-12, "supply": 2e-3,
               "vdd": 0.698}
    with pytest.raises(measure.MeasurementError):
        loop.ring_fit(trimmed, slopes, response)


class Model:
    """A loop that removes a fixed share of the error each cycle."""

    def __init__(self, rate):
        self.rate = rate

    def step_errors(self, step, cycles, drift_s=0.0):
        return step * self.rate ** np.arange(cycles) - drift_s * np.arange(cycles)


def test_model_error_of_a_matching_loop_is_zero():
    measured = -30 * PS * 0.7 ** np.arange(6)
    assert loop.model_error(Model(0.7), measured, 30 * PS) == pytest.approx(0, abs=1e-12)


def test_model_error_is_a_share_of_the_step():
    measured = -30 * PS * 0.7 ** np.arange(6)
    share = loop.model_error(Model(0.5), measured, 30 * PS)
    worst = np.max(np.abs(0.5 ** np.arange(6) - 0.7 ** np.arange(6)))
    assert share == pytest.approx(worst, rel=1e-9)
    assert loop.model_error(Model(0.5), 2 * measured, 60 * PS) == pytest.approx(share, rel=1e-9)


def test_model_error_carries_the_release_drift():
    measured = -30 * PS * 0.7 ** np.arange(6) - 2 * PS * np.arange(6)
    assert loop.model_error(Model(0.7), measured, 30 * PS, drift=2 * PS) == pytest.approx(0, abs=1e-12)
    assert loop.model_error(Model(0.7), measured, 30 * PS) == pytest.approx(10 / 30, rel=1e-9)

# ----------------------------------------------------------------------------
# Release of the settling run
# ----------------------------------------------------------------------------


def released_waves(first, final, ratio=0.8, cycles=30, vdd=VDD):
    """vctl - vdd at first until 2.7 ns, then decaying by ratio a reference cycle to final."""
    t = np.arange(0, cycles * T_REF, 10e-12)
    after = np.clip((t - 2.7e-9) / T_REF, 0, None)
    control = np.where(t < 2.7e-9, first, final + (first - final) * ratio ** after)
    refs = 3e-9 + T_REF * np.arange(cycles - 1)
    return {"time": t, "v(vdd)": np.full_like(t, vdd), "v(vctl)": vdd + control}, refs


@pytest.mark.parametrize("first, final", [(-0.3581, -0.3578), (-0.3680, -0.3694)])
def test_control_offset_reads_release_and_limit(first, final):
    waves, refs = released_waves(first, final)
    errors = np.full(refs.size, -0.5e-9)
    found_first, found_limit = loop.control_offset(waves, refs, errors)
    assert found_first == pytest.approx(first, abs=1e-9)
    assert found_limit == pytest.approx(final, abs=2e-7)


def test_control_offset_needs_data_before_the_first_edge():
    waves, refs = released_waves(-0.3581, -0.3578)
    with pytest.raises(measure.MeasurementError):
        loop.control_offset(waves, refs, np.full(refs.size, -3.1e-9))


def test_control_offset_needs_vdd():
    waves, refs = released_waves(-0.3581, -0.3578)
    del waves["v(vdd)"]
    with pytest.raises(measure.MeasurementError):
        loop.control_offset(waves, refs, np.zeros(refs.size))


def test_release_drift_sign_and_size():
    # 0.1 mV of vctl below its lock at -30 GHz/V is 3 MHz fast, 0.06 %
    fast = loop.release_drift((-0.3581, -0.3580), -30e9)
    assert fast == pytest.approx(3e6 / loop.F_TARGET / loop.F_REF, rel=1e-6)
    assert fast == pytest.approx(2.4 * PS, rel=1e-6)
    assert loop.release_drift((-0.3580, -0.3581), -30e9) == pytest.approx(-fast, rel=1e-6)


@pytest.mark.parametrize("drift", [2.1 * PS, -2.1 * PS, 7.68 * PS])
def test_drift_over_the_limit_fails_the_bench(drift):
    assert "over 2 ps" in loop.drift_failure(drift)


@pytest.mark.parametrize("drift", [1.9 * PS, -1.9 * PS, 0.0])
def test_drift_within_the_limit_passes(drift):
    assert loop.drift_failure(drift) is None


@pytest.mark.parametrize("drift", [None, math.nan, "garbled"])
def test_drift_unread_fails(drift):
    with pytest.raises(measure.MeasurementError):
        loop.drift_failure(drift)

# ----------------------------------------------------------------------------
# Proportional correction a cycle
# ----------------------------------------------------------------------------
# The tt loop of the loop bench: omega_c / 2 pi 12.49 MHz, C_2 pole 118.8 MHz,
# omega_n / 2 pi 2.9 MHz, so a = 0.314 a cycle.

TT_LOOP = loop.LoopModel(2 * math.pi * 12.49e6, 2 * math.pi * 2.9e6, pole_hz=118.8e6)


def scaled(model, factor):
    return loop.dataclasses.replace(model, omega_c=model.omega_c * factor)


def test_correction_fit_finds_a_known_decay():
    measured = TT_LOOP.step_errors(-30 * PS, loop.TRAN_AFTER)
    assert loop.correction_fit(TT_LOOP, measured) == pytest.approx(TT_LOOP.kp, rel=1e-4)
    assert TT_LOOP.kp == pytest.approx(0.3139, abs=1e-3)


def test_correction_fit_of_a_plain_geometric_decay():
    # without the pole or the integral path a move decays by 1 - a a cycle
    plain = loop.LoopModel(2 * math.pi * 12.49e6, 2 * math.pi * 1e3)
    measured = 30 * PS * 0.6 ** np.arange(loop.TRAN_AFTER)
    assert loop.correction_fit(plain, measured) == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("factor", [0.7, 1.3])
def test_kp_error_reads_a_model_30_percent_off(factor):
    measured = TT_LOOP.step_errors(-30 * PS, loop.TRAN_AFTER)
    wrong = scaled(TT_LOOP, factor)
    fitted = loop.correction_fit(wrong, measured)
    assert fitted == pytest.approx(TT_LOOP.kp, rel=1e-3)
    assert loop.kp_error(wrong.kp, fitted) == pytest.approx(0.30, abs=0.005)


def test_kp_error_is_a_share_of_the_fitted_value():
    assert loop.kp_error(0.26, 0.20) == pytest.approx(0.30)
    assert loop.kp_error(0.20, 0.26) == pytest.approx(0.06 / 0.26)


def test_correction_fit_carries_the_drift_before_the_move():
    measured = TT_LOOP.step_errors(-30 * PS, loop.TRAN_AFTER, drift_s=0.5 * PS)
    assert loop.correction_fit(TT_LOOP, measured, 0.5 * PS) == pytest.approx(TT_LOOP.kp, rel=1e-4)
    assert loop.correction_fit(TT_LOOP, measured) != pytest.approx(TT_LOOP.kp, rel=0.02)


@pytest.mark.parametrize("measured", [
    [-30 * PS, -20 * PS],                                # too short
    [-30 * PS, math.nan, -10 * PS, -5 * PS],              # garbled
    ["-30", "garbled", "-10", "-5"],
    [0.0, -20 * PS, -10 * PS, -5 * PS],                   # no step
    [-30 * PS, -40 * PS, -55 * PS, -70 * PS],             # growing, no loop fits
])
def test_correction_fit_rejects(measured):
    with pytest.raises(measure.MeasurementError):
        loop.correction_fit(TT_LOOP, measured)


@pytest.mark.parametrize("values", [(0.0, 0.3), (0.3, -0.1), (math.nan, 0.3)])
def test_kp_error_rejects(values):
    with pytest.raises(measure.MeasurementError):
        loop.kp_error(*values)

# ----------------------------------------------------------------------------
# Division ratio and the settling-only option
# ----------------------------------------------------------------------------


class DeckCorner:
    vdd = VDD
    header = "header.spice"
    netlist = "cells.spice"


def p_code_of(lines):
    levels = {line.split()[0][2:]: line.split()[3] for line in lines if line.startswith("v_p")}
    return sum(1 << k for k in range(4) if levels[f"p{k}"] != "0")


@pytest.mark.parametrize("n", [10, 14, 20])
def test_transistor_deck_takes_half_of_n_as_p_code(n):
    deck = loop.transistor_deck(DeckCorner, 6, 0.35, [5e-9], 6e-9, n=n)
    assert p_code_of(deck.splitlines()) == n // 2


def test_settling_deck_divides_by_n():
    fit = dict(f0=2.5e9, kp=-1.5e10, kn=8e9, vbp0=0.33, vbn0=0.33, vdd0=0.7, cbp=4e-14,
               cbn=5e-14, tdiv=1e-10, supply=2e-3)
    deck = loop.settling_deck(DeckCorner, 6, fit, [5e-9], 6e-9, "v(vctl)=0.35", 2.5, 2e-12,
                              True, n=10)
    assert " ndiv=10 " in deck
    assert p_code_of(deck.splitlines()) == 5


@pytest.mark.parametrize("n", ["9", "11", "22", "8", "twenty"])
def test_division_ratio_outside_the_range_fails(n, capsys):
    with pytest.raises(SystemExit):
        loop.main(["--n", n])

# ----------------------------------------------------------------------------
# Slopes from the trim
# ----------------------------------------------------------------------------


def trim_point(vctl, freq, long, vbp):
    return blocks.TrimPoint(vctl, math.log(freq / 5e9), long,
                          {"freq": freq, "vbp": vbp, "vbn": 0.33 - 0.6 * (vctl - 0.35)})


def test_slopes_from_the_last_two_long_runs():
    points = [trim_point(0.350, 5.15e9, False, 0.349), trim_point(0.355, 5.00e9, False, 0.354),
              trim_point(0.355, 4.95e9, True, 0.3541), trim_point(0.353, 5.01e9, True, 0.3521)]
    slopes = loop.trim_slopes(points)
    assert slopes["kind"] == "long"
    assert slopes["k_vco"] == pytest.approx(-30e9)
    assert slopes["a_p"] == pytest.approx(1.0)
    assert slopes["a_n"] == pytest.approx(-0.6)


def test_slopes_from_short_runs_when_one_long_run():
    points = [trim_point(0.350, 5.15e9, False, 0.349), trim_point(0.355, 5.00e9, False, 0.354),
              trim_point(0.355, 4.95e9, True, 0.3541)]
    slopes = loop.trim_slopes(points)
    assert slopes["kind"] == "short"
    assert slopes["k_vco"] == pytest.approx(-30e9)


def test_slopes_without_a_pair_fail():
    points = [trim_point(0.350, 5.15e9, False, 0.349), trim_point(0.355, 4.95e9, True, 0.3541)]
    with pytest.raises(measure.MeasurementError):
        loop.trim_slopes(points)

# ----------------------------------------------------------------------------
# phase_ok in the transistor run
# ----------------------------------------------------------------------------


def phase_ok_run(lows, start=5e-9):
    """phase_ok that falls 0.3 ns into each cycle listed in lows and is high otherwise."""
    refs = start + T_REF * np.arange(12)
    t = np.arange(0, refs[-1] + T_REF / 2, 5 * PS)
    v = np.full_like(t, VDD)
    for k in lows:
        v[(t >= refs[k] + 0.3e-9) & (t < refs[k + 1] + 0.3e-9)] = 0.0
    return t, v, refs


def test_phase_ok_low_cycles_counts_the_window_alone():
    t, v, refs = phase_ok_run([0, 3, 4, 9])
    assert loop.phase_ok_low_cycles(t, v, refs, 2, 8, VDD) == 2
    assert loop.phase_ok_low_cycles(t, v, refs, 1, 10, VDD) == 3
    t, v, refs = phase_ok_run([])
    assert loop.phase_ok_low_cycles(t, v, refs, 2, 8, VDD) == 0


def test_phase_ok_low_cycles_fails_on_a_level_between_rails():
    t, v, refs = phase_ok_run([])
    v[(t > refs[5]) & (t < refs[6])] = VDD / 2
    with pytest.raises(measure.MeasurementError, match="logic level"):
        loop.phase_ok_low_cycles(t, v, refs, 2, 8, VDD)


def test_phase_ok_low_cycles_fails_past_the_last_edge():
    t, v, refs = phase_ok_run([])
    with pytest.raises(measure.MeasurementError, match="ref edges"):
        loop.phase_ok_low_cycles(t, v, refs, 2, refs.size, VDD)
