# ==========================================================================
# agree.py  short-record figures, model against transistors
# ==========================================================================

from dataclasses import dataclass

import numpy as np

from flucap.measure import MeasureError, _edges, _integers, _trace

SIGN_THRESHOLD = 20e-12         # edge differences below this carry no sign
SMOOTHING = 0.5e-9              # box average on ctrl, over two oscillator cycles


@dataclass
class Record:
    """Ten or so reference cycles from a phase step on."""

    ref: np.ndarray             # reference edges from the step on, s
    raw: np.ndarray             # t_fb - t_ref of each pair, s
    error: np.ndarray           # raw less the accumulated quantization, s


def short_record(ref_edges, fb_edges, ratios, ratio, reference_period, cycles):
    """Edge pairs from the first reference edge on, quantization removed.

    The first reference edge is paired with the nearest fb edge and the
    pairs advance together. ratios[j] is the count of the fb cycle that
    starts at fb edge j, so error[k] = raw[k] - T_vco * sum(ratios - N)
    over the fb cycles since the first pair.
    """
    ref_edges = _edges(ref_edges, "reference edges")
    fb_edges = _edges(fb_edges, "fb edges")
    ratios = _integers(ratios, "ratio sequence")
    if ratios.size != fb_edges.size - 1:
        raise MeasureError(f"{ratios.size} ratios for {fb_edges.size} fb edges, one fewer needed")
    if not (np.isfinite(ratio) and ratio > 0 and reference_period > 0):
        raise MeasureError("ratio and reference period must be positive")
    first = int(np.argmin(np.abs(fb_edges - ref_edges[0])))
    if abs(fb_edges[first] - ref_edges[0]) > reference_period / 2:
        raise MeasureError("no fb edge within half a period of the first reference edge")
    count = cycles + 1
    if ref_edges.size < count or fb_edges.size - first < count:
        raise MeasureError(f"{count} edge pairs needed, {min(ref_edges.size, fb_edges.size - first)} recorded")
    raw = fb_edges[first:first + count] - ref_edges[:count]
    accumulated = np.concatenate([[0.0], np.cumsum(ratios[first:first + count - 1] - ratio)])
    error = raw - reference_period / ratio * accumulated
    return Record(ref=ref_edges[:count], raw=raw, error=error)


def wrong_signs(record, time, pump_current, reference_period):
    """Cycles whose net pump charge opposes their edge difference.

    Positive current flows into the filter, which a late fb edge must give.
    Each cycle's charge is taken over the reference period centred on its
    reference edge, which holds both pulses of a step up to half a period.
    Cycles with a difference under 20 ps are not judged.
    """
    time, current = _trace(time, pump_current)
    wrong, judged = 0, 0
    for edge, raw in zip(record.ref, record.raw):
        start, stop = edge - reference_period / 2, edge + reference_period / 2
        if start < time[0] or stop > time[-1]:
            raise MeasureError("a cycle's charge window lies outside the record")
        if abs(raw) <= SIGN_THRESHOLD:
            continue
        inside = (time > start) & (time < stop)
        points = np.concatenate([[start], time[inside], [stop]])
        values = np.interp(points, time, current)
        charge = np.sum(np.diff(points) * (values[1:] + values[:-1])) / 2
        judged += 1
        if np.sign(charge) != np.sign(raw):
            wrong += 1
    return wrong, judged


def count_errors(counts, words, offset=16):
    """Cycles whose oscillator count differs from the ratio delivered at p."""
    counts = _integers(counts, "counts")
    words = _integers(words, "words")
    if counts.size != words.size:
        raise MeasureError(f"{counts.size} counts and {words.size} words")
    return int(np.sum(counts != words + offset))


def smoothed(time, values, start, stop, points=2001):
    """values on an even grid from start to stop, box-averaged over SMOOTHING."""
    time, values = _trace(time, values)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("comparison window lies outside the record")
    fine = np.linspace(start - SMOOTHING, stop + SMOOTHING, 4 * points)
    fine = fine[(fine >= time[0]) & (fine <= time[-1])]
    sampled = np.interp(fine, time, values)
    width = max(1, int(round(SMOOTHING / (fine[1] - fine[0]))))
    averaged = np.convolve(sampled, np.ones(width) / width, mode="same")
    grid = np.linspace(start, stop, points)
    return grid, np.interp(grid, fine, averaged)


def vctrl_error_pct(model, transistors, start, stop):
    """Largest control-voltage difference over the window, as a share of the
    transistors' largest excursion from their value at the start.

    model and transistors are (time, ctrl) pairs with time measured from
    each run's own step, so start and stop are common.
    """
    _, reference = smoothed(*transistors, start, stop)
    _, candidate = smoothed(*model, start, stop)
    excursion = np.max(np.abs(reference - reference[0]))
    if not excursion > 0:
        raise MeasureError("the transistors' control voltage never moved")
    return 100 * float(np.max(np.abs(candidate - reference))) / excursion


def phase_error_pct(model, transistors, step):
    """Largest difference of the corrected phase errors, cycle by cycle, as a share of the step."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size < 2:
        raise MeasureError(f"phase records of {model.size} and {transistors.size} cycles")
    if not step > 0:
        raise MeasureError("the phase step must be a positive size")
    return 100 * float(np.max(np.abs(model - transistors))) / step


def sequence_start(counts, expected, min_length=4):
    """First fb cycle from which the counts follow the modulator's sequence.

    expected is the sequence from reset, whose first samples may equal the
    reset word, so the earliest start that matches to the end of the record
    and holds a change of ratio is taken.
    """
    counts = _integers(counts, "counts")
    expected = _integers(expected, "expected sequence")
    for start in range(counts.size - min_length + 1):
        tail = counts[start:]
        if tail.size > expected.size:
            continue
        if np.array_equal(tail, expected[:tail.size]) and np.ptp(tail) > 0:
            return start
    raise MeasureError("the counts never follow the modulator's sequence")
