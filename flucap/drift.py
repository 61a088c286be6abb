# ==========================================================================
# drift.py  band search, lock point and drift of a fixed band
# ==========================================================================

from dataclasses import dataclass

import numpy as np

from flucap import measure


class DriftError(ValueError):
    pass


@dataclass(frozen=True)
class Serving:
    band: int
    frequency: float
    miss: float


# --------------------------------------------------------------------------
# Oscillation
# --------------------------------------------------------------------------

def tone(time, swing, settle, count, swing_min):
    """Frequency in Hz over count periods of the differential swing, after
    the first settle rising zero crossings.

    A window whose peak stays under swing_min has failed, because the dying
    ring of a start-up kick still crosses zero.
    """
    try:
        time, swing = measure._trace(time, swing)
    except measure.MeasureError as error:
        raise DriftError(str(error)) from None
    first, last = _window(time, swing, settle, count)
    window = (time >= first) & (time <= last)
    peak = float(np.max(np.abs(swing[window])))
    if not peak >= swing_min:
        raise DriftError(f"peak swing {peak:.3f} V under {swing_min} V, no oscillation")
    return count / (last - first)


def common_mode(time, tank_p, tank_n, settle, count):
    """Time average of the tank's common mode over the window that tone counts."""
    try:
        time, tank_p = measure._trace(time, tank_p)
        time, tank_n = measure._trace(time, tank_n)
    except measure.MeasureError as error:
        raise DriftError(str(error)) from None
    first, last = _window(time, tank_p - tank_n, settle, count)
    inside = (time > first) & (time < last)
    t = np.concatenate([[first], time[inside], [last]])
    level = np.interp(t, time, (tank_p + tank_n) / 2)
    return float(np.sum(np.diff(t) * (level[1:] + level[:-1]) / 2) / (last - first))


def _window(time, swing, settle, count):
    if count < 1 or int(count) != count or settle < 0 or int(settle) != settle:
        raise DriftError(f"settle {settle} and count {count} must be whole, count at least 1")
    try:
        edges = measure.crossings(time, swing, 0.0, "rising")
    except measure.MeasureError as error:
        raise DriftError(str(error)) from None
    settle, count = int(settle), int(count)
    if edges.size < settle + count + 1:
        raise DriftError(f"{edges.size} rising crossings, {settle + count + 1} needed")
    return edges[settle], edges[settle + count]


# --------------------------------------------------------------------------
# Band search
# --------------------------------------------------------------------------

def serving_bands(frequency_at, targets, bands, start):
    """The band nearest each target at mid control, as the calibration keeps it.

    frequency_at(band) gives a band's frequency at mid control, and the
    frequency must fall as the code rises. Bands are heard only as the walk
    needs them. Returns one Serving a target and every band heard. A target
    beyond the bank's end band has a positive miss, the distance to it.
    """
    heard = {}

    def hear(band):
        if band not in heard:
            value = frequency_at(band)
            if not (np.isfinite(value) and value > 0):
                raise DriftError(f"band {band} gives frequency {value}")
            heard[band] = float(value)
            ordered = sorted(heard)
            falls = [heard[high] < heard[low] for low, high in zip(ordered, ordered[1:])]
            if not all(falls):
                raise DriftError(f"bands {ordered} do not fall in frequency as the code rises")
        return heard[band]

    if bands < 2 or not 0 <= start < bands - 1:
        raise DriftError(f"start band {start} must lie below the last of {bands} bands")
    spacing = hear(start) - hear(start + 1)

    result = []
    for target in targets:
        if not (np.isfinite(target) and target > 0):
            raise DriftError(f"target {target} is not a frequency")

        # coarse jumps by the spacing, at most one visit a band
        band = min(heard, key=lambda code: abs(heard[code] - target))
        for _ in range(bands):
            jump = int(round((hear(band) - target) / spacing))
            landing = int(np.clip(band + jump, 0, bands - 1))
            if landing == band or landing in heard:
                break
            band = landing

        # single steps until the target lies between two bands
        while True:
            if hear(band) > target and band + 1 < bands and hear(band + 1) > target:
                band += 1
            elif hear(band) < target and band > 0 and hear(band - 1) < target:
                band -= 1
            else:
                break

        other = band + 1 if heard[band] > target else band - 1
        choice = band
        if 0 <= other < bands and abs(hear(other) - target) < abs(heard[band] - target):
            choice = other
        miss = 0.0
        if (choice == 0 and heard[0] < target) or (choice == bands - 1 and heard[choice] > target):
            miss = abs(heard[choice] - target)
        result.append(Serving(choice, heard[choice], miss))
    return result, dict(heard)


# --------------------------------------------------------------------------
# Lock point, drift and margin
# --------------------------------------------------------------------------

def _finite(values, what):
    try:
        values = np.atleast_1d(np.asarray(values, dtype=float))
    except (TypeError, ValueError):
        raise DriftError(f"{what} are not numbers") from None
    if values.ndim != 1 or values.size == 0:
        raise DriftError(f"{what} must be a non-empty list")
    if not np.all(np.isfinite(values)):
        raise DriftError(f"{what} hold NaN or infinite values")
    return values


def _scalar(value, what):
    values = _finite(value, what)
    if values.size != 1:
        raise DriftError(f"{what} must be one number")
    return float(values[0])


def lock_control(target, v_mid, reach, f_low, f_mid, f_high):
    """Control voltage that gives target, from the band's two segments
    between vmid - reach, vmid and vmid + reach.

    A target beyond the segments is held at the end of the range, where a
    railed loop would sit.
    """
    target, v_mid, reach, f_low, f_mid, f_high = _finite([target, v_mid, reach, f_low, f_mid, f_high],
                                                         "lock point inputs")
    if not reach > 0:
        raise DriftError(f"reach {reach} V must be positive")
    if not f_low < f_mid < f_high:
        raise DriftError(f"band frequencies {f_low:.6g}, {f_mid:.6g}, {f_high:.6g} do not rise with control")
    if target >= f_mid:
        ctrl = v_mid + reach * (target - f_mid) / (f_high - f_mid)
    else:
        ctrl = v_mid + reach * (target - f_mid) / (f_mid - f_low)
    return float(np.clip(ctrl, v_mid - reach, v_mid + reach))


def worst_drift(reference, moved):
    """Largest move of a fixed band and control from its calibration
    frequency, with its sign, and the index of the condition."""
    reference = _scalar(reference, "calibration frequency")
    change = _finite(moved, "frequencies at fixed control") - reference
    index = int(np.argmax(np.abs(change)))
    return float(change[index]), index


def lowest(values):
    """Smallest of values and its index."""
    values = _finite(values, "values")
    index = int(np.argmin(values))
    return float(values[index]), index


def hold_margin(target, f_low, f_high, miss=0.0):
    """Smallest distance of target inside the band's matched range, over
    the conditions, and the index of the worst.

    f_low and f_high are the band's frequencies at the two ends of the
    range at each condition. The margin is negative where the loop can no
    longer hold the target. A target that misses the bank at calibration
    fails calibration, so its margin is at most minus the miss.
    """
    target = _scalar(target, "target")
    miss = _scalar(miss, "miss")
    low = _finite(f_low, "low-end frequencies")
    high = _finite(f_high, "high-end frequencies")
    if low.shape != high.shape:
        raise DriftError(f"{low.size} low-end and {high.size} high-end frequencies")
    if np.any(high <= low):
        raise DriftError("a band's frequency does not rise over the control range")
    if miss < 0:
        raise DriftError(f"miss {miss} is negative")
    room = np.minimum(target - low, high - target)
    index = int(np.argmin(room))
    margin = float(room[index])
    if miss > 0:
        margin = min(margin, -float(miss))
    return margin, index
