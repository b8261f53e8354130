# ============================================================================
# test_model_bench.py    noise spectra read from the model bench's logs
# ============================================================================

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model                                                      # noqa: E402
from bausel.spice import SimulationError                          # noqa: E402


def printed(density, freqs=model.NOISE_FREQS, drop=None):
    values = {}
    for k, (f, level) in enumerate(zip(freqs, density)):
        values[f"frequency[{k}]"] = f
        values[f"onoise_spectrum[{k}]"] = level
    if drop:
        del values[drop]
    return SimpleNamespace(values=values, workdir=Path("run"))


def test_spectra_square_the_density():
    density = np.linspace(1e-11, 2e-11, model.NOISE_FREQS.size)
    freqs, table = model.spectra([printed(density), printed(2 * density)])
    assert np.array_equal(freqs, model.NOISE_FREQS)
    assert table[0] == pytest.approx(density ** 2)
    assert table[1] == pytest.approx(4 * density ** 2)


def test_noise_sweep_matches_its_points():
    assert model.NOISE_FREQS[0] == 1e3 and model.NOISE_FREQS[-1] == pytest.approx(1e10)
    assert np.allclose(np.diff(np.log10(model.NOISE_FREQS)), 0.25)
    lines = model.noise_commands("v(sense)", "vinp")
    assert lines[0] == f"noise v(sense) vinp {model.NOISE_SWEEP}"
    assert f"print onoise_spectrum[{model.NOISE_FREQS.size - 1}]" in lines


def test_spectra_reject_a_missing_point():
    density = np.full(model.NOISE_FREQS.size, 1e-11)
    with pytest.raises(SimulationError):
        model.spectra([printed(density, drop="onoise_spectrum[7]")])


def test_spectra_reject_another_sweep():
    density = np.full(model.NOISE_FREQS.size, 1e-11)
    with pytest.raises(SimulationError):
        model.spectra([printed(density, freqs=model.NOISE_FREQS * 1.1)])
