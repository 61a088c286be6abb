# ==========================================================================
# noise.py  input current noise of the capacitance multiplier
# ==========================================================================

from dataclasses import dataclass

import numpy as np

FIT_TOLERANCE = 0.10            # rms relative residual of the spectrum fit
MIN_POINTS = 8
SLOPE_RANGE = (0.5, 2.0)        # flicker slopes the fit may take


class NoiseError(ValueError):
    pass


@dataclass(frozen=True)
class CurrentNoise:
    """In-band input current noise, white plus flicker, as a one-sided
    spectral density."""

    white: float                # A^2/Hz
    corner: float               # Hz, where flicker equals the white part
    slope: float = 1.0          # flicker falls as 1/f^slope

    def psd(self, freq):
        freq = np.asarray(freq, dtype=float)
        if np.any(freq <= 0):
            raise NoiseError("noise frequencies must be positive")
        return self.white * (1 + (self.corner / freq) ** self.slope)

    def density(self, freq):
        """Amplitude density in A/sqrt(Hz)."""
        return np.sqrt(self.psd(freq))


def fit_current_noise(freq, density, stop):
    """White and flicker parts of a .noise spectrum (A/sqrt(Hz)) up to stop.

    Below the multiplier's second corner the node-A noise reaches the input
    scaled by the mirror, so stop is that corner. The fit weights each point
    by its own level, so the flicker end and the floor count alike. The
    kit's flicker exponents are 0.84 to 1.2, so the flicker slope is fitted
    too, from a 1/f start."""
    from scipy.optimize import least_squares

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

    freq, psd = freq[band], density[band] ** 2
    basis = np.column_stack([np.ones(freq.size), 1 / freq]) / psd[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(freq.size), rcond=None)
    if not white > 0:
        raise NoiseError(f"no white floor in the band (fitted {white:.3g} A^2/Hz)")
    corner = max(flicker / white, freq[0] * 1e-3)

    # white over its start, log corner and slope, so every value is near one
    def noise_of(values):
        return CurrentNoise(white * values[0], np.exp(values[1]), values[2])

    def residual(values):
        return noise_of(values).psd(freq) / psd - 1

    result = least_squares(residual, [1.0, np.log(corner), 1.0],
                           bounds=([1e-6, -np.inf, SLOPE_RANGE[0]], [np.inf, np.inf, SLOPE_RANGE[1]]),
                           method="trf", xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=2000)
    if not result.success:
        raise NoiseError(f"spectrum fit did not converge: {result.message}")
    model = noise_of(result.x)
    rms = float(np.sqrt(np.mean(residual(result.x) ** 2)))
    if not rms < FIT_TOLERANCE:
        raise NoiseError(f"spectrum fit residual {rms:.3f} exceeds {FIT_TOLERANCE}")
    return model
