# ==========================================================================
# phasenoise.py  phase noise, loop transfer functions and jitter
# ==========================================================================

from dataclasses import dataclass

import numpy as np


class PhaseNoiseError(ValueError):
    pass


# --------------------------------------------------------------------------
# Spectra
# --------------------------------------------------------------------------

def _spectrum(freq, values, what):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.ndim != 1 or freq.size < 2:
        raise PhaseNoiseError(f"{what}: at least two frequency points are needed")
    if values.shape != freq.shape:
        raise PhaseNoiseError(f"{what}: {values.size} values for {freq.size} frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise PhaseNoiseError(f"{what}: NaN or infinite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise PhaseNoiseError(f"{what}: frequencies must be positive and rising")
    if np.any(values < 0):
        raise PhaseNoiseError(f"{what}: negative density")
    return freq, values


def resample(freq, density, grid):
    """Log-log interpolation of a density onto grid, which must lie inside freq."""
    freq, density = _spectrum(freq, density, "density")
    grid = np.asarray(grid, dtype=float)
    if grid.min() < freq[0] * (1 - 1e-9) or grid.max() > freq[-1] * (1 + 1e-9):
        raise PhaseNoiseError(f"grid {grid.min():.4g} to {grid.max():.4g} Hz lies outside the "
                              f"spectrum's {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    floor = np.max(density) * 1e-30 + 1e-300
    logged = np.log(np.maximum(density, floor))
    return np.exp(np.interp(np.log(grid), np.log(freq), logged))


def integrate(freq, density, f_low, f_high):
    """Integral of a density from f_low to f_high. Each interval is taken as
    a power law between its end points, so steep slopes need no fine grid."""
    freq, density = _spectrum(freq, density, "density")
    if not 0 < f_low < f_high:
        raise PhaseNoiseError(f"integration band {f_low} to {f_high} Hz is empty")
    if f_low < freq[0] * (1 - 1e-9) or f_high > freq[-1] * (1 + 1e-9):
        raise PhaseNoiseError(f"band {f_low:.4g} to {f_high:.4g} Hz lies outside the spectrum's "
                              f"{freq[0]:.4g} to {freq[-1]:.4g} Hz")
    inside = (freq > f_low) & (freq < f_high)
    edges = np.concatenate([[f_low], freq[inside], [f_high]])
    values = resample(freq, density, edges)

    total = 0.0
    for a, b, ya, yb in zip(edges[:-1], edges[1:], values[:-1], values[1:]):
        if ya <= 0 or yb <= 0:
            total += 0.5 * (ya + yb) * (b - a)
            continue
        slope = np.log(yb / ya) / np.log(b / a)
        if abs(slope + 1) < 1e-9:
            total += ya * a * np.log(b / a)
        else:
            total += ya * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return total


def jitter_from_ssb(freq, ssb, carrier, f_low, f_high):
    """rms jitter in seconds of L(f), given as a ratio per Hz, both sidebands counted."""
    if not carrier > 0:
        raise PhaseNoiseError(f"carrier {carrier} is not positive")
    phase = np.sqrt(2 * integrate(freq, ssb, f_low, f_high))
    return phase / (2 * np.pi * carrier)


def jitter_from_dbc(freq, ssb_dbc, carrier, f_low, f_high):
    """rms jitter in seconds of L(f) in dBc/Hz."""
    ssb = 10 ** (np.asarray(ssb_dbc, dtype=float) / 10)
    return jitter_from_ssb(freq, ssb, carrier, f_low, f_high)


def dbc(ssb):
    return 10 * np.log10(np.maximum(np.asarray(ssb, dtype=float), 1e-300))


# --------------------------------------------------------------------------
# Loop
# --------------------------------------------------------------------------

@dataclass
class Loop:
    """Charge-pump loop built on the measured pump-node-to-ctrl
    transimpedance (complex, ohm, on freq), kvco in Hz/V and icp in A."""

    freq: np.ndarray
    transimpedance: np.ndarray
    icp: float
    kvco: float
    ratio: float

    def __post_init__(self):
        self.freq = np.asarray(self.freq, dtype=float)
        self.transimpedance = np.asarray(self.transimpedance, dtype=complex)
        if self.freq.ndim != 1 or self.freq.size < 2 or self.transimpedance.shape != self.freq.shape:
            raise PhaseNoiseError("transimpedance and frequencies differ in shape")
        if not (np.all(np.isfinite(self.freq)) and np.all(np.isfinite(self.transimpedance))):
            raise PhaseNoiseError("transimpedance holds NaN or infinite values")
        if self.freq[0] <= 0 or np.any(np.diff(self.freq) <= 0):
            raise PhaseNoiseError("frequencies must be positive and rising")
        for name in ("icp", "kvco", "ratio"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise PhaseNoiseError(f"{name} = {value} must be positive")

    @property
    def open_loop(self):
        return self.icp * self.transimpedance * self.kvco / (2j * np.pi * self.freq * self.ratio)

    @property
    def low_pass(self):
        """Output over input phase, divided by N, so 1 in band."""
        gain = self.open_loop
        return gain / (1 + gain)

    @property
    def high_pass(self):
        """Output phase over the oscillator's own phase, 1 out of band."""
        return 1 / (1 + self.open_loop)

    def bandwidth(self):
        """Closed-loop -3 dB frequency of the low-pass response."""
        magnitude = np.abs(self.low_pass)
        peak = int(np.argmax(magnitude))
        below = np.flatnonzero(magnitude < 1 / np.sqrt(2))
        below = below[below > peak]
        if below.size == 0:
            raise PhaseNoiseError("the closed loop has no -3 dB point inside the sweep")
        k = below[0]
        return float(np.exp(np.interp(np.log(1 / np.sqrt(2)),
                                      np.log(magnitude[[k, k - 1]]),
                                      np.log(self.freq[[k, k - 1]]))))

    def phase_margin(self):
        gain = self.open_loop
        magnitude = np.abs(gain)
        cross = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
        if cross.size == 0:
            raise PhaseNoiseError("the open loop has no unity-gain crossing inside the sweep")
        k = cross[0]
        phase = np.unwrap(np.angle(gain))
        at = np.interp(0.0, -np.log(magnitude[[k, k + 1]]), phase[[k, k + 1]])
        return float(np.degrees(np.pi + at))

    def ctrl_to_ssb(self, density):
        """Output L(f) of a one-sided ctrl voltage density in V^2/Hz,
        measured with the loop open."""
        phase = np.asarray(density) * (self.kvco / self.freq) ** 2 * np.abs(self.high_pass) ** 2
        return phase / 2

    def reference_to_ssb(self, reference_ssb):
        return np.asarray(reference_ssb) * self.ratio ** 2 * np.abs(self.low_pass) ** 2

    def oscillator_to_ssb(self, oscillator_ssb):
        return np.asarray(oscillator_ssb) * np.abs(self.high_pass) ** 2

    def mash_to_ssb(self, f_ref, order=3):
        return mash_ssb(self.freq, f_ref, order) * np.abs(self.low_pass) ** 2


# --------------------------------------------------------------------------
# Analytic sources
# --------------------------------------------------------------------------

def mash_ssb(freq, f_ref, order=3):
    """Output phase noise of an order-m MASH divider with the loop open,
    (2 pi)^2 / (12 f_ref) (2 sin(pi f / f_ref))^(2(m - 1)). The first
    stage's quantization error is taken as uniform, of variance 1/12."""
    if order < 1 or not f_ref > 0:
        raise PhaseNoiseError(f"order {order} and reference {f_ref} must be positive")
    freq = np.asarray(freq, dtype=float)
    shaping = (2 * np.sin(np.pi * freq / f_ref)) ** (2 * (order - 1))
    return (2 * np.pi) ** 2 / (12 * f_ref) * shaping


def reference_ssb(freq, at_10khz_dbc=-130.0, floor_dbc=-150.0):
    """Reference phase noise falling 10 dB a decade from its 10 kHz value
    onto a flat floor."""
    freq = np.asarray(freq, dtype=float)
    return 10 ** (at_10khz_dbc / 10) * 1e4 / freq + 10 ** (floor_dbc / 10)


# --------------------------------------------------------------------------
# Switched pump current
# --------------------------------------------------------------------------

def switched_current(freq, states, white_at):
    """Mean low-frequency density of a current that flows in each state for
    its share of the reference cycle.

    states holds (share, density) pairs on freq. Each density is split into
    its white part, its value at white_at, and the excess below it. The
    white part folds back in proportion to the share and the slow excess in
    proportion to its square. The excess of every state is taken as one
    correlated source, because the same devices carry it.
    """
    freq = np.asarray(freq, dtype=float)
    white = 0.0
    excess = np.zeros_like(freq)
    for share, density in states:
        if not 0 <= share <= 1:
            raise PhaseNoiseError(f"share {share} lies outside 0 to 1")
        _, density = _spectrum(freq, density, "state density")
        floor = float(resample(freq, density, [white_at])[0])
        white += share * floor
        excess += share * np.sqrt(np.maximum(density - floor, 0))
    return white + excess ** 2


# --------------------------------------------------------------------------
# Oscillator impulse sensitivity
# --------------------------------------------------------------------------

@dataclass
class PhaseSteps:
    period: float               # s, free-running period
    phases: np.ndarray          # rad, kick phase after the last rising crossing
    shifts: np.ndarray          # rad, phase advance each kick left behind
    spread: float               # rad, largest rms wander of the phase inside a window


def phase_steps(reference, kicked, kicks, skip_cycles, guard=0.1):
    """Phase left behind by each charge kick in one transient.

    reference and kicked are the rising crossings of the differential tank
    voltage in two runs that differ only by the kicks, centred at kicks.
    The phase of the kicked run against the reference is averaged over a
    window from skip_cycles after each kick, once the amplitude has settled,
    to guard periods before the next one. Each kick's shift is the change
    from the previous window to its own.
    """
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    for name, edges in (("reference", reference), ("kicked", kicked)):
        if edges.ndim != 1 or edges.size < 4 or not np.all(np.isfinite(edges)):
            raise PhaseNoiseError(f"{name} crossings are missing or not numbers")
        if np.any(np.diff(edges) <= 0):
            raise PhaseNoiseError(f"{name} crossings are not strictly increasing")
    if kicks.ndim != 1 or kicks.size < 1 or not np.all(np.isfinite(kicks)) \
            or np.any(np.diff(kicks) <= 0):
        raise PhaseNoiseError("kick times are missing or not increasing")

    count = min(reference.size, kicked.size)
    reference, kicked = reference[:count], kicked[:count]
    period = float(np.median(np.diff(reference)))
    if np.any(np.abs(np.diff(reference) / period - 1) > 0.2):
        raise PhaseNoiseError("a reference crossing is missing or doubled")
    delay = kicked - reference
    if np.any(np.abs(delay) > 0.25 * period):
        raise PhaseNoiseError("the runs drift apart by over a quarter period, so crossings cannot be paired")
    before = reference < kicks[0] - guard * period
    if np.count_nonzero(before) < 2 or np.max(np.abs(delay[before])) > 1e-3 * period:
        raise PhaseNoiseError("the runs differ before the first kick")
    phase = -2 * np.pi * delay / period

    ends = np.concatenate([kicks[1:], [reference[-1] + period]])
    levels, spread = [0.0], 0.0
    for kick, end in zip(kicks, ends):
        window = (reference > kick + skip_cycles * period) & (reference < end - guard * period)
        if np.count_nonzero(window) < 2:
            raise PhaseNoiseError(f"the window after the kick at {kick:.4g} s holds fewer than two crossings")
        levels.append(float(np.mean(phase[window])))
        spread = max(spread, float(np.std(phase[window])))

    last = np.searchsorted(kicked, kicks) - 1
    if np.any(last < 0):
        raise PhaseNoiseError("a kick comes before the first crossing")
    phases = np.mod(2 * np.pi * (kicks - kicked[last]) / period, 2 * np.pi)
    return PhaseSteps(period, phases, np.diff(levels), spread)


def fourier_basis(phases, order):
    phases = np.asarray(phases, dtype=float)
    columns = [np.ones_like(phases)]
    for n in range(1, order + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    return np.column_stack(columns)


def fourier_fit(phases, values, order):
    """Coefficients a0, a1, b1, a2, b2 ... of a Fourier series through the points."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape:
        raise PhaseNoiseError("phases and values differ in shape")
    if phases.size < 2 * order + 3:
        raise PhaseNoiseError(f"{phases.size} points cannot fit a series of order {order}")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise PhaseNoiseError("phases or values hold NaN")
    coefficients, *_ = np.linalg.lstsq(fourier_basis(phases, order), values, rcond=None)
    return coefficients


@dataclass
class Sensitivity:
    """Phase per charge into tank_p, in rad/C, as a Fourier series in the
    oscillation phase. tank_n sees the same function half a cycle later."""

    coefficients: np.ndarray
    charge: float               # C, size of each kick
    steps: PhaseSteps
    scatter: float              # rad/C, rms of the points about the series

    def at(self, phases):
        order = (len(self.coefficients) - 1) // 2
        return fourier_basis(phases, order) @ self.coefficients

    def differential(self, phases):
        """Response to charge into tank_p that leaves through tank_n."""
        phases = np.asarray(phases, dtype=float)
        return self.at(phases) - self.at(phases + np.pi)

    def common(self, phases):
        """Response to the same charge into both tank nodes."""
        phases = np.asarray(phases, dtype=float)
        return self.at(phases) + self.at(phases + np.pi)

    @property
    def rms(self):
        grid = np.linspace(0, 2 * np.pi, 720, endpoint=False)
        return float(np.sqrt(np.mean(self.at(grid) ** 2)))


def sensitivity(steps, charge, order=6):
    if not charge > 0:
        raise PhaseNoiseError(f"kick charge {charge} is not positive")
    values = steps.shifts / charge
    coefficients = fourier_fit(steps.phases, values, order)
    fitted = fourier_basis(steps.phases, order) @ coefficients
    scatter = float(np.sqrt(np.mean((fitted - values) ** 2)))
    return Sensitivity(coefficients, charge, steps, scatter)


def oscillator_ssb(offsets, isf, phases, differential, common, noise_freq, carrier):
    """L(f) of the free-running oscillator from its sensitivity and the
    noise current densities of the tank at bias points through the cycle.

    differential and common are one-sided densities in A^2/Hz, a row for
    each bias point at phases, on noise_freq. They are those of (i_p - i_n)/2
    and (i_p + i_n)/2 with both tank nodes held. Their white parts, read at
    the carrier, fold in through the mean of the squared sensitivity. The
    excess at low frequency comes in through the mean of the sensitivity
    times the noise amplitude over the cycle.
    """
    offsets = np.asarray(offsets, dtype=float)
    phases = np.asarray(phases, dtype=float)
    differential = np.asarray(differential, dtype=float)
    common = np.asarray(common, dtype=float)
    rows = (phases.size, np.asarray(noise_freq).size)
    if differential.shape != rows or common.shape != rows:
        raise PhaseNoiseError(f"noise tables must be {rows[0]} bias points by {rows[1]} frequencies")
    if phases.size < 4:
        raise PhaseNoiseError("at least four bias points are needed over the cycle")
    for table in (differential, common):
        if not np.all(np.isfinite(table)) or np.any(table < 0):
            raise PhaseNoiseError("noise tables hold negative or non-finite densities")

    weight_d = isf.differential(phases)
    weight_c = isf.common(phases)
    white_d = np.array([resample(noise_freq, row, [carrier])[0] for row in differential])
    white_c = np.array([resample(noise_freq, row, [carrier])[0] for row in common])
    white = np.mean(weight_d ** 2 * white_d) + np.mean(weight_c ** 2 * white_c)

    excess = np.zeros_like(offsets)
    for table, weight, floor in ((differential, weight_d, white_d), (common, weight_c, white_c)):
        slow = np.array([resample(noise_freq, row, offsets) for row in table])
        amplitude = np.sqrt(np.maximum(slow - floor[:, None], 0))
        excess += np.mean(weight[:, None] * amplitude, axis=0) ** 2

    omega = 2 * np.pi * offsets
    return (white + excess) / (2 * omega ** 2)
