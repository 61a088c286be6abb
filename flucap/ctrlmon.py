# ==========================================================================
# ctrlmon.py  window comparator thresholds, response and flop follow
# ==========================================================================

import math

import numpy as np

from flucap.measure import MeasureError, crossings


class CtrlmonError(ValueError):
    pass


def _one(times, what):
    if len(times) != 1:
        raise CtrlmonError(f"{what}: {len(times)} crossings, one expected")
    return float(times[0])


def _at(time, values, when):
    return float(np.interp(when, time, values))


# --------------------------------------------------------------------------
# Thresholds
# --------------------------------------------------------------------------

def switch_levels(time, ctrl, output, supply, start, stop):
    """ctrl where output rises and where it falls through half the supply,
    between start and stop. Exactly one edge of each is expected there."""
    if not (math.isfinite(supply) and supply > 0):
        raise CtrlmonError(f"supply {supply} is not a positive number")
    try:
        time, output = np.asarray(time, dtype=float), np.asarray(output, dtype=float)
        window = (time >= start) & (time <= stop)
        if np.count_nonzero(window) < 2:
            raise CtrlmonError(f"no samples between {start} and {stop} s")
        rising = crossings(time[window], output[window], supply / 2, "rising")
        falling = crossings(time[window], output[window], supply / 2, "falling")
    except MeasureError as error:
        raise CtrlmonError(str(error)) from None
    rise = _one(rising, "output rising")
    fall = _one(falling, "output falling")
    return _at(time, ctrl, rise), _at(time, ctrl, fall)


def window_thresholds(record, supply, high_span, low_span):
    """Assert and release levels of both outputs from one ramp record.

    record holds time, ctrl, above and below. The upper ramp (high_span)
    raises ctrl through the upper threshold and lowers it back, and the
    lower ramp (low_span) does the opposite. Hysteresis is the release
    level's distance back toward the centre, so it is positive."""
    time, ctrl = record["time"], record["ctrl"]
    high_assert, high_release = switch_levels(time, ctrl, record["above"], supply, *high_span)
    low_assert, low_release = switch_levels(time, ctrl, record["below"], supply, *low_span)
    if not low_assert < high_assert:
        raise CtrlmonError(f"lower threshold {low_assert:.4f} V is not below upper {high_assert:.4f} V")
    return {
        "high": high_assert,
        "high_release": high_release,
        "high_hysteresis": high_assert - high_release,
        "low": low_assert,
        "low_release": low_release,
        "low_hysteresis": low_release - low_assert,
    }


def spread(values):
    """Sample standard deviation of at least two finite values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise CtrlmonError(f"a spread needs at least two values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise CtrlmonError("spread of values with NaN or infinity")
    return float(np.std(values, ddof=1))


# --------------------------------------------------------------------------
# Response and flop follow
# --------------------------------------------------------------------------

def response(time, ctrl, output, threshold, supply, direction, start, stop):
    """Time from ctrl crossing threshold (rising or falling) to output
    rising through half the supply, for the one such step in start..stop."""
    try:
        time = np.asarray(time, dtype=float)
        window = (time >= start) & (time <= stop)
        if np.count_nonzero(window) < 2:
            raise CtrlmonError(f"no samples between {start} and {stop} s")
        cause = _one(crossings(time[window], np.asarray(ctrl, dtype=float)[window], threshold, direction),
                     f"ctrl {direction} through {threshold:.4f} V")
        effect = crossings(time[window], np.asarray(output, dtype=float)[window], supply / 2, "rising")
    except MeasureError as error:
        raise CtrlmonError(str(error)) from None
    later = effect[effect >= cause]
    if later.size == 0:
        raise CtrlmonError(f"output never rose after ctrl crossed {threshold:.4f} V")
    return float(later[0] - cause)


def follow_errors(time, output, flop, supply, period, start, clock_to_q=1e-9):
    """Edges of output after start that the flop's Q does not repeat, in
    the same direction, within one clock period plus clock_to_q, and Q
    edges with no output edge before them. Zero output edges is an error."""
    errors = 0
    total = 0
    for direction in ("rising", "falling"):
        try:
            sources = crossings(time, output, supply / 2, direction)
            copies = crossings(time, flop, supply / 2, direction)
        except MeasureError as error:
            raise CtrlmonError(str(error)) from None
        sources, copies = sources[sources >= start], copies[copies >= start]
        total += sources.size
        if copies.size != sources.size:
            errors += abs(copies.size - sources.size)
        for index, edge in enumerate(sources):
            if index >= copies.size:
                break
            delay = copies[index] - edge
            if not 0 < delay <= period + clock_to_q:
                errors += 1
    if total == 0:
        raise CtrlmonError("output never switched, so the flop was not checked")
    return errors
