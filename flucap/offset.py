# ==========================================================================
# offset.py  static phase offset from net charge per reference cycle
# ==========================================================================

from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import minimize_scalar


class OffsetError(ValueError):
    pass


def _trace(time, values, what):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise OffsetError(f"{what}: time and values differ in shape ({time.shape}, {values.shape})")
    if time.size < 2:
        raise OffsetError(f"{what}: a trace needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise OffsetError(f"{what}: trace holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise OffsetError(f"{what}: time runs backwards")
    return time, values


def _edges(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise OffsetError(f"{what}: not a flat list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise OffsetError(f"{what}: not strictly increasing")
    return edges


# --------------------------------------------------------------------------
# One run at a fixed offset
# --------------------------------------------------------------------------

def cycle_charges(time, current, bounds):
    """Charge of current between consecutive bounds, one value a cycle."""
    time, current = _trace(time, current, "current")
    bounds = _edges(bounds, "cycle bounds")
    if bounds.size < 2:
        raise OffsetError("cycle bounds: at least two needed")
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise OffsetError("cycle bounds reach outside the record")
    running = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    return np.diff(np.interp(bounds, time, running))


def paired_offsets(ref_edges, fb_edges, period):
    """fb edge minus ref edge for each ref edge, fb paired within half a period."""
    ref_edges = _edges(ref_edges, "ref edges")
    fb_edges = _edges(fb_edges, "fb edges")
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise OffsetError("no ref or fb edges")
    nearest = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    before, after = fb_edges[nearest - 1], fb_edges[nearest]
    paired = np.where(np.abs(before - ref_edges) < np.abs(after - ref_edges), before, after)
    difference = paired - ref_edges
    if np.any(np.abs(difference) >= period / 2):
        raise OffsetError("an fb edge lies half a period or more from its ref edge")
    return difference


@dataclass(frozen=True)
class Run:
    offset: float               # s, fb edge minus ref edge
    charge: float               # C, mean pump charge a cycle
    drift: float                # V a cycle, filter node at the cycle bounds
    cycles: int


def measure_run(time, current, voltage, ref_edges, fb_edges, first, cycles, lead, period):
    """Mean pump charge and filter drift a cycle over cycles ref cycles from
    ref edge first on.

    Each cycle runs from lead before one ref edge to lead before the next, so
    the whole pump pulse falls inside it and the filter node is sampled at
    the same quiet point of every cycle."""
    ref_edges = _edges(ref_edges, "ref edges")
    if cycles < 2 or int(cycles) != cycles:
        raise OffsetError(f"cycle count {cycles} must be an integer of at least 2")
    if first < 0 or int(first) != first:
        raise OffsetError(f"first edge {first} must be a whole index")
    cycles, first = int(cycles), int(first)
    if first + cycles >= ref_edges.size:
        raise OffsetError(f"{cycles} cycles from edge {first} need {first + cycles + 1} ref edges,"
                          f" the record has {ref_edges.size}")
    time, voltage = _trace(time, voltage, "voltage")
    bounds = ref_edges[first:first + cycles + 1] - lead
    charges = cycle_charges(time, current, bounds)
    samples = np.interp(bounds, time, voltage)
    drift = np.polyfit(np.arange(samples.size), samples, 1)[0]
    offsets = paired_offsets(ref_edges[first:first + cycles], fb_edges, period)
    return Run(float(np.mean(offsets)), float(np.mean(charges)), float(drift), cycles)


# --------------------------------------------------------------------------
# Drift less the filter's own settling
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Settling:
    drifts: tuple               # V a cycle, one for each window
    ratio: float                # decay of the transient over one cycle
    rms: float                  # V, residual of the fit


def _projected_fit(windows, ratio):
    residual, drifts = 0.0, []
    for samples in windows:
        k = np.arange(samples.size, dtype=float)
        basis = np.column_stack([np.ones_like(k), k, ratio ** k])
        coefficients = np.linalg.lstsq(basis, samples - samples[0], rcond=None)[0]
        residual += float(np.sum((basis @ coefficients - samples + samples[0]) ** 2))
        drifts.append(float(coefficients[1]))
    return residual, drifts


def settled_drifts(windows, slowest=0.98):
    """Drift a cycle of each window of filter samples, one sample a cycle.

    After each change of fb timing, charge moves from the pump node into the
    multiplier through R1 for several cycles, and a straight line through the
    samples reads part of that move as drift. Each window is fitted with a
    line plus one exponential, whose decay a cycle is shared by all windows,
    because it belongs to the filter and not to the offset. The window must
    span at least one time constant of the fitted decay."""
    windows = [np.asarray(window, dtype=float) for window in windows]
    if not windows:
        raise OffsetError("no filter windows")
    for window in windows:
        if window.ndim != 1 or window.size < 5:
            raise OffsetError("a filter window needs at least five samples")
        if not np.all(np.isfinite(window)):
            raise OffsetError("a filter window holds NaN or infinite values")

    grid = np.linspace(0.02, slowest, 97)
    residuals = [_projected_fit(windows, ratio)[0] for ratio in grid]
    best = int(np.argmin(residuals))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    found = minimize_scalar(lambda ratio: _projected_fit(windows, ratio)[0], bounds=(low, high),
                            method="bounded", options={"xatol": 1e-6})
    ratio = float(found.x) if found.fun <= residuals[best] else float(grid[best])
    residual, drifts = _projected_fit(windows, ratio)

    shortest = min(window.size for window in windows) - 1
    if ratio ** shortest > np.exp(-1):
        raise OffsetError(f"the filter transient decays by {ratio:.3f} a cycle, so {shortest} cycles"
                          " do not span one time constant")
    rms = float(np.sqrt(residual / sum(window.size for window in windows)))
    return Settling(tuple(drifts), ratio, rms)


def fit_allowance(offset, floor, share):
    """Largest settling-fit residual, as offset, that a figure may carry.

    The residual bounds the figure's error, so it is judged against the
    figure itself as well as a floor: a pump far off balance drives the
    filter along a slightly curved path and leaves a residual of a few
    tenths of a picosecond on an offset of a nanosecond."""
    values = np.array([offset, floor, share], dtype=float)
    if not np.all(np.isfinite(values)) or floor <= 0 or share < 0:
        raise OffsetError(f"no fit allowance for offset {offset}, floor {floor}, share {share}")
    return max(floor, share * abs(offset))


def measure_settled(time, current, voltage, ref_edges, fb_edges, firsts, cycles, lead, period):
    """Runs at several offsets from one record, their drifts less the filter's settling."""
    runs = [measure_run(time, current, voltage, ref_edges, fb_edges, first, cycles, lead, period)
            for first in firsts]
    time, voltage = _trace(time, voltage, "voltage")
    ref_edges = _edges(ref_edges, "ref edges")
    windows = [np.interp(ref_edges[first:first + cycles + 1] - lead, time, voltage) for first in firsts]
    settling = settled_drifts(windows)
    return [replace(run, drift=drift) for run, drift in zip(runs, settling.drifts)], settling


# --------------------------------------------------------------------------
# Zero crossing over runs
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class StaticOffset:
    offset: float               # s, fb edge minus ref edge where the filter holds still
    pump_current: float         # A, pump charge a cycle against the offset
    capacitance: float          # F, filter seen by the drift
    dc_charge: float            # C, pump charge a cycle at lock, which the DC paths draw
    net_charges: tuple          # C a cycle into the filter, one for each run


def static_offset(runs):
    """Offset where the filter node stops drifting, from runs at two or more
    offsets. The zero is interpolated between the two runs that bracket it,
    or extrapolated from the nearest two, because the detector's gain bends
    a little away from zero offset. A later fb edge must raise the filter, so
    a drift that does not rise with the offset is an error (swapped pump or
    detector sense, or a run that was not settled)."""
    runs = sorted(runs, key=lambda run: run.offset)
    if len(runs) < 2:
        raise OffsetError(f"{len(runs)} runs, at least two offsets needed")
    offsets = np.array([run.offset for run in runs])
    charges = np.array([run.charge for run in runs])
    drifts = np.array([run.drift for run in runs])
    for name, values in (("offsets", offsets), ("charges", charges), ("drifts", drifts)):
        if not np.all(np.isfinite(values)):
            raise OffsetError(f"run {name} hold NaN or infinite values")
    if np.any(np.diff(offsets) <= 0):
        raise OffsetError("two runs share one offset")
    if np.any(np.diff(drifts) <= 0):
        raise OffsetError("the filter drift does not rise as fb comes later; pump or detector sense is swapped")
    if np.any(np.diff(charges) <= 0):
        raise OffsetError("the pump charge does not rise as fb comes later; pump or detector sense is swapped")

    pair = int(np.clip(np.searchsorted(drifts, 0.0) - 1, 0, len(runs) - 2))
    low, high = pair, pair + 1
    drift_slope = (drifts[high] - drifts[low]) / (offsets[high] - offsets[low])
    charge_slope = (charges[high] - charges[low]) / (offsets[high] - offsets[low])
    offset = offsets[low] - drifts[low] / drift_slope
    capacitance = charge_slope / drift_slope
    dc_charge = charges[low] + charge_slope * (offset - offsets[low])
    net = tuple(float(value) for value in capacitance * drifts)
    return StaticOffset(float(offset), float(charge_slope), float(capacitance), float(dc_charge), net)
