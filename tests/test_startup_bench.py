# ============================================================================
# test_startup_bench.py  start-up bench decks and hold pulse count
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import startup  # noqa: E402

from bausel.measure import MeasurementError  # noqa: E402
from bausel.spice import Corner  # noqa: E402

VDD = 0.7


def corner():
    return Corner("tt", VDD, 25, Path("header.spice"), Path("cells.spice"))


def pulse_train(rises, width=30e-12, span=50e-9, step=1e-12):
    time = np.arange(0, span, step)
    wave = np.zeros(time.size)
    for rise in rises:
        wave[(time >= rise) & (time < rise + width)] = VDD
    return time, wave

# ----------------------------------------------------------------------------
# Hold pulses
# ----------------------------------------------------------------------------


def test_quiet_outputs_count_no_pulse():
    time, quiet = pulse_train([])
    count, peak, cycles = startup.hold_pulses({"time": time, "v(up)": quiet, "v(dn)": quiet}, VDD)
    assert (count, peak) == (0, 0.0)
    assert cycles == int((50e-9 - startup.FIRST_CLOCK) // startup.PERIOD)


def test_pulses_on_up_and_dn_are_each_counted():
    time, up = pulse_train([10e-9, 14e-9, 18e-9])
    _, dn = pulse_train([30e-9])
    count, peak, _ = startup.hold_pulses({"time": time, "v(up)": up, "v(dn)": dn}, VDD)
    assert count == 4
    assert peak == pytest.approx(VDD)


def test_glitch_below_half_supply_is_not_a_pulse():
    time, up = pulse_train([10e-9])
    up = 0.4 * up
    count, peak, _ = startup.hold_pulses({"time": time, "v(up)": up, "v(dn)": 0 * up}, VDD)
    assert count == 0
    assert peak == pytest.approx(0.4 * VDD)


def test_run_shorter_than_ten_cycles_fails():
    time, quiet = pulse_train([], span=30e-9)
    with pytest.raises(MeasurementError, match="fewer than"):
        startup.hold_pulses({"time": time, "v(up)": quiet, "v(dn)": quiet}, VDD)


def test_missing_output_fails():
    time, quiet = pulse_train([])
    with pytest.raises(KeyError):
        startup.hold_pulses({"time": time, "v(up)": quiet}, VDD)

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("level", [0.0, VDD])
def test_start_deck_sets_each_rail_and_holds(level):
    text = startup.start_deck(corner(), 4, level)
    assert (f".ic v(vctl)={level} v(xpump.trim_int)={level} "
            f"v(xpump.trim_prop)={level}") in text
    assert "v_hold hold_drv 0 {vdd}" in text
    assert "c1 vctl vdd" in text
    assert f"tran {startup.STEP:.4e} {startup.EN_RISE + startup.SPAN:.4e}" in text


def test_final_deck_raises_en_and_sets_no_rail():
    text = startup.final_deck(corner(), 4)
    assert f"alter v_en_final dc = {VDD}" in text
    assert ".ic" not in text
    assert text.index("alter v_en_final") < text.index("\nop\n")


def test_band_code_reaches_the_band_pins():
    text = startup.start_deck(corner(), 5, 0.0)
    assert "v_band0 band0_drv 0 {vdd}" in text
    assert "v_band1 band1_drv 0 0" in text
    assert "v_band2 band2_drv 0 {vdd}" in text


def test_leak_deck_releases_hold_and_steps_the_window():
    text = startup.leak_deck(corner(), 4)
    assert "v_hold hold 0 0" in text
    for level in (0.25, VDD / 2, VDD - 0.25):
        assert f"alter v_vctl dc = {level:.4f}" in text


def shunt(text):
    options = [line for line in text.splitlines() if line.startswith(".options")]
    assert len(options) == 1
    fields = dict(field.split("=") for field in options[0].split()[1:] if "=" in field)
    return float(fields["rshunt"])


@pytest.mark.parametrize("deck", [lambda: startup.leak_deck(corner(), 4),
                                  lambda: startup.final_deck(corner(), 4),
                                  lambda: startup.start_deck(corner(), 4, 0.0)])
def test_every_operating_point_has_a_dc_path_on_floating_nets(deck):
    assert 0 < shunt(deck()) <= 1e13


def test_leak_shunt_is_far_below_the_leak_limit():
    worst = (VDD - startup.WINDOW_MARGIN) / shunt(startup.leak_deck(corner(), 4))
    assert worst < 1e-3 * startup.LEAK_LIMIT

# ----------------------------------------------------------------------------
# Settling figure
# ----------------------------------------------------------------------------


def start_runs(tau_low, tau_high, final=0.4):
    runs = {}
    for label, tau in (("low", tau_low), ("high", tau_high)):
        time = np.linspace(0, startup.EN_RISE + startup.SPAN, 14001)
        after = np.clip(time - startup.EN_RISE, 0, None)
        runs[label] = {"time": time, "trim": final * (1 - np.exp(-after / tau))}
    return runs


def test_settled_figure_is_the_slower_rail():
    figure = startup.settled_ns(start_runs(4e-9, 8e-9), {"trim": 0.4})
    assert figure == pytest.approx(8 * np.log(100), rel=1e-3)


def test_slow_trim_reads_as_the_run_span():
    figure = startup.settled_ns(start_runs(4e-9, 1e-6), {"trim": 0.4})
    assert figure == pytest.approx(startup.SPAN * 1e9)
    assert figure > 64


def test_missing_signal_is_not_a_figure():
    with pytest.raises(MeasurementError):
        startup.settled_ns(start_runs(4e-9, 8e-9), {"vctl": 0.35})


# ----------------------------------------------------------------------------
# Release of hold
# ----------------------------------------------------------------------------


def release_waves(vctl_step=-0.5e-3, vbp_dip=-2e-3, vbp_bump=0.0, early=0.0, drift=0.0,
                  points=2301):
    """vctl steps at the release and vbp dips and recovers within 1 ns, from 0.35 V.

    drift is a ramp on vbp from the start of the run that the base run shares.
    """
    time = np.linspace(0, startup.RELEASE + startup.RELEASE_SPAN, points)
    after = np.clip(time - startup.RELEASE, 0, None)
    vctl = 0.35 + vctl_step * (1 - np.exp(-after / 20e-12))
    vbp = (0.35 + drift * time / time[-1] + vbp_dip * np.sin(np.pi * np.clip(after / 1e-9, 0, 1))
           + vbp_bump * np.sin(np.pi * np.clip((after - 1e-9) / 0.5e-9, 0, 1)))
    vbp = np.where(time < startup.RELEASE / 2, vbp + early, vbp)
    return {"time": time, "v(vctl)": vctl, "v(vbp)": vbp}


def base_waves(drift=0.0, points=1701):
    return release_waves(vctl_step=0.0, vbp_dip=0.0, drift=drift, points=points)


def test_release_moves_known_answer():
    moves = startup.release_moves(release_waves(), base_waves())
    assert moves["vctl"] == pytest.approx(0.5e-3, rel=1e-3)
    assert moves["vbp"] == pytest.approx(2e-3, rel=1e-3)


@pytest.mark.parametrize("dip, bump", [(-2e-3, 1e-3), (-1e-3, 2e-3)])
def test_release_move_is_the_larger_excursion_either_way(dip, bump):
    moves = startup.release_moves(release_waves(vbp_dip=dip, vbp_bump=bump), base_waves())
    assert moves["vbp"] == pytest.approx(2e-3, rel=1e-3)


def test_release_move_takes_off_what_the_base_run_does_too():
    moves = startup.release_moves(release_waves(vbp_dip=-0.2e-3, drift=0.4e-3),
                                  base_waves(drift=0.4e-3))
    assert moves["vbp"] == pytest.approx(0.2e-3, rel=1e-2)
    unmatched = startup.release_moves(release_waves(vbp_dip=-0.2e-3, drift=0.4e-3), base_waves())
    assert unmatched["vbp"] == pytest.approx(0.4e-3, rel=1e-2)


def test_release_move_ignores_the_run_before_the_release():
    moves = startup.release_moves(release_waves(vbp_dip=-0.2e-3, early=5e-3), base_waves())
    assert moves["vbp"] == pytest.approx(0.2e-3, rel=1e-3)


def test_release_without_vbp_fails():
    waves = release_waves()
    del waves["v(vbp)"]
    with pytest.raises(MeasurementError, match="lacks"):
        startup.release_moves(waves, base_waves())


def test_base_without_vctl_fails():
    base = base_waves()
    del base["v(vctl)"]
    with pytest.raises(MeasurementError, match="lacks"):
        startup.release_moves(release_waves(), base)


def test_short_base_run_fails():
    base = {name: values[:1000] for name, values in base_waves().items()}
    with pytest.raises(MeasurementError, match="span"):
        startup.release_moves(release_waves(), base)


def test_release_outside_the_run_fails():
    waves = release_waves()
    with pytest.raises(MeasurementError, match="outside"):
        startup.release_moves(waves, base_waves(), release=waves["time"][-1] + 1e-9)


def test_garbled_release_run_fails():
    waves = release_waves()
    waves["v(vctl)"][100] = np.inf
    with pytest.raises(MeasurementError):
        startup.release_moves(waves, base_waves())


def test_release_deck_drops_hold_from_the_operating_point_with_c_2():
    text = startup.release_deck(corner(), 4)
    assert (f"v_hold hold_drv 0 pwl(0 {{vdd}} {startup.RELEASE:.4e} {{vdd}} "
            f"{startup.RELEASE + startup.EDGE:.4e} 0)") in text
    assert "v_en en_drv 0 {vdd}" in text
    assert "v_ref ref 0 0" in text and "v_fb fb 0 0" in text
    assert "c1 vctl vdd" in text and "c2 vbp vdd" in text
    assert ".ic" not in text
    assert f"{startup.RELEASE + startup.RELEASE_SPAN:.4e} 0 {startup.RELEASE_STEP:.4e}" in text


def test_base_deck_keeps_hold_high():
    text = startup.release_deck(corner(), 4, released=False)
    assert "v_hold hold_drv 0 {vdd}" in text
    assert "pwl" not in text.split("v_hold", 1)[1].splitlines()[0]
