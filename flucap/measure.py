# ==========================================================================
# measure.py  edge, ratio, phase error and power measurements
# ==========================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np

CHAIN_OFFSET = 16
FIGURE_WINDOW = 64
PEAK_WINDOW = 256


class MeasureError(ValueError):
    pass


# --------------------------------------------------------------------------
# ngspice wrdata text
# --------------------------------------------------------------------------

def read_wrdata(path, names=None):
    """Columns of an ngspice wrdata file as arrays keyed by lower-case name.

    Both layouts are read: one scale column (wr_singlescale) or a scale
    column before every vector. Names come from the header line that
    wr_vecnames writes. A file without a header needs names, the vectors in
    the order they were written, and its scale is called time.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such wrdata file")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    header = lines[0].split()
    if not header:
        raise MeasureError(f"{path}:1: blank first line")
    if _is_number(header[0]):
        if not names:
            raise MeasureError(f"{path}: no header line, and no vector names given")
        header = None
        body = lines
    else:
        body = lines[1:]
    if not body:
        raise MeasureError(f"{path}: header only, no data rows")
    offset = 2 if header else 1
    for number, line in enumerate(body, start=offset):
        if not line.strip():
            raise MeasureError(f"{path}:{number}: blank line inside the data (more than one plot?)")

    try:
        table = np.loadtxt(body, ndmin=2)
    except ValueError:
        table = None
    if table is None or table.shape[0] != len(body):
        _find_bad_row(path, body, offset)
        raise MeasureError(f"{path}: unreadable data")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: data holds NaN or infinite values")
    if table.shape[0] < 2:
        raise MeasureError(f"{path}: a single data row")

    columns = table.shape[1]
    if header is not None:
        if len(header) != columns:
            raise MeasureError(f"{path}: {len(header)} names in the header, {columns} columns")
        header = [name.lower() for name in header]
        scale = header[0]
        paired = columns % 2 == 0 and all(header[i] == scale for i in range(0, columns, 2))
        if paired and columns > 2:
            vector_names = header[1::2]
        else:
            paired = False
            vector_names = header[1:]
    else:
        scale = "time"
        vector_names = [name.lower() for name in names]
        if columns == len(vector_names) + 1:
            paired = False
        elif columns == 2 * len(vector_names):
            paired = True
        else:
            raise MeasureError(f"{path}: {columns} columns do not fit {len(vector_names)} vectors")

    if paired:
        for index in range(2, columns, 2):
            if not np.array_equal(table[:, index], table[:, 0]):
                raise MeasureError(f"{path}: scale column {index + 1} differs from the first")
        values = table[:, 1::2]
    else:
        values = table[:, 1:]
    if len(set(vector_names)) != len(vector_names) or scale in vector_names:
        raise MeasureError(f"{path}: repeated vector names {vector_names}")

    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: the scale column runs backwards")
    data = Traces(path, {scale: time})
    for index, name in enumerate(vector_names):
        data[name] = values[:, index]
    missing = [name for name in names or () if name.lower() not in data]
    if missing:
        raise MeasureError(f"{path}: no vector {missing[0]!r}; there are {', '.join(data)}")
    return data


class Traces(dict):
    """A dict of traces that names the file and the choice when a key is missing."""

    def __init__(self, source, items):
        super().__init__(items)
        self.source = source

    def __missing__(self, key):
        raise MeasureError(f"{self.source}: no vector {key!r}; there are {', '.join(self)}")


def _find_bad_row(path, body, offset):
    width = None
    for number, line in enumerate(body, start=offset):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line[:80]!r}") from None
        width = width or len(values)
        if len(values) != width:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, {width} before")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# --------------------------------------------------------------------------
# Edges and frequency
# --------------------------------------------------------------------------

def _trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError(f"time and values differ in shape: {time.shape} and {values.shape}")
    if time.size < 2:
        raise MeasureError("a trace needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("trace holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, values


def crossings(time, values, threshold, direction):
    """Times at which values cross threshold, linearly interpolated.

    A rising crossing lies between a sample below the threshold and the next
    one at or above it, and a falling crossing the other way round.
    """
    time, values = _trace(time, values)
    if not np.isfinite(threshold):
        raise MeasureError(f"threshold {threshold} is not a number")
    below = values < threshold
    above = values > threshold
    if direction == "rising":
        index = np.flatnonzero(below[:-1] & ~below[1:])
    elif direction == "falling":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasureError(f"direction must be 'rising' or 'falling', not {direction!r}")

    start, stop = values[index], values[index + 1]
    fraction = (threshold - start) / (stop - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def widest_pulse(time, values, threshold, start):
    """Width of the widest high pulse that rises at or after start and falls within the record."""
    rises = crossings(time, values, threshold, "rising")
    falls = crossings(time, values, threshold, "falling")
    widths = []
    for rise in rises[rises >= start]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise MeasureError(f"no whole pulse after {start:g} s")
    return max(widths)


def frequency(edges, cycles, start=None):
    """Frequency in Hz over exactly cycles periods of one edge direction.

    The periods are the last ones in the record, or the first ones from the
    first edge at or after start.
    """
    edges = _edges(edges, "edges")
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError(f"cycle count {cycles} is not a positive integer")
    cycles = int(cycles)
    if start is None:
        first = edges.size - 1 - cycles
    else:
        first = int(np.searchsorted(edges, start))
    if first < 0 or first + cycles >= edges.size:
        raise MeasureError(f"{cycles} cycles need {cycles + 1} edges, the record has {edges.size}"
                           + ("" if start is None else f" ({edges.size - first} after {start:g} s)"))
    return cycles / (edges[first + cycles] - edges[first])


def _edges(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{what} must be a flat list of times")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{what} hold NaN or infinite values")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{what} are not strictly increasing")
    return edges


# --------------------------------------------------------------------------
# Delivered ratios
# --------------------------------------------------------------------------

def counted_ratios(oscillator_edges, fb_edges):
    """Oscillator edges in (fb[k], fb[k + 1]], one count per fb cycle that the record spans.

    The counts start at the first fb edge. A run can end within the
    oscillator period after its last fb edge, so that edge's cycle is left
    out. A record that ends earlier than that, or starts after the first fb
    edge, raises.
    """
    oscillator_edges = _edges(oscillator_edges, "oscillator edges")
    fb_edges = _edges(fb_edges, "fb edges")
    if fb_edges.size < 2:
        raise MeasureError(f"{fb_edges.size} fb edges, at least two needed to count a ratio")
    if oscillator_edges.size == 0 or oscillator_edges[0] > fb_edges[0]:
        raise MeasureError("the oscillator record starts after the first fb edge")
    spanned = int(np.searchsorted(fb_edges, oscillator_edges[-1], side="right"))
    if spanned < fb_edges.size - 1:
        raise MeasureError(f"the oscillator record ends before the last {fb_edges.size - spanned} fb edges")
    if spanned < 2:
        raise MeasureError("the oscillator record spans no whole fb cycle")
    return np.diff(np.searchsorted(oscillator_edges, fb_edges[:spanned], side="right"))


@dataclass
class RatioLog:
    reset_time: float
    reset_word: int
    times: np.ndarray
    words: np.ndarray
    ratios: np.ndarray


def read_ratio_log(path):
    """Register updates logged by the modulator's co-simulation wrapper.

    Lines hold the time in ps, the word (r for reset, a or b) and p. The
    updates after the last reset are returned in order with ratio = p + 16.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: ratio log is missing")
    reset, entries = None, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in ("r", "a", "b"):
            raise MeasureError(f"{path}:{number}: unparsed line {line!r}")
        try:
            stamp, word = int(fields[0]), int(fields[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unknown value in {line!r}") from None
        if not 0 <= word <= 15:
            raise MeasureError(f"{path}:{number}: word {word} is not four bits")
        if fields[1] == "r":
            reset, entries = (stamp, word), []
        elif reset is None:
            raise MeasureError(f"{path}:{number}: update before the first reset")
        else:
            entries.append((stamp, fields[1], word))
    if reset is None:
        raise MeasureError(f"{path}: no reset in the ratio log")
    if not entries:
        raise MeasureError(f"{path}: no register update after reset")

    stamps = np.array([entry[0] for entry in entries], dtype=float)
    kinds = np.array([entry[1] for entry in entries])
    words = np.array([entry[2] for entry in entries], dtype=int)
    if np.any(np.diff(stamps) < 0):
        raise MeasureError(f"{path}: times run backwards")
    if np.any(kinds[1:] == kinds[:-1]) or kinds[0] != "a":
        raise MeasureError(f"{path}: updates do not alternate a, b from reset")
    return RatioLog(reset_time=reset[0] * 1e-12, reset_word=reset[1],
                    times=stamps * 1e-12, words=kinds, ratios=words + CHAIN_OFFSET)


@dataclass
class SequenceMatch:
    latency: int
    overlap: int


def match_sequences(expected, delivered, max_latency=8, min_overlap=64, latency=None):
    """Find the fixed latency L with delivered[k + L] == expected[k] everywhere they overlap.

    A negative L means the delivered record starts after the expected one.
    Every latency within max_latency is tried unless latency pins one, and
    the match must be unique, so a sequence too regular to align raises.
    """
    expected = _integers(expected, "expected sequence")
    delivered = _integers(delivered, "delivered sequence")
    candidates = range(-max_latency, max_latency + 1) if latency is None else [latency]

    matches, best = [], None
    for shift in candidates:
        first = expected[max(0, -shift):]
        second = delivered[max(0, shift):]
        overlap = min(first.size, second.size)
        if overlap < min_overlap:
            continue
        agree = first[:overlap] == second[:overlap]
        if agree.all():
            matches.append(SequenceMatch(latency=shift, overlap=overlap))
        else:
            miss = int(np.argmin(agree))
            if best is None or miss > best[1]:
                best = (shift, miss)

    if len(matches) == 1:
        return matches[0]
    if len(matches) > 1:
        raise MeasureError(f"sequences agree at latencies {[m.latency for m in matches]}; "
                           "the record is too regular to tell which")
    if best is None:
        raise MeasureError(f"sequences of {expected.size} and {delivered.size} overlap by fewer than {min_overlap}")
    raise MeasureError(f"sequences disagree at every latency; the longest agreement "
                       f"(latency {best[0]}) ends at sample {best[1]}")


def _integers(sequence, what):
    sequence = np.asarray(sequence)
    if sequence.ndim != 1 or sequence.size == 0:
        raise MeasureError(f"{what} is empty or not flat")
    if not np.issubdtype(sequence.dtype, np.integer):
        as_float = sequence.astype(float)
        if not np.all(np.isfinite(as_float)) or np.any(as_float != np.round(as_float)):
            raise MeasureError(f"{what} holds values that are not integers")
    return sequence.astype(int)


# --------------------------------------------------------------------------
# Phase error
# --------------------------------------------------------------------------

@dataclass
class PhaseError:
    raw: np.ndarray           # t_fb[k] - t_ref[k], s
    error: np.ndarray         # raw less the accumulated quantization, s
    reference_index: int      # reference edge paired with the first fb edge
    phase_error_ps: float     # |mean| of error over the final 64 cycles
    peak_error_ps: float      # max |error| over the final 256 cycles
    raw_mean_ps: float        # signed mean of raw over the final 64 cycles

    @property
    def signed_error_ps(self):
        return float(np.mean(self.error[-FIGURE_WINDOW:])) * 1e12


def phase_error(ref_edges, fb_edges, ratios, ratio, reference_period=None):
    """Phase error e[k] = (t_fb[k] - t_ref[k]) - T_vco * sum_{j<k} (ratio_j - N).

    Positive means fb is late. The first fb edge is paired with the nearest
    reference edge and the pairs then advance together, so a cycle slip shows
    as a jump of one reference period. ratios[j] is the ratio of the fb cycle
    that starts at fb edge j, and T_vco = T_ref / N.
    """
    ref_edges = _edges(ref_edges, "reference edges")
    fb_edges = _edges(fb_edges, "fb edges")
    ratios = _integers(ratios, "ratio sequence")
    if not np.isfinite(ratio) or ratio <= 0:
        raise MeasureError(f"N = {ratio} is not a ratio")
    if ref_edges.size < 2:
        raise MeasureError("fewer than two reference edges")

    first = int(np.argmin(np.abs(ref_edges - fb_edges[0])))
    count = min(fb_edges.size, ref_edges.size - first)
    if count < PEAK_WINDOW:
        raise MeasureError(f"{count} paired edges, {PEAK_WINDOW} needed")
    if ratios.size < count - 1:
        raise MeasureError(f"{ratios.size} ratios for {count} fb edges, {count - 1} needed")
    if reference_period is None:
        reference_period = (ref_edges[-1] - ref_edges[0]) / (ref_edges.size - 1)
    if not np.isfinite(reference_period) or reference_period <= 0:
        raise MeasureError(f"reference period {reference_period} is not a time")
    if abs(fb_edges[0] - ref_edges[first]) > reference_period / 2:
        raise MeasureError(f"first fb edge at {fb_edges[0]:g} s lies outside the reference record")

    raw = fb_edges[:count] - ref_edges[first:first + count]
    accumulated = np.concatenate([[0.0], np.cumsum(ratios[:count - 1] - ratio)])
    error = raw - reference_period / ratio * accumulated
    return PhaseError(
        raw=raw, error=error, reference_index=first,
        phase_error_ps=abs(float(np.mean(error[-FIGURE_WINDOW:]))) * 1e12,
        peak_error_ps=float(np.max(np.abs(error[-PEAK_WINDOW:]))) * 1e12,
        raw_mean_ps=float(np.mean(raw[-FIGURE_WINDOW:])) * 1e12)


# --------------------------------------------------------------------------
# Power
# --------------------------------------------------------------------------

def power_mw(time, supply_current, supply_voltage, start, stop):
    """Mean power in mW drawn from a supply over [start, stop].

    supply_current is the ngspice branch current of the supply source, which
    is negative while the source delivers power. The mean is taken over time,
    so unequal steps weigh correctly.
    """
    time, current = _trace(time, supply_current)
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    if not np.isfinite(supply_voltage) or supply_voltage <= 0:
        raise MeasureError(f"supply voltage {supply_voltage} is not positive")

    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, current)
    mean_current = np.sum(np.diff(points) * (values[1:] + values[:-1])) / 2 / (stop - start)
    power = -mean_current * supply_voltage * 1e3
    if power <= 0:
        raise MeasureError(f"supply absorbs {-power:.3g} mW; is this the supply's branch current?")
    return power


# --------------------------------------------------------------------------
# Loop records
# --------------------------------------------------------------------------

def _cycles(time, values, edges):
    time, values = _trace(time, values)
    edges = _edges(edges, "cycle edges")
    if edges.size < 2:
        raise MeasureError(f"{edges.size} cycle edges, at least two needed for a cycle")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError(f"cycles {edges[0]:g} to {edges[-1]:g} s lie outside the record {time[0]:g} to {time[-1]:g} s")
    return time, values, edges


def cycle_means(time, values, edges):
    """Time-weighted mean of a trace over each interval between consecutive edges."""
    time, values, edges = _cycles(time, values, edges)
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    segment = np.clip(np.searchsorted(time, edges, side="right") - 1, 0, time.size - 2)
    level = np.interp(edges, time, values)
    partial = (edges - time[segment]) * (values[segment] + level) / 2
    return np.diff(area[segment] + partial) / np.diff(edges)


def high_cycles(time, values, edges, threshold):
    """Whether a clocked level is above threshold in each cycle, read halfway between its edges.

    A flop's output settles within its clock-to-output delay of the edge that
    opens the cycle, so the middle of the cycle reads the sampled level.
    """
    time, values, edges = _cycles(time, values, edges)
    if not np.isfinite(threshold):
        raise MeasureError(f"threshold {threshold} is not a number")
    return np.interp((edges[:-1] + edges[1:]) / 2, time, values) > threshold


def clear_edges(time, swing, fb_edges):
    """Oscillator edges of the polarity that lies farther from every fb edge.

    fb is made from an oscillator edge, so one polarity can sit within a
    time step of the fb edges and make a count ambiguous. swing crosses zero
    (a differential tank voltage, or a single-ended one less its midpoint).
    """
    fb_edges = _edges(fb_edges, "fb edges")
    best = None
    for direction in ("rising", "falling"):
        edges = crossings(time, swing, 0.0, direction)
        place = np.searchsorted(edges, fb_edges)
        inside = (place > 0) & (place < edges.size)
        if not inside.any():
            raise MeasureError(f"no {direction} oscillator edge brackets an fb edge")
        gap = np.min(np.minimum(fb_edges[inside] - edges[place[inside] - 1], edges[place[inside]] - fb_edges[inside]))
        if best is None or gap > best[0]:
            best = (gap, edges)
    return best[1]


def sampled_words(time, bits, fb_edges, supply, reads):
    """A 4-bit word for each fb cycle, bits listed LSB first.

    Bit i of the word of cycle k (from fb[k] to fb[k + 1]) is read at
    fb[k + shift] + offset, with (shift, offset) = reads[i], so each bit can
    be read where the chain reads it. A read outside the bit record raises.
    """
    fb_edges = _edges(fb_edges, "fb edges")
    if len(bits) != 4 or len(reads) != 4:
        raise MeasureError(f"a word has four bits and four read times, {len(bits)} and {len(reads)} given")
    if any(shift not in (0, 1) for shift, _ in reads):
        raise MeasureError("a bit is read at the fb edge that opens its cycle (0) or closes it (1)")
    cycles = fb_edges.size - 1
    if cycles < 1:
        raise MeasureError("a word needs two fb edges around it")
    word = np.zeros(cycles, dtype=int)
    for index, (values, (shift, offset)) in enumerate(zip(bits, reads)):
        time_checked, values = _trace(time, values)
        moments = fb_edges[shift:shift + cycles] + offset
        if moments[0] < time_checked[0] or moments[-1] > time_checked[-1]:
            raise MeasureError("bit reads lie outside the bit record")
        word |= (np.interp(moments, time_checked, values) > supply / 2).astype(int) << index
    return word


@dataclass
class Alignment:
    latency: int
    overlap: int
    mismatches: int


def best_alignment(expected, delivered, max_latency=8, min_overlap=64, min_agreement=0.9):
    """The latency L at which delivered[k + L] agrees best with expected[k], for L of 0 to max_latency.

    Unlike match_sequences it tolerates a few disagreements, which it counts.
    The best latency must be unique and agree on at least min_agreement of
    the overlap, or the sequences are taken as unrelated and it raises.
    """
    expected = _integers(expected, "expected sequence")
    delivered = _integers(delivered, "delivered sequence")
    scores = []
    for shift in range(0, max_latency + 1):
        second = delivered[shift:]
        overlap = min(expected.size, second.size)
        if overlap < min_overlap:
            continue
        agree = int(np.sum(expected[:overlap] == second[:overlap]))
        scores.append((agree / overlap, shift, overlap, overlap - agree))
    if not scores:
        raise MeasureError(f"sequences of {expected.size} and {delivered.size} overlap by fewer than {min_overlap}")
    scores.sort(reverse=True)
    best = scores[0]
    if best[0] < min_agreement:
        raise MeasureError(f"best latency {best[1]} agrees on only {best[0]:.0%} of {best[2]} samples")
    if len(scores) > 1 and scores[1][0] == best[0]:
        raise MeasureError(f"latencies {best[1]} and {scores[1][1]} agree equally well")
    return Alignment(latency=best[1], overlap=best[2], mismatches=best[3])
