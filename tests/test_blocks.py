# ============================================================================
# test_blocks.py         known-answer tests of the kick measurement
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from bausel import blocks
from bausel.measure import MeasurementError
from bausel.spice import Corner

F0      = 5e9
KP      = -30e9                # Hz/V, a lower vbp speeds the ring
TAU     = 1.4e-9
DIP     = 1e-3                 # vbp excursion of one kick, V
CURRENT = 12e-6
START   = blocks.KICK_START
STOP    = blocks.KICK_STOP


def kicked(sign, tau=TAU, kp=KP, current=CURRENT, early=0.0):
    """One kick run: vbp dips (sign 1) or rises (sign -1) and decays with tau."""
    t = np.arange(0, STOP, 1e-12)
    after = np.clip(t - START, 0, None)
    dvbp = -sign * DIP * np.exp(-after / tau) * (t >= START)
    phase = F0 * t + kp * (-sign * DIP) * tau * (1 - np.exp(-after / tau)) + early * F0 * t
    probe = np.where((t >= START) & (t < START + 100e-12), sign * current, 0.0) + 1e-7
    return {"time": t, "diff": np.sin(2 * np.pi * phase), "vbp": 0.35 + dvbp,
            "vbn": np.full_like(t, 0.33), "i(vprop)": probe}


def expected_k_p(kp=KP, current=CURRENT):
    shift = 2 * abs(kp) * DIP * TAU
    return shift / (2 * current * 100e-12)


def test_kick_of_a_known_ring():
    response = blocks.kick_response(kicked(1), kicked(-1))
    assert response["k_p"] == pytest.approx(expected_k_p(), rel=0.01)
    assert response["charge"] == pytest.approx(2 * CURRENT * 100e-12, rel=0.01)
    assert response["dfdvbp"] == pytest.approx(KP, rel=0.02)
    assert response["gained"] / response["area_vbp"] == pytest.approx(KP, rel=0.02)


def test_kick_scales_with_gain_and_charge():
    doubled = blocks.kick_response(kicked(1, kp=2 * KP), kicked(-1, kp=2 * KP))
    assert doubled["k_p"] == pytest.approx(expected_k_p(kp=2 * KP), rel=0.01)
    more_charge = blocks.kick_response(kicked(1, current=2 * CURRENT),
                                       kicked(-1, current=2 * CURRENT))
    assert more_charge["k_p"] == pytest.approx(expected_k_p(current=2 * CURRENT), rel=0.01)


def test_swapped_kicks_fail():
    with pytest.raises(MeasurementError):
        blocks.kick_response(kicked(-1), kicked(1))


def test_runs_that_differ_before_the_kick_fail():
    with pytest.raises(MeasurementError):
        blocks.kick_response(kicked(1), kicked(-1, early=1e-3))


def test_missing_probe_fails():
    up = kicked(1)
    del up["i(vprop)"]
    with pytest.raises(KeyError):
        blocks.kick_response(up, kicked(-1))


def test_tail_limit_of_a_geometric_series():
    values = [1 - 0.6 ** k for k in (3, 4, 5)]
    assert blocks.tail_limit(values) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("values", [[0.1, 0.2, 0.35], [0.1, 0.2, 0.1], [0.1, 0.2, 0.295]])
def test_tail_that_does_not_settle_fails(values):
    with pytest.raises(MeasurementError):
        blocks.tail_limit(values)


# ----------------------------------------------------------------------------
# Exponential tail limit
# ----------------------------------------------------------------------------


def short(waves, stop):
    keep = waves["time"] <= stop
    return {name: values[keep] for name, values in waves.items()}


def test_limit_of_a_slow_tail_cut_early():
    slow = 3 * TAU
    up, dn = short(kicked(1, tau=slow), 7e-9), short(kicked(-1, tau=slow), 7e-9)
    response = blocks.kick_limit(up, dn)
    assert response["tau"] == pytest.approx(slow, rel=0.01)
    assert response["k_p"] == pytest.approx(expected_k_p() * 3, rel=0.005)
    assert response["gained"] < 0.8 * response["shift"]


def test_limit_scales_with_gain_and_charge():
    doubled = blocks.kick_limit(kicked(1, kp=2 * KP), kicked(-1, kp=2 * KP))
    assert doubled["k_p"] == pytest.approx(expected_k_p(kp=2 * KP), rel=0.005)
    more_charge = blocks.kick_limit(kicked(1, current=2 * CURRENT),
                                    kicked(-1, current=2 * CURRENT))
    assert more_charge["k_p"] == pytest.approx(expected_k_p(current=2 * CURRENT), rel=0.005)


def test_limit_of_swapped_kicks_fails():
    with pytest.raises(MeasurementError):
        blocks.kick_limit(kicked(-1), kicked(1))


def test_limit_of_a_run_shorter_than_its_fit_fails():
    with pytest.raises(MeasurementError):
        blocks.kick_limit(short(kicked(1), START + 1e-9), short(kicked(-1), START + 1e-9))


def test_limit_of_a_garbled_vbp_fails():
    up = kicked(1)
    up["vbp"] = np.full_like(up["vbp"], np.nan)
    with pytest.raises(MeasurementError):
        blocks.kick_limit(up, kicked(-1))

# ----------------------------------------------------------------------------
# Kick decks
# ----------------------------------------------------------------------------


def corner():
    return Corner("tt", 0.7, 25, Path("header.spice"), Path("cells.spice"), {"cap_scale": "1"})


def test_chain_deck_takes_the_step_and_can_leave_divp_off():
    lean = blocks.chain_deck(corner(), 4, 0.35, 9e-9, 10, 1, step=2e-12, divp=False)
    assert "tran 2.000000e-12 9.000000e-09 0 2.000000e-12" in lean
    assert "xdivp" not in lean and "v(fb)" not in lean
    assert "xdiv2 outp outn d2 d2b" in lean and "xbuf outp outn" in lean
    full = blocks.chain_deck(corner(), 4, 0.35, 9e-9, 10)
    assert "tran 1.000000e-12" in full
    assert "xdivp d2" in full and "v(fb)" in full


def test_kick_starts_where_it_is_asked():
    up = "\n".join(blocks.pump_drive(1, start=2.5e-9))
    assert "2.5000e-09 0 2.5200e-09 {vdd}" in up
    assert f"{2.5e-9 + blocks.KICK_WIDTH:.4e} {{vdd}}" in up


class Recorded:
    def __init__(self, deck):
        self.deck, self.cpu_s, self.wall_s = deck, 1.0, 1.0

    def waves(self):
        return {"time": np.zeros(2), "v(outp)": np.zeros(2), "v(outn)": np.zeros(2),
                "v(vbp)": np.zeros(2), "v(vbn)": np.zeros(2), "i(vprop)": np.zeros(2)}


def recorded_pair(monkeypatch, **options):
    decks = []

    def run_deck(deck, workdir, name):
        decks.append(deck)
        return Recorded(deck)

    monkeypatch.setattr(blocks, "run_deck", run_deck)
    monkeypatch.setattr(blocks, "run_dir", lambda label: Path("unused"))
    waves, start, _ = blocks.kick_pair(corner(), 4, 0.35, 20, **options)
    return decks, start


def test_kick_pair_runs_up_and_dn_at_its_own_step(monkeypatch):
    decks, start = recorded_pair(monkeypatch)
    assert len(decks) == 2 and start == blocks.KICK_START
    for deck in decks:
        assert f"tran {blocks.PAIR_STEP:.6e} {blocks.KICK_STOP:.6e}" in deck
    assert ("xdivp" in decks[0]) == blocks.PAIR_DIVP


def test_kick_pair_against_a_base_takes_its_step_and_timing(monkeypatch):
    base = dict(band=4, vctl=0.35, p_code=10, step=1e-12, kick_at=3e-9, tstop=6e-9,
                result=Recorded(""))
    decks, start = recorded_pair(monkeypatch, base=base)
    assert len(decks) == 1 and start == 3e-9
    assert "tran 1.000000e-12 6.000000e-09" in decks[0]
    assert "xdivp" in decks[0]


def test_kick_pair_rejects_a_base_at_another_point(monkeypatch):
    base = dict(band=5, vctl=0.35, p_code=10, step=1e-12, kick_at=3e-9, tstop=6e-9,
                result=Recorded(""))
    with pytest.raises(MeasurementError):
        recorded_pair(monkeypatch, base=base)


def test_chain_deck_goes_to_source_stepping_only_when_asked():
    corner = Corner("ss", 0.665, 125, Path("/nowhere/header.spice"), Path("/nowhere/cells.spice"))
    asked = blocks.chain_deck(corner, 7, 0.33, 6.8e-9, gmin_steps=0).splitlines()
    plain = blocks.chain_deck(corner, 7, 0.33, 6.8e-9).splitlines()
    assert ".options method=trap rshunt=1e+10 gminsteps=0" in asked
    assert not any("gminsteps" in line for line in plain)


class FakeNgspice:
    """run_deck stand-in: fails a deck that skips gmin stepping, or every deck, with the given log."""

    def __init__(self, log, every=False):
        self.log = log
        self.every = every
        self.decks = []

    def __call__(self, deck, workdir, name, **options):
        self.decks.append(deck)
        if self.log is not None and (self.every or "gminsteps=0" in deck):
            (workdir / f"{name}.log").write_text(self.log)
            raise blocks.SimulationError(f"{name}: ngspice exit 1")
        return "result"


def stepping_deck(steps):
    return ".options method=trap" + ("" if steps is None else f" gminsteps={steps}")


@pytest.mark.parametrize("log, kept, runs", [
    (None, 0, 1),
    ("Note: Starting source stepping\nWarning: source stepping failed\n", None, 2),
])
def test_source_stepping_falls_back_to_gmin_stepping(tmp_path, monkeypatch, log, kept, runs):
    fake = FakeNgspice(log)
    monkeypatch.setattr(blocks, "run_deck", fake)
    result, used = blocks.run_stepping(stepping_deck, tmp_path, "chain", 0)
    assert (result, used, len(fake.decks)) == ("result", kept, runs)


@pytest.mark.parametrize("log, steps", [
    ("Error: Transient op failed, timestep too small\n", 0),
    ("Warning: source stepping failed\n", None),
    ("Warning: source stepping failed\n", 0),
])
def test_other_failures_are_not_run_again(tmp_path, monkeypatch, log, steps):
    fake = FakeNgspice(log, every=True)
    monkeypatch.setattr(blocks, "run_deck", fake)
    with pytest.raises(blocks.SimulationError):
        blocks.run_stepping(stepping_deck, tmp_path, "chain", steps)
    assert len(fake.decks) <= 2
