# ==========================================================================
# admittance.py  capacitance multiplier admittance model and fit
# ==========================================================================

from dataclasses import dataclass

import numpy as np

MIRROR_GAIN = 15.0
FIT_TOLERANCE = 0.05            # rms relative residual of a converged fit


class AdmittanceError(ValueError):
    pass


# --------------------------------------------------------------------------
# Model
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Multiplier:
    """Small-signal multiplier after equation 7 of "A 2.4-GHz Monolithic
    Fractional-N Frequency Synthesizer With Robust Phase-Switching Prescaler
    and Loop Capacitance Multiplier", Section IV-B. Node A is the mirror
    input, where the bottom plate of Ci and the mirror gates sit."""

    goa: float                  # S, conductance at the input
    cp2: float                  # F, parasitic at the input
    ci:  float                  # F, scaled capacitor
    cp1: float                  # F, parasitic at node A
    gm1: float                  # S, conductance of the mirror input
    m:   float = MIRROR_GAIN

    def admittance(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        gain = (1 + s * self.cp1 / ((self.m + 1) * self.gm1)) / (1 + s * (self.ci + self.cp1) / self.gm1)
        return self.goa + s * (self.cp2 + (self.m + 1) * self.ci * gain)

    def node_gain(self, freq):
        """Voltage at node A over the input voltage."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        return s * self.ci / (self.gm1 + s * (self.ci + self.cp1))

    def series_real(self, freq):
        """Real part of the input impedance, the resistance added to R1."""
        return float(np.real(1 / self.admittance(freq)))

    @property
    def c_eff(self):
        return self.cp2 + (self.m + 1) * self.ci

    @property
    def fc1(self):
        return self.goa / (2 * np.pi * self.c_eff)

    @property
    def fc2(self):
        return self.gm1 / (2 * np.pi * (self.ci + self.cp1))

    @property
    def fc3(self):
        return (self.m + 1) * self.gm1 / (2 * np.pi * self.cp1)

    @property
    def mirror_pole(self):
        """Pole of the mirror current gain, all of node A counted."""
        return self.gm1 / (2 * np.pi * self.cp1)


def series_resistance(gm1, m=MIRROR_GAIN):
    """Series resistance between the first two corners when Cp1 is small."""
    if not gm1 > 0:
        raise AdmittanceError(f"gm1 must be positive, not {gm1}")
    return 1 / ((m + 1) * gm1)


# --------------------------------------------------------------------------
# Fit
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Fit:
    multiplier: Multiplier
    rms: float                  # rms relative residual over both sweeps
    points: int                 # frequencies fitted


NAMES = ("goa", "cp2", "ci", "cp1", "gm1")


def _checked(freq, values, label):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freq.ndim != 1 or freq.size < 20:
        raise AdmittanceError(f"{label}: {freq.size} frequency points, at least 20 needed")
    if values.shape != freq.shape:
        raise AdmittanceError(f"{label}: {values.size} values for {freq.size} frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise AdmittanceError(f"{label}: sweep holds NaN or infinite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise AdmittanceError(f"{label}: frequencies must be positive and rising")
    if np.any(values == 0):
        raise AdmittanceError(f"{label}: sweep holds zero values")
    return freq, values


def _start(freq, admittance, node_gain, m):
    """Starting point read from the asymptotes of both sweeps."""
    omega = 2 * np.pi * freq
    low = np.argmin(np.abs(freq - 1e3))
    ci = admittance[low].imag / omega[low] / (m + 1)
    goa = max(admittance[0].real, 1e-12)
    share = np.clip(abs(node_gain[-1]), 0.05, 0.99)
    cp1 = ci * (1 / share - 1)
    gm1 = omega[low] * ci / max(abs(node_gain[low]), 1e-12)
    cp2 = max(admittance[-1].imag / omega[-1] - ci * cp1 / (ci + cp1), 0.01 * ci)
    return np.array([goa, cp2, ci, cp1, gm1])


def fit(freq, admittance, node_gain, m=MIRROR_GAIN):
    """Fit equation 7 to an input admittance sweep and the node A gain of the
    same run. The admittance alone fixes only Cp2 + Ci*Cp1/(Ci+Cp1), so the
    node A gain is needed to split Cp1 from Cp2. M is taken as known, because
    M, Ci, Cp1 and gm1 scale together."""
    from scipy.optimize import least_squares

    freq, admittance = _checked(freq, admittance, "admittance")
    freq_a, node_gain = _checked(freq, node_gain, "node gain")

    start = _start(freq, admittance, node_gain, m)

    def residual(scaled):
        model = Multiplier(*(scaled * start), m=m)
        ey = (model.admittance(freq) - admittance) / np.abs(admittance)
        ea = (model.node_gain(freq_a) - node_gain) / np.abs(node_gain)
        return np.concatenate([ey.real, ey.imag, ea.real, ea.imag])

    # Cp2 may reach zero. The other values stay positive, so the model stays finite.
    lower = np.array([1e-6, 0.0, 1e-6, 1e-6, 1e-6])
    result = least_squares(residual, np.ones(5), bounds=(lower, np.inf), method="trf",
                           x_scale="jac", xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=5000)
    if not result.success:
        raise AdmittanceError(f"fit did not converge: {result.message}")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if not rms < FIT_TOLERANCE:
        raise AdmittanceError(f"fit residual {rms:.3f} exceeds {FIT_TOLERANCE}")
    return Fit(Multiplier(*(result.x * start), m=m), rms, freq.size)

