# ==========================================================================
# test_noise.py  multiplier input current noise fit
# ==========================================================================

import numpy as np
import pytest

from flucap.noise import CurrentNoise, NoiseError, fit_current_noise

FREQ = np.logspace(3, 7, 41)
KNOWN = CurrentNoise(white=1.2e-21, corner=150e3)


def test_known_spectrum_recovered():
    fitted = fit_current_noise(FREQ, KNOWN.density(FREQ), 0.7e6)
    assert fitted.white == pytest.approx(1.2e-21, rel=1e-6)
    assert fitted.corner == pytest.approx(150e3, rel=1e-6)


def test_density_known_answer():
    # 1.2e-21 A^2/Hz doubled by flicker at the corner
    assert KNOWN.density(150e3) == pytest.approx(np.sqrt(2.4e-21), rel=1e-9)
    assert KNOWN.density(1e9) == pytest.approx(34.64e-12, rel=1e-3)


def test_power_and_amplitude_not_confused():
    # A spectrum handed over as A^2/Hz instead of A/sqrt(Hz) must not fit
    with pytest.raises(NoiseError):
        fit_current_noise(FREQ, KNOWN.psd(FREQ), 0.7e6)


def test_doubled_spectrum_reads_four_times_the_power():
    fitted = fit_current_noise(FREQ, 2 * KNOWN.density(FREQ), 0.7e6)
    assert fitted.white == pytest.approx(4.8e-21, rel=1e-6)


def test_flat_spectrum_has_no_corner():
    fitted = fit_current_noise(FREQ, np.full(FREQ.size, 30e-12), 0.7e6)
    assert fitted.corner == pytest.approx(0, abs=1.0)
    assert fitted.density(1e5) == pytest.approx(30e-12, rel=1e-6)


@pytest.mark.parametrize("case", ["empty", "nan", "length", "falling", "zero", "few"])
def test_garbled_spectra_fail(case):
    freq, density = FREQ.copy(), KNOWN.density(FREQ)
    if case == "empty":
        freq, density = np.array([]), np.array([])
    elif case == "nan":
        density[5] = np.nan
    elif case == "length":
        density = density[:-1]
    elif case == "falling":
        freq = freq[::-1]
    elif case == "zero":
        density[3] = 0
    elif case == "few":
        freq, density = freq[:5], density[:5]
    with pytest.raises(NoiseError):
        fit_current_noise(freq, density, 0.7e6)


def test_negative_frequency_refused():
    with pytest.raises(NoiseError):
        KNOWN.psd([-1.0])
