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

from flucap.measure import MeasureError, counted_ratios, crossings, read_wrdata  # noqa: E402

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CHAIN_CELLS = ["div23cml", "cml2cmos", "div23tspc", "retime"]

# --------------------------------------------------------------------------
# Run settings
# --------------------------------------------------------------------------

COUNT_FREQUENCY = {"tt": 5.0e9}         # highest oscillator frequency of the corner plus 10%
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

# Each ratio once, each followed by 21, then 21 in the other slot.
SEQUENCE = [r for ratio in range(16, 32) for r in (ratio, 21)] + [30, 25, 21, 29, 21, 30]

# --------------------------------------------------------------------------
# Measurement
# --------------------------------------------------------------------------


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


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------


def header_lines():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        lines = [f".include {header}", f".include {netlist}"]
        if "sky130_fd_sc_hd__buf_2" not in Path(netlist).read_text():
            lines.append(f".include {KIT_CELLS}")
    else:
        lines = [".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt", ".temp 27", ".param vdd=1.8",
                 *(f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CHAIN_CELLS),
                 f".include {KIT_CELLS}"]
    return lines + [f".include {ROOT / 'cells' / 'divider.spice'}"]


def deck(name, frequency, stop, words, vdd, out):
    step = 1.0 / frequency / STEPS
    lines = [f"* flucap divider chain, {name}", *header_lines(), ""]
    lines += [
        "vdd      vdd      0        {vdd}",
        "vcml     vdd      vdd_cml  0",
        "vtspc    vdd      vdd_tspc 0",
        "vret     vdd      vdd_ret  0",
        "vlogic   vdd      vdd_log  0",
        "",
        f"vin_p    src_p    0        sin(0.8 0.4 {frequency:.6g} 0 0 0)",
        f"vin_n    src_n    0        sin(0.8 0.4 {frequency:.6g} 0 0 180)",
        "rin_p    src_p    in_p     100",
        "rin_n    src_n    in_n     100",
        "",
        "iref     vdd      ibias    100u",
        "XMref    ibias    ibias    0        0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "",
    ]
    for slot in "ab":
        for bit in range(4):
            lines.append(f"vw{slot}{bit}     w{slot}{bit}      0        pwl({words[slot][bit]})")
            lines.append(f"Xbuf{slot}{bit}   w{slot}{bit} 0 0 vdd_log vdd_log ratio_{slot}{bit} sky130_fd_sc_hd__buf_2")
    lines += [
        "",
        "Xdiv     in_p in_n clk_fast fb_raw p0 p1 p2 p3 ibias vdd_cml vdd_tspc 0 divider",
        "Xret     fb_raw clk_fast fb clk_mod ratio_a0 ratio_a1 ratio_a2 ratio_a3 ratio_b0 ratio_b1 ratio_b2 ratio_b3"
        " p0 p1 p2 p3 vdd_ret 0 retime",
        "",
        "Cpfd     fb       0        5f",
        "Cwfb     fb       0        5f",
        "Xload    clk_mod 0 0 vdd_log vdd_log clk_mod_load sky130_fd_sc_hd__buf_2",
        "Cwmod    clk_mod  0        10f",
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        f"wrdata {out} v(in_p)-v(in_n) v(clk_fast) v(fb_raw) v(fb) v(clk_mod) v(p0) v(p1) v(p2) v(p3)"
        " i(vcml) i(vtspc) i(vret) v(xdiv.div2) v(xdiv.div3) v(xdiv.mod3) v(xdiv.mod4)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


FAILURE = re.compile(r"(?im)^\s*error\b|interrupted due to error|timestep too small|no such vector")
COLUMNS = ["input", "clk_fast", "fb_raw", "fb", "clk_mod", "p0", "p1", "p2", "p3", "i_cml", "i_tspc", "i_ret",
           "div2", "div3", "mod3", "mod4"]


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


# --------------------------------------------------------------------------
# Passes
# --------------------------------------------------------------------------


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "divider" / "chain"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if corner not in COUNT_FREQUENCY:
        raise MeasureError(f"no count frequency for corner {corner}, add it from the vco bench")
    frequency = float(sys.argv[1]) * 1e9 if len(sys.argv) > 1 else COUNT_FREQUENCY[corner]
    period = 1.0 / frequency

    # warm-up at a fixed ratio, to find the fb edge the sequence starts from
    t, v = simulate(folder, "warmup", deck("warm-up", frequency, WARMUP_TIME, constant_words(WARMUP_RATIO, vdd), vdd,
                                           "warmup.dat"), "warmup.dat")
    fb_edges = crossings(t, v["fb"], vdd / 2, "rising")
    if len(fb_edges) < 4:
        raise RuntimeError(f"warm-up gave {len(fb_edges)} fb edges")
    start = fb_edges[-2]
    start_selects_b = bool(np.interp(start + 1e-9, t, v["clk_mod"]) > vdd / 2)

    # ratio sequence with words changing as the modulator changes them
    ratios = [WARMUP_RATIO] + SEQUENCE
    changes, predicted = word_schedule(start, start_selects_b, ratios, period, LOGIC_DELAY)
    stop = predicted[-1] + ratios[-1] * period + 2e-9
    text = deck(f"count at {frequency / 1e9:.2f} GHz", frequency, stop, scheduled_words(changes, vdd), vdd, "count.dat")
    t, v = simulate(folder, "count", text, "count.dat")
    input_edges = crossings(t, v["input"], 0.0, "rising")
    fast_edges = crossings(t, v["clk_fast"], vdd / 2, "rising")
    fb_edges = crossings(t, v["fb"], vdd / 2, "rising")
    fb_edges = fb_edges[fb_edges > 3e-9]
    counts = counted_ratios(input_edges, fb_edges)[1:]
    delivered = 16 + delivered_words(t, [v[f"p{bit}"] for bit in range(4)], fb_edges, vdd)
    errors = count_errors(counts, delivered)
    first = int(np.searchsorted(fb_edges, start - period / 2)) - 1
    shown = delivered[first:first + len(ratios)]
    sequence_errors = count_errors(shown, ratios[:len(shown)]) + len(ratios) - len(shown)

    raw_rise = crossings(t, v["fb_raw"], vdd / 2, "rising")
    raw_fall = crossings(t, v["fb_raw"], vdd / 2, "falling")
    raw = np.sort(np.concatenate([raw_rise, raw_fall]))
    raw = raw[(raw > fast_edges[0]) & (raw < fast_edges[-1])]
    fb_delay = edge_delays(fast_edges, fb_edges)
    raw_delay = edge_delays(fast_edges, raw)
    setup = edge_slack(fast_edges, raw)

    # when each bit is read, against the next fb edge, which ends the cycle p0 counts and starts
    # the cycle the look-ahead bits count
    settled = fb_edges[0] + 2e-9
    rise = raw_rise[raw_rise > settled]
    fall = raw_fall[raw_fall > rise[0]]
    count = min(len(rise), len(fall))
    reads = {0: list(zip(rise[:count], fall[:count]))}
    for bit, clock, mod in ((1, "clk_fast", "fb_raw"), (2, "div2", "mod3"), (3, "div3", "mod4")):
        falls = crossings(t, v[mod], vdd / 2, "falling")
        edges = read_times(crossings(t, v[clock], vdd / 2, "rising"), falls[falls > settled])
        reads[bit] = [(edge, edge) for edge in edges]
    offsets, setups, holds = {}, [], []
    for bit, windows in reads.items():
        windows = [window for window in windows if window[0] < fb_edges[-1]]
        if not windows:
            raise MeasureError(f"p{bit} is never read")
        starts = np.array([start for start, _ in windows])
        offsets[bit] = starts - fb_edges[np.searchsorted(fb_edges, starts)]
        changes = np.concatenate([crossings(t, v[f"p{bit}"], vdd / 2, direction) for direction in ("rising", "falling")])
        bit_setup, bit_hold = read_margins(windows, changes)
        setups.append(bit_setup)
        holds.append(bit_hold)
    setups, holds = np.concatenate(setups), np.concatenate(holds)
    if len(setups) == 0 or len(holds) == 0:
        raise MeasureError("p never changed around a read")

    # the select delay is seen on p0, the one bit that follows the select
    p_changes = np.sort(np.concatenate([crossings(t, v["p0"], vdd / 2, direction) for direction in ("rising", "falling")]))
    p_changes = p_changes[p_changes > fb_edges[0]]
    if len(p_changes) == 0:
        raise MeasureError("p0 never changed")
    select_delay = edge_delays(fb_edges, p_changes)
    prompt = select_delay < SELECT_WINDOW
    if not np.any(prompt):
        raise MeasureError("no change of p0 followed an fb edge")

    # supply current at the centre frequency, averaged over whole fb periods
    t, v = simulate(folder, "power", deck("power at 4.0 GHz", F_POWER, POWER_TIME, constant_words(POWER_RATIO, vdd),
                                          vdd, "power.dat"), "power.dat")
    fb_edges = crossings(t, v["fb"], vdd / 2, "rising")
    if len(fb_edges) < 4:
        raise RuntimeError(f"power run gave {len(fb_edges)} fb edges")
    window = (t >= fb_edges[1]) & (t <= fb_edges[-1])

    def average(current):
        return np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0])

    power_fb = fb_edges[fb_edges > 3e-9]
    power_counts = counted_ratios(crossings(t, v["input"], 0.0, "rising"), power_fb)[1:]
    power_delivered = 16 + delivered_words(t, [v[f"p{bit}"] for bit in range(4)], power_fb, vdd)
    errors += count_errors(power_counts, power_delivered)
    counts = np.concatenate([counts, power_counts])
    delivered = np.concatenate([delivered, power_delivered])

    for k, (count, ratio) in enumerate(zip(counts, delivered)):
        print(f"cycle {k:3d}  ratio {ratio:2d}  count {count:2d}" + ("" if count == ratio else "  WRONG"))
    print(f"count_errors = {errors}")
    print(f"cycles_checked = {len(counts)}")
    print(f"ratios_checked = {len(set(delivered.tolist()))}")
    print(f"sequence_errors = {sequence_errors}")
    print(f"fb_delay_ps = {np.mean(fb_delay) * 1e12:.1f}")
    print(f"fb_raw_delay_ps = {np.max(raw_delay) * 1e12:.1f}")
    print(f"setup_margin_ps = {np.min(setup) * 1e12:.1f}")
    print(f"hold_margin_ps = {np.min(raw_delay) * 1e12:.1f}")
    print(f"select_delay_ps = {np.max(select_delay[prompt]) * 1e12:.1f}")
    for bit in range(4):
        print(f"p{bit}_read_min_ps = {np.min(offsets[bit]) * 1e12:.1f}")
        print(f"p{bit}_read_max_ps = {np.max(offsets[bit]) * 1e12:.1f}")
    print(f"p_setup_ps = {np.min(setups) * 1e12:.1f}")
    print(f"p_hold_ps = {np.min(holds) * 1e12:.1f}")

    print(f"idd_cml_ma = {average(v['i_cml']) * 1e3:.3f}")
    print(f"idd_tspc_ma = {(average(v['i_tspc']) + average(v['i_ret'])) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
