# ==========================================================================
# noise.py  input current noise of the capacitance multiplier
# ==========================================================================

from dataclasses import dataclass

import numpy as np

FIT_TOLERANCE = 0.10            # rms relative residual of the spectrum fit
MIN_POINTS = 8


class NoiseError(ValueError):
    pass


@dataclass(frozen=True)
class CurrentNoise:
    """In-band input current noise, white plus flicker, as a one-sided
    spectral density."""

    white: float                # A^2/Hz
    corner: float               # Hz, where flicker equals the white part

    def psd(self, freq):
        freq = np.asarray(freq, dtype=float)
        if np.any(freq <= 0):
            raise NoiseError("noise frequencies must be positive")
        return self.white * (1 + self.corner / freq)

    def density(self, freq):
        """Amplitude density in A/sqrt(Hz)."""
        return np.sqrt(self.psd(freq))


def fit_current_noise(freq, density, stop):
    """White and flicker parts of a .noise spectrum (A/sqrt(Hz)) up to stop.

    Below the multiplier's second corner the node-A noise reaches the input
    scaled by the mirror, so stop is that corner. The fit weights each point
    by its own level, so the flicker end and the floor count alike."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or density.shape != freq.shape:
        raise NoiseError(f"{density.size} densities for {freq.size} frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise NoiseError("spectrum holds NaN or infinite values")
    if freq.size == 0 or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise NoiseError("frequencies must be positive and rising")
    if np.any(density <= 0):
        raise NoiseError("spectrum holds zero or negative densities")
    band = freq <= stop
    if band.sum() < MIN_POINTS:
        raise NoiseError(f"{band.sum()} points below {stop:.3g} Hz, at least {MIN_POINTS} needed")

    psd = density[band] ** 2
    basis = np.column_stack([np.ones(band.sum()), 1 / freq[band]]) / psd[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(band.sum()), rcond=None)
    if not white > 0:
        raise NoiseError(f"no white floor in the band (fitted {white:.3g} A^2/Hz)")
    flicker = max(flicker, 0.0)
    model = CurrentNoise(white, flicker / white)
    rms = float(np.sqrt(np.mean((model.psd(freq[band]) / psd - 1) ** 2)))
    if not rms < FIT_TOLERANCE:
        raise NoiseError(f"spectrum fit residual {rms:.3f} exceeds {FIT_TOLERANCE}")
    return model
