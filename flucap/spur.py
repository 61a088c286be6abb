# ==========================================================================
# spur.py  reference spur from control-voltage ripple
# ==========================================================================

import numpy as np


class SpurError(ValueError):
    pass


def ripple_amplitude(time, values, frequency, start, periods):
    """Peak amplitude of the component of values at frequency, over exactly
    periods whole periods from start. A straight line through the window is
    taken out first, so a slow drift of the node does not leak into it."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise SpurError(f"time and values differ in shape: {time.shape} and {values.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SpurError("trace holds NaN or infinite values")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise SpurError("time must rise")
    if not frequency > 0:
        raise SpurError(f"frequency {frequency} must be positive")
    if periods < 1 or int(periods) != periods:
        raise SpurError(f"period count {periods} must be a positive integer")
    stop = start + int(periods) / frequency
    if start < time[0] or stop > time[-1]:
        raise SpurError("the window reaches outside the record")

    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.interp(t, time, values)
    if t.size < 8 * periods:
        raise SpurError(f"{t.size} points for {periods} periods, too coarse for a Fourier component")
    v = v - np.polyval(np.polyfit(t - start, v, 1), t - start)

    phasor = v * np.exp(-2j * np.pi * frequency * (t - start))
    component = np.sum(np.diff(t) * (phasor[1:] + phasor[:-1]) / 2) * 2 / (stop - start)
    return float(abs(component))


def gain(freq_low, freq_high, ctrl_low, ctrl_high):
    """Oscillator gain in Hz/V from two runs of one band."""
    values = np.array([freq_low, freq_high, ctrl_low, ctrl_high], dtype=float)
    if not np.all(np.isfinite(values)):
        raise SpurError("oscillator runs hold NaN or infinite values")
    if not ctrl_high > ctrl_low:
        raise SpurError("the control voltages must rise")
    kvco = (freq_high - freq_low) / (ctrl_high - ctrl_low)
    if not kvco > 0:
        raise SpurError(f"oscillator gain {kvco:.3g} Hz/V does not rise with the control voltage")
    return float(kvco)


def spur_dbc(kvco, amplitude, reference):
    """Reference spur of narrowband FM: a ripple of peak amplitude A at fref
    swings the oscillator by Kvco*A, so each sideband is Kvco*A/(2*fref)
    of the carrier."""
    if not (kvco > 0 and reference > 0 and np.isfinite(kvco) and np.isfinite(reference)):
        raise SpurError("oscillator gain and reference frequency must be positive")
    if not (amplitude > 0 and np.isfinite(amplitude)):
        raise SpurError(f"ripple amplitude {amplitude} must be positive")
    return float(20 * np.log10(kvco * amplitude / (2 * reference)))
