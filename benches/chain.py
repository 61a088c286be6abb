#!/usr/bin/env python3
# ==========================================================================
# chain.py  divider chain testbench, counts every ratio
# ==========================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flucap.measure import MeasureError, crossings, read_wrdata  # noqa: E402

# ngspice expands $PDK_ROOT when it reads the deck
KIT_CELLS = Path("$PDK_ROOT") / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CELL_NAMES = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__conb_1"]
CHAIN_CELLS = ["div23cml", "cml2cmos", "div23tspc", "retime", "bias"]

# --------------------------------------------------------------------------
# Run settings
# --------------------------------------------------------------------------

# Highest oscillator frequency of each corner (vco bench, signoff sim, schematic). The chain
# runs 10% above it and 2% further, so the figure may rise a little without a rerun.
OSCILLATOR_TOP  = {"tt": 4.595e9, "ss": 4.487e9, "ff": 4.693e9}
PASSIVES        = {"tt": "typ", "ss": "high", "ff": "low"}
TOP_MARGIN      = 1.10 * 1.02

LOOKAHEAD_BITS  = (1, 2, 3)             # p bits that carry the word of the next cycle
F_POWER         = 4.0e9                 # centre of the output range
STEPS           = 50                    # time steps an input period
LOGIC_DELAY     = 0.8e-9                # word update after its clk_mod edge
WORD_EDGE       = 100e-12               # rise and fall of the word sources
WARMUP_RATIO    = 24
WARMUP_TIME     = 30e-9
POWER_RATIO     = 25
POWER_TIME      = 40e-9
SELECT_WINDOW   = 1e-9                  # p changes later than this after fb are not select changes
SETTLE          = 3e-9                  # fb edges before this are start-up edges
PERIOD_SPREAD   = 0.25                  # input periods may differ this much from their median
PHASE_STEP      = 0.4                   # fb phase steps beyond this, in input periods, are ambiguous
CLOCK_AMPLITUDE = 0.4                   # each side, 0.8 V differential peak
CLOCK_SOURCE    = 100                   # ohm each side, the tank near resonance

# Each ratio once, each followed by 21, then 21 in the other slot.
SEQUENCE = [r for ratio in range(16, 32) for r in (ratio, 21)] + [30, 25, 21, 29, 21, 30]

# Slowest lock case, N = 24.96. The slow corner's logic may take 2.3 ns from a clk_mod edge to
# its word, so the words change that late here. Every ratio 21 follows a change of the other word
# that flips each bit, both ways and in both slots.
F_LOW_N         = 24.96 * 156.25e6
LATE_WORD_DELAY = 2.3e-9
LATE_SEQUENCE   = [26, 21, 21, 21, 26, 21, 30, 21, 21, 21, 30, 21, 21,
                   26, 21, 21, 21, 26, 21, 30, 21, 21, 21, 30, 21]

# --------------------------------------------------------------------------
# Measurement
# --------------------------------------------------------------------------


def input_positions(input_edges, times):
    """Each of times in input periods from the first input edge, interpolated between the
    crossings on either side. The input is a fixed sine, so a missing or extra crossing shows
    as a period far from the median and fails."""
    input_edges = np.asarray(input_edges, float)
    times = np.asarray(times, float)
    if input_edges.ndim != 1 or input_edges.size < 2 or not np.all(np.isfinite(input_edges)):
        raise MeasureError("the input needs at least two finite crossings")
    periods = np.diff(input_edges)
    median = np.median(periods)
    if median <= 0 or np.any(np.abs(periods / median - 1) > PERIOD_SPREAD):
        raise MeasureError("input crossings are not evenly spaced")
    if times.size == 0 or not np.all(np.isfinite(times)):
        raise MeasureError("no finite times to place")
    if np.any(times < input_edges[0]) or np.any(times >= input_edges[-1]):
        raise MeasureError("a time lies outside the input record")
    index = np.searchsorted(input_edges, times, side="right") - 1
    return index + (times - input_edges[index]) / periods[index]


def cycle_counts(input_edges, fb_edges):
    """Input periods in each fb cycle, with the phase steps between fb edges.

    Each fb edge is placed in input periods and a cycle's count is the rounded difference of
    its two places. Counting the crossings between fb edges would give +1 and -1 in turn when
    an fb edge lies within a few ps of a crossing. A step of the fb phase near half a period
    leaves the count undecided and fails."""
    fb_edges = np.asarray(fb_edges, float)
    if fb_edges.ndim != 1 or fb_edges.size < 2 or np.any(np.diff(fb_edges) <= 0):
        raise MeasureError("at least two increasing fb edges are needed")
    spans = np.diff(input_positions(input_edges, fb_edges))
    counts = np.rint(spans).astype(int)
    steps = np.abs(spans - counts)
    if np.any(steps > PHASE_STEP):
        raise MeasureError(f"an fb edge moved {np.max(steps):.2f} of an input period, the count is ambiguous")
    return counts, steps


def counted_fb_edges(input_edges, fb_edges):
    """fb edges after start-up that lie within the input record, so a run that ends between
    its last fb edge and the next input crossing drops that edge."""
    input_edges = np.asarray(input_edges, float)
    fb_edges = np.asarray(fb_edges, float)
    if input_edges.size < 2:
        raise MeasureError("the input needs at least two crossings")
    return fb_edges[(fb_edges > max(SETTLE, input_edges[0])) & (fb_edges < input_edges[-1])]


def off_grid(edges, period):
    """Largest distance of an interval between edges from a whole number of periods. A partial
    swallow in div23cml shows on clk_fast as a period of, say, 2.2 input periods."""
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("at least two increasing finite edges are needed")
    if not period > 0:
        raise MeasureError(f"period {period} is not positive")
    spans = np.diff(edges) / period
    return np.max(np.abs(spans - np.rint(spans))) * period


def count_errors(counts, expected):
    """Number of intervals whose count differs from the expected ratio."""
    counts = np.asarray(counts)
    expected = np.asarray(expected)
    if counts.shape != expected.shape or counts.size == 0:
        raise MeasureError("counts and expected ratios must be equal non-empty lists")
    return int(np.sum(counts != expected))


def delivered_words(t, bits, fb_edges, vdd):
    """The word each fb cycle counts. p0 is read within its own cycle and the
    look-ahead bits within the cycle before, so the first cycle has no word."""
    middles = (fb_edges[:-1] + fb_edges[1:]) / 2
    word = word_at(t, bits, middles, vdd)
    mask = sum(1 << bit for bit in LOOKAHEAD_BITS)
    return (word[1:] & ~mask) | (word[:-1] & mask)


def word_at(t, bits, times, vdd):
    """The 4-bit word on the bit waveforms (p0 first) at each of times."""
    word = np.zeros(len(times), int)
    for weight, bit in enumerate(bits):
        word += (np.interp(times, t, bit) > vdd / 2).astype(int) << weight
    return word


def edge_delays(clock_edges, data_edges):
    """For each data edge, the time since the latest clock edge before it."""
    clock_edges = np.asarray(clock_edges, float)
    index = np.searchsorted(clock_edges, data_edges) - 1
    if np.any(index < 0):
        raise MeasureError("a data edge comes before every clock edge")
    return np.asarray(data_edges) - clock_edges[index]


def edge_slack(clock_edges, data_edges):
    """For each data edge, the time to the first clock edge after it."""
    clock_edges = np.asarray(clock_edges, float)
    index = np.searchsorted(clock_edges, data_edges)
    if np.any(index >= len(clock_edges)):
        raise MeasureError("a data edge comes after every clock edge")
    return clock_edges[index] - np.asarray(data_edges)


def read_times(clock_edges, mod_falls):
    """A TSPC cell reads p at the clock edge that ends its mod_out pulse, the
    last clock edge before each falling edge of mod_out."""
    clock_edges = np.asarray(clock_edges, float)
    index = np.searchsorted(clock_edges, mod_falls) - 1
    if np.any(index < 0):
        raise MeasureError("a mod_out pulse ends before every clock edge")
    return clock_edges[index]


def read_margins(reads, changes):
    """Setup and hold of p around each read, from the bit's changes. Each read
    is a (start, end) pair, equal for an edge and a window for the CML cell."""
    changes = np.sort(np.asarray(changes, float))
    setup, hold = [], []
    for start, end in reads:
        before = changes[changes <= start]
        after = changes[changes > end]
        if len(before):
            setup.append(start - before[-1])
        if len(after):
            hold.append(after[0] - end)
    return np.array(setup), np.array(hold)


def word_schedule(start, start_selects_b, ratios, period, delay):
    """Word changes that deliver ratios from the fb edge at start onwards.

    Interval 0 starts at start with the warm-up ratio. At each fb edge the
    word that is not selected in the new interval takes the ratio of the
    interval after it, delay later. Returns (time, slot, ratio) tuples and
    the predicted fb edges."""
    edges = [start]
    changes = []
    selects_b = start_selects_b
    for k, ratio in enumerate(ratios[1:], start=1):
        slot = "a" if selects_b else "b"
        changes.append((edges[-1] + delay, slot, ratio))
        edges.append(edges[-1] + ratios[k - 1] * period)
        selects_b = not selects_b
    return changes, edges


def pwl(levels, vdd, edge):
    """PWL text for a list of (time, bit) steps, starting from the first bit."""
    points = [(0.0, levels[0][1])]
    for time, bit in levels[1:]:
        if bit != points[-1][1]:
            points += [(time, points[-1][1]), (time + edge, bit)]
    return " ".join(f"{time:.6e} {bit * vdd:.4g}" for time, bit in points)


def count_frequency(process, passives):
    """Input frequency of the count run: the corner's highest oscillator frequency with the
    margins, or at a crossing the higher of its process's figure and the figure of the corner
    whose passives it shares, because the bank's MIM corner moves the band top most."""
    if process not in OSCILLATOR_TOP:
        raise MeasureError(f"no oscillator figure for process {process!r}")
    tops = [OSCILLATOR_TOP[process]]
    tops += [OSCILLATOR_TOP[corner] for corner, corner_passives in PASSIVES.items() if corner_passives == passives]
    return max(tops) * TOP_MARGIN


def sequence_errors(counts, ratios):
    """Intervals whose count differs from the ratio they were given, with every interval
    missing from the record counted as wrong."""
    counts = np.asarray(counts)
    if len(ratios) == 0:
        raise MeasureError("no ratios were given")
    shown = counts[:len(ratios)]
    return int(np.sum(shown != np.asarray(ratios[:len(shown)]))) + len(ratios) - len(shown)


def duty_cycle(rises, falls):
    """Mean high time over whole periods, from the first rise to the last."""
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    if len(rises) < 2:
        raise MeasureError("a duty cycle needs two rising edges")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if len(falls) != len(rises) - 1 or np.any(falls > rises[1:]) or np.any(falls < rises[:-1]):
        raise MeasureError("rising and falling edges do not alternate")
    return np.sum(falls - rises[:-1]) / (rises[-1] - rises[0])


def lookahead_flips(ratios, start_selects_b, short):
    """(slot, bit, direction) of every change of the word not selected during an interval of
    ratio short, with the schedule of word_schedule."""
    flips = set()
    selects_b = start_selects_b
    for k in range(1, len(ratios) - 1):
        selects_b = not selects_b
        if ratios[k] != short:
            continue
        slot = "a" if selects_b else "b"
        old, new = ratios[k - 1] - 16, ratios[k + 1] - 16
        for bit in range(4):
            if (old >> bit) & 1 != (new >> bit) & 1:
                flips.add((slot, bit, "rise" if (new >> bit) & 1 else "fall"))
    return flips


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------


def header_lines():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        lines = [f".include {header}", f".include {netlist}"]
        text = Path(netlist).read_text()
        if not all(cell in text for cell in KIT_CELL_NAMES):
            lines.append(f".include {KIT_CELLS}")
    else:
        library = Path("$PDK_ROOT") / "sky130A/libs.tech/combined/sky130.lib.spice"
        lines = [f".lib {library} tt", ".temp 27", ".param vdd=1.8",
                 *(f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CHAIN_CELLS),
                 f".include {KIT_CELLS}"]
    return lines + [f".include {ROOT / 'cells' / 'divider.spice'}"]


def deck(name, frequency, stop, words, vdd, out):
    step = 1.0 / frequency / STEPS
    common_mode = vdd * 0.8 / 1.8
    lines = [f"* flucap divider chain, {name}", *header_lines(), ""]
    lines += [
        "vdd      vdd      0        {vdd}",
        "vcml     vdd      vdd_cml  0",
        "vtspc    vdd      vdd_tspc 0",
        "vret     vdd      vdd_ret  0",
        "vlogic   vdd      vdd_log  0",
        "",
        "* oscillator tank, near its own common mode",
        f"vin_p    src_p    0        sin({common_mode:.4g} {CLOCK_AMPLITUDE} {frequency:.6g} 0 0 0)",
        f"vin_n    src_n    0        sin({common_mode:.4g} {CLOCK_AMPLITUDE} {frequency:.6g} 0 0 180)",
        f"rin_p    src_p    in_p     {CLOCK_SOURCE}",
        f"rin_n    src_n    in_n     {CLOCK_SOURCE}",
        "Cwin_p   in_p     0        8f",
        "Cwin_n   in_n     0        8f",
        "",
        "* bias cell, enabled by a kit tie cell",
        "Xtie     0 0 vdd_log vdd_log enable tie_low sky130_fd_sc_hd__conb_1",
        "Xbias    enable iref ibias_cml ibias_cap ibias_buf itail vmid vdd 0 bias",
        "",
    ]
    for slot in "ab":
        for bit in range(4):
            lines.append(f"vw{slot}{bit}     w{slot}{bit}      0        pwl({words[slot][bit]})")
            lines.append(f"Xbuf{slot}{bit}   w{slot}{bit} 0 0 vdd_log vdd_log ratio_{slot}{bit} sky130_fd_sc_hd__buf_2")
    lines += [
        "",
        "Xdiv     in_p in_n clk_fast fb_raw p0 p1 p2 p3 ibias_cml vdd_cml vdd_tspc 0 divider",
        "Xret     fb_raw clk_fast fb clk_mod ratio_a0 ratio_a1 ratio_a2 ratio_a3 ratio_b0 ratio_b1 ratio_b2 ratio_b3"
        " p0 p1 p2 p3 vdd_ret 0 retime",
        "",
        "Cpfd     fb       0        5f",
        "Cwfb     fb       0        15f",
        "Xload    clk_mod 0 0 vdd_log vdd_log clk_mod_load sky130_fd_sc_hd__buf_2",
        "Cwmod    clk_mod  0        10f",
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        f"wrdata {out} v(in_p)-v(in_n) v(clk_fast) v(fb_raw) v(fb) v(clk_mod) v(p0) v(p1) v(p2) v(p3)"
        " i(vcml) i(vtspc) i(vret) v(xdiv.div2) v(xdiv.div3) v(xdiv.mod3) v(xdiv.mod4)"
        " v(ratio_a0) v(ratio_a1) v(ratio_a2) v(ratio_a3) v(ratio_b0) v(ratio_b1) v(ratio_b2) v(ratio_b3)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


FAILURE = re.compile(r"(?im)^\s*error\b|interrupted due to error|timestep too small|no such vector")
COLUMNS = ["input", "clk_fast", "fb_raw", "fb", "clk_mod", "p0", "p1", "p2", "p3", "i_cml", "i_tspc", "i_ret",
           "div2", "div3", "mod3", "mod4", *(f"ratio_{slot}{bit}" for slot in "ab" for bit in range(4))]


def simulate(folder, name, text, out):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    log = done.stdout + done.stderr
    if done.returncode != 0 or FAILURE.search(log):
        raise RuntimeError(f"ngspice failed on {path}, see {name}.log")
    return read_columns(folder / out)


def read_columns(path):
    """Time and the named columns of a wrdata file written by deck()."""
    data = read_wrdata(path, COLUMNS)
    return data["time"], {column: data[column] for column in COLUMNS}


def constant_words(ratio, vdd):
    p = ratio - 16
    level = {bit: pwl([(0.0, (p >> bit) & 1)], vdd, WORD_EDGE) for bit in range(4)}
    return {"a": level, "b": dict(level)}


def scheduled_words(changes, vdd):
    steps = {(slot, bit): [(0.0, ((WARMUP_RATIO - 16) >> bit) & 1)] for slot in "ab" for bit in range(4)}
    for time, slot, ratio in changes:
        for bit in range(4):
            steps[slot, bit].append((time, ((ratio - 16) >> bit) & 1))
    return {slot: {bit: pwl(steps[slot, bit], vdd, WORD_EDGE) for bit in range(4)} for slot in "ab"}


def both_edges(t, trace, vdd):
    return np.sort(np.concatenate([crossings(t, trace, vdd / 2, direction) for direction in ("rising", "falling")]))


# --------------------------------------------------------------------------
# Passes
# --------------------------------------------------------------------------


def warm_up(folder, name, frequency, vdd):
    """The fb edge a sequence starts from, whether clk_mod selects ratio_b after it, and the
    delay from fb to clk_mod."""
    t, v = simulate(folder, name, deck(f"warm-up at {frequency / 1e9:.3f} GHz", frequency, WARMUP_TIME,
                                       constant_words(WARMUP_RATIO, vdd), vdd, f"{name}.dat"), f"{name}.dat")
    fb_edges = crossings(t, v["fb"], vdd / 2, "rising")
    if len(fb_edges) < 4:
        raise RuntimeError(f"{name} gave {len(fb_edges)} fb edges")
    start = fb_edges[-2]
    start_selects_b = bool(np.interp(start + 1e-9, t, v["clk_mod"]) > vdd / 2)
    clk_mod_delay = np.mean(edge_slack(both_edges(t, v["clk_mod"], vdd), fb_edges[1:-1]))
    return start, start_selects_b, clk_mod_delay


def run_sequence(folder, name, frequency, sequence, delay, vdd):
    """Run sequence after the warm-up ratio, each word changing delay after the fb edge that
    starts the interval in which it is not selected."""
    period = 1.0 / frequency
    start, start_selects_b, clk_mod_delay = warm_up(folder, f"{name}_warmup", frequency, vdd)
    ratios = [WARMUP_RATIO] + sequence
    changes, predicted = word_schedule(start, start_selects_b, ratios, period, delay + clk_mod_delay)
    stop = predicted[-1] + ratios[-1] * period + 2e-9
    text = deck(f"{name} at {frequency / 1e9:.3f} GHz", frequency, stop, scheduled_words(changes, vdd), vdd,
                f"{name}.dat")
    t, v = simulate(folder, name, text, f"{name}.dat")
    counts, delivered, fb_edges, steps = counted_cycles(t, v, vdd)
    first = int(np.searchsorted(fb_edges, start - period / 2)) - 1
    if first < 0:
        raise MeasureError(f"{name}: the sequence starts before the first fb edge")
    return t, v, fb_edges, ratios, counts, delivered, first, steps


def counted_cycles(t, v, vdd):
    """Counts and delivered ratios of the fb cycles after the first, the fb edges they use and
    the fb phase steps of the counts."""
    input_edges = crossings(t, v["input"], 0.0, "rising")
    fb_edges = counted_fb_edges(input_edges, crossings(t, v["fb"], vdd / 2, "rising"))
    counts, steps = cycle_counts(input_edges, fb_edges)
    delivered = 16 + delivered_words(t, [v[f"p{bit}"] for bit in range(4)], fb_edges, vdd)
    return counts[1:], delivered, fb_edges, steps[1:]


def bit_reads(t, v, fb_edges, vdd):
    """Read windows of each p bit, (start, end) pairs after the first fb edge."""
    settled = fb_edges[0] + 2e-9
    raw_rise = crossings(t, v["fb_raw"], vdd / 2, "rising")
    raw_fall = crossings(t, v["fb_raw"], vdd / 2, "falling")
    rise = raw_rise[raw_rise > settled]
    fall = raw_fall[raw_fall > rise[0]]
    count = min(len(rise), len(fall))
    reads = {0: list(zip(rise[:count], fall[:count]))}
    for bit, clock, mod in ((1, "clk_fast", "fb_raw"), (2, "div2", "mod3"), (3, "div3", "mod4")):
        falls = crossings(t, v[mod], vdd / 2, "falling")
        edges = read_times(crossings(t, v[clock], vdd / 2, "rising"), falls[falls > settled])
        reads[bit] = [(edge, edge) for edge in edges]
    for bit, windows in reads.items():
        reads[bit] = [window for window in windows if window[0] < fb_edges[-1]]
        if not reads[bit]:
            raise MeasureError(f"p{bit} is never read")
    return reads


def read_timing(t, v, reads, vdd):
    """Least setup and hold of p around its reads."""
    setups, holds = [], []
    for bit, windows in reads.items():
        bit_setup, bit_hold = read_margins(windows, both_edges(t, v[f"p{bit}"], vdd))
        setups.append(bit_setup)
        holds.append(bit_hold)
    setups, holds = np.concatenate(setups), np.concatenate(holds)
    if len(setups) == 0 or len(holds) == 0:
        raise MeasureError("p never changed around a read")
    return np.min(setups), np.min(holds)


def count_pass(folder, frequency, vdd):
    t, v, fb_edges, ratios, counts, delivered, first, steps = run_sequence(folder, "count", frequency, SEQUENCE,
                                                                           LOGIC_DELAY, vdd)
    figures = {"sequence_errors": count_errors(delivered[first:first + len(ratios)], ratios[:len(delivered) - first])
               + max(0, len(ratios) - (len(delivered) - first))}

    # retiming flop on clk_fast
    fast_edges = crossings(t, v["clk_fast"], vdd / 2, "rising")
    raw = both_edges(t, v["fb_raw"], vdd)
    raw = raw[(raw > fast_edges[0]) & (raw < fast_edges[-1])]
    raw_delay = edge_delays(fast_edges, raw)
    figures["fb_delay_ps"] = np.mean(edge_delays(fast_edges, fb_edges)) * 1e12
    figures["fb_raw_delay_ps"] = np.max(raw_delay) * 1e12
    figures["setup_margin_ps"] = np.min(edge_slack(fast_edges, raw)) * 1e12
    figures["hold_margin_ps"] = np.min(raw_delay) * 1e12
    figures["clk_fast_duty_pct"] = duty_cycle(fast_edges, crossings(t, v["clk_fast"], vdd / 2, "falling")) * 100
    figures["fb_phase_step_ps"] = np.max(steps) / frequency * 1e12
    figures["clk_fast_off_grid_ps"] = off_grid(fast_edges[fast_edges > fb_edges[0]], 1.0 / frequency) * 1e12

    # reads of each bit against the next fb edge, which ends the cycle p0 counts and starts the
    # cycle the look-ahead bits count
    reads = bit_reads(t, v, fb_edges, vdd)
    p_setup, p_hold = read_timing(t, v, reads, vdd)

    # the select delay is seen on p0, the one bit that follows the select
    p_changes = both_edges(t, v["p0"], vdd)
    p_changes = p_changes[p_changes > fb_edges[0]]
    if len(p_changes) == 0:
        raise MeasureError("p0 never changed")
    select_delay = edge_delays(fb_edges, p_changes)
    prompt = select_delay < SELECT_WINDOW
    if not np.any(prompt):
        raise MeasureError("no change of p0 followed an fb edge")
    figures["select_delay_ps"] = np.max(select_delay[prompt]) * 1e12
    for bit, windows in reads.items():
        starts = np.array([start for start, _ in windows])
        offsets = starts - fb_edges[np.searchsorted(fb_edges, starts)]
        figures[f"p{bit}_read_min_ps"] = np.min(offsets) * 1e12
        figures[f"p{bit}_read_max_ps"] = np.max(offsets) * 1e12
    figures["p_setup_ps"] = p_setup * 1e12
    figures["p_hold_ps"] = p_hold * 1e12
    return counts, delivered, figures


def late_word_pass(folder, vdd):
    """Ratio 21 at N = 24.96, each word reaching retime as late as the slow logic allows. The
    counts are held to the sequence itself, because a word this late changes after the middle of
    a ratio-21 cycle, where delivered_words would read it."""
    t, v, fb_edges, ratios, counts, delivered, first, _ = run_sequence(folder, "late", F_LOW_N,
                                                                       LATE_SEQUENCE, LATE_WORD_DELAY, vdd)
    clk_mod_edges = both_edges(t, v["clk_mod"], vdd)
    word_changes = np.sort(np.concatenate([both_edges(t, v[f"ratio_{slot}{bit}"], vdd)
                                           for slot in "ab" for bit in range(4)]))
    word_changes = word_changes[word_changes > clk_mod_edges[0]]
    if len(word_changes) == 0:
        raise MeasureError("no ratio word changed")
    reads = bit_reads(t, v, fb_edges, vdd)
    starts = np.concatenate([[start for start, _ in reads[bit]] for bit in LOOKAHEAD_BITS])
    p_setup, p_hold = read_timing(t, v, reads, vdd)
    figures = {
        "count_errors_n2496": sequence_errors(counts[first:], ratios),
        "cycles_n2496": len(ratios),
        "word_delay_n2496_ps": np.max(edge_delays(clk_mod_edges, word_changes)) * 1e12,
        "word_deadline_n2496_ps": np.min(edge_delays(clk_mod_edges, starts)) * 1e12,
        "p_setup_n2496_ps": p_setup * 1e12,
        "p_hold_n2496_ps": p_hold * 1e12,
    }
    for k, (count, ratio) in enumerate(zip(counts[first:], ratios)):
        print(f"late cycle {k:3d}  ratio {ratio:2d}  count {count:2d}" + ("" if count == ratio else "  WRONG"))
    return figures


def power_pass(folder, vdd):
    """Supply currents at the centre frequency over whole fb periods, and its counts."""
    t, v = simulate(folder, "power", deck("power at 4.0 GHz", F_POWER, POWER_TIME, constant_words(POWER_RATIO, vdd),
                                          vdd, "power.dat"), "power.dat")
    fb_edges = crossings(t, v["fb"], vdd / 2, "rising")
    if len(fb_edges) < 4:
        raise RuntimeError(f"power run gave {len(fb_edges)} fb edges")
    window = (t >= fb_edges[1]) & (t <= fb_edges[-1])

    def average(current):
        return np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0])

    counts, delivered, _, _ = counted_cycles(t, v, vdd)
    figures = {"idd_cml_ma": average(v["i_cml"]) * 1e3,
               "idd_tspc_ma": (average(v["i_tspc"]) + average(v["i_ret"])) * 1e3}
    return counts, delivered, figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "divider" / "chain"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    passives = os.environ.get("SIGNOFF_CAP", PASSIVES.get(process, "typ"))
    frequency = float(sys.argv[1]) * 1e9 if len(sys.argv) > 1 else count_frequency(process, passives)

    counts, delivered, figures = count_pass(folder, frequency, vdd)
    power_counts, power_delivered, power_figures = power_pass(folder, vdd)
    late_figures = late_word_pass(folder, vdd)
    counts = np.concatenate([counts, power_counts])
    delivered = np.concatenate([delivered, power_delivered])

    for k, (count, ratio) in enumerate(zip(counts, delivered)):
        print(f"cycle {k:3d}  ratio {ratio:2d}  count {count:2d}" + ("" if count == ratio else "  WRONG"))
    print(f"f_count_ghz = {frequency / 1e9:.4f}")
    print(f"count_errors = {count_errors(counts, delivered) + late_figures['count_errors_n2496']}")
    print(f"cycles_checked = {len(counts) + late_figures['cycles_n2496']}")
    print(f"ratios_checked = {len(set(delivered.tolist()))}")
    for name, value in (figures | late_figures | power_figures).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
