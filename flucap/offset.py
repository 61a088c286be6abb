# ==========================================================================
# offset.py  static phase offset from net charge per reference cycle
# ==========================================================================

from dataclasses import dataclass

import numpy as np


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
