# ==========================================================================
# fit.py  block fits for the behavioural loop
# ==========================================================================

import re
from dataclasses import dataclass, field

import numpy as np

BAND_BITS = 5
BANDS = 1 << BAND_BITS
CUBIC = 3


class FitError(ValueError):
    pass


# --------------------------------------------------------------------------
# Printed figures
# --------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def read_figures(text, names=()):
    """name = number lines of a log, last value of each name kept."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise FitError(f"no figure {missing[0]!r} in the run's output")
    bad = [name for name in names if not np.isfinite(values[name.lower()])]
    if bad:
        raise FitError(f"figure {bad[0]!r} is not a number")
    return values


def read_points(text, tag, width):
    """Rows of width numbers printed as 'tag n1 n2 ...' by a control loop."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != width + 1:
                raise FitError(f"garbled {tag} line {line!r}")
            try:
                rows.append([float(value) for value in fields[1:]])
            except ValueError:
                raise FitError(f"garbled {tag} line {line!r}") from None
    if not rows:
        raise FitError(f"no {tag} lines in the run's output")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FitError(f"{tag} lines hold values that are not numbers")
    return table


# --------------------------------------------------------------------------
# Oscillator
# --------------------------------------------------------------------------

def band_bits(band):
    band = np.asarray(band, dtype=int)
    if np.any(band < 0) or np.any(band >= BANDS):
        raise FitError(f"band code outside 0 to {BANDS - 1}")
    return np.stack([(band >> bit) & 1 for bit in range(BAND_BITS)], axis=-1).astype(float)


@dataclass
class Oscillator:
    """Tuning law 1/f^2 = y0 + sum(yb_i bit_i) + cubic(ctrl - vmid), f in GHz.

    The capacitances of the bank and the varactors add, so 1/f^2 is linear in
    the bank bits and holds one varactor curve for every band. A band that
    was measured across the control range also gets a cubic of its own.
    """

    vmid: float
    y0: float
    yb: np.ndarray
    yv: np.ndarray
    local: dict = field(default_factory=dict)     # band: (y at vmid, cubic)
    reach: float = 0.4
    rms_mhz: float = 0.0

    def y(self, band, ctrl):
        dv = np.clip(np.asarray(ctrl, dtype=float) - self.vmid, -self.reach, self.reach)
        band = np.asarray(band, dtype=int)
        shared = self.y0 + band_bits(band) @ self.yb + _cubic(self.yv, dv)
        if not self.local:
            return shared
        out = np.array(shared, dtype=float)
        for code, (base, coefficients) in self.local.items():
            mask = band == code
            if np.any(mask):
                own = base + _cubic(coefficients, dv)
                out = np.where(mask, own, out)
        return out

    def frequency(self, band, ctrl):
        """Frequency in Hz."""
        return 1e9 / np.sqrt(self.y(band, ctrl))

    def kvco(self, band, ctrl, delta=0.01):
        """Gain in Hz/V by a central difference."""
        return (self.frequency(band, ctrl + delta) - self.frequency(band, ctrl - delta)) / (2 * delta)

    def ctrl_for(self, band, target):
        """Control voltage that gives target Hz in band, within the fitted range."""
        grid = np.linspace(self.vmid - self.reach, self.vmid + self.reach, 801)
        freq = self.frequency(np.full(grid.size, band), grid)
        order = np.argsort(freq)
        if not freq[order[0]] <= target <= freq[order[-1]]:
            raise FitError(f"band {band} does not reach {target / 1e9:.4f} GHz within vmid +- {self.reach} V")
        return float(np.interp(target, freq[order], grid[order]))

    def band_for(self, target, bands=None):
        """Band whose control voltage for target lies nearest vmid.

        The bands measured across the control range are searched unless
        bands is given, because their own cubic is the better law.
        """
        if bands is None:
            bands = sorted(self.local) or range(BANDS)
        best = None
        for band in bands:
            try:
                ctrl = self.ctrl_for(band, target)
            except FitError:
                continue
            if best is None or abs(ctrl - self.vmid) < abs(best[1] - self.vmid):
                best = (band, ctrl)
        if best is None:
            raise FitError(f"no band reaches {target / 1e9:.4f} GHz")
        return best


def _cubic(coefficients, dv):
    return sum(c * dv ** (power + 1) for power, c in enumerate(coefficients))


def fit_oscillator(band, ctrl, freq, vmid, reach=0.4):
    """Fit the tuning law to measured (band, ctrl, Hz) points."""
    band = np.asarray(band, dtype=int)
    ctrl = np.asarray(ctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if not (band.shape == ctrl.shape == freq.shape) or band.ndim != 1:
        raise FitError("band, ctrl and frequency lists differ in length")
    if np.any(~np.isfinite(freq)) or np.any(freq <= 0):
        raise FitError("a frequency is not a positive number")
    dv = ctrl - vmid
    if np.any(np.abs(dv) > reach + 1e-4):
        raise FitError(f"a control voltage lies outside vmid +- {reach} V")
    bits = band_bits(band)
    used = [bit for bit in range(BAND_BITS) if np.ptp(bits[:, bit]) > 0]
    if len(used) < BAND_BITS:
        raise FitError(f"band bits {sorted(set(range(BAND_BITS)) - set(used))} never change in the points")
    if np.unique(np.round(dv, 6)).size < CUBIC + 1:
        raise FitError("fewer than four control voltages, too few for the varactor curve")

    y = (1e9 / freq) ** 2
    design = np.column_stack([np.ones_like(dv), bits] + [dv ** (power + 1) for power in range(CUBIC)])
    solution, *_ = np.linalg.lstsq(design, y, rcond=None)
    model = Oscillator(vmid=vmid, y0=solution[0], yb=solution[1:1 + BAND_BITS],
                       yv=solution[1 + BAND_BITS:], reach=reach)

    for code in np.unique(band):
        mask = band == code
        if np.unique(np.round(dv[mask], 6)).size >= CUBIC + 1:
            local = np.column_stack([np.ones(mask.sum())] + [dv[mask] ** (power + 1) for power in range(CUBIC)])
            own, *_ = np.linalg.lstsq(local, y[mask], rcond=None)
            model.local[int(code)] = (own[0], own[1:])

    model.rms_mhz = float(np.sqrt(np.mean((model.frequency(band, ctrl) - freq) ** 2)) / 1e6)
    return model


# --------------------------------------------------------------------------
# Charge pump
# --------------------------------------------------------------------------

@dataclass
class Pump:
    """Up and down currents as straight lines in the trim code, in A."""

    up: tuple                   # (at code 0, per code)
    down: tuple
    leak: float                 # largest output current with both switches off
    mismatch_pct: float         # largest up/down mismatch over the output range
    compliance: object = None   # Compliance, when the output was swept rail to rail

    def current(self, trim):
        return (self.up[0] + self.up[1] * trim + self.down[0] + self.down[1] * trim) / 2

    def trim_for(self, current):
        """Nearest code 0 to 15 for a wanted mean current."""
        slope = (self.up[1] + self.down[1]) / 2
        return int(np.clip(np.round((current - (self.up[0] + self.down[0]) / 2) / slope), 0, 15))


def fit_pump(trims, up, down, leak, mismatch_pct):
    trims = np.asarray(trims, dtype=float)
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if trims.size < 2 or trims.shape != up.shape or trims.shape != down.shape:
        raise FitError("pump sweep needs matching up and down currents at two codes or more")
    if np.any(up <= 0) or np.any(down <= 0):
        raise FitError("a pump current is not positive: the pump is not working")
    up_line = np.polyfit(trims, up, 1)
    down_line = np.polyfit(trims, down, 1)
    if up_line[0] <= 0 or down_line[0] <= 0:
        raise FitError("pump current does not rise with the trim code")
    return Pump(up=(up_line[1], up_line[0]), down=(down_line[1], down_line[0]),
                leak=float(leak), mismatch_pct=float(mismatch_pct))


COMPLIANCE_POINTS = 10
RAIL_SHARE = 0.5                # at the rail a source keeps less than this share


@dataclass
class Compliance:
    """Pump current against output voltage, as a share of its value at half the supply."""

    volts: np.ndarray
    up: np.ndarray
    down: np.ndarray

    def headroom(self, share=0.9):
        """Least distance from each rail at which up and down still give share of their current."""
        fine = np.linspace(self.volts[0], self.volts[-1], 4001)
        high = fine[np.interp(fine, self.volts, self.up) >= share]
        low = fine[np.interp(fine, self.volts, self.down) >= share]
        if high.size == 0 or low.size == 0:
            raise FitError(f"the pump never reaches {share:.0%} of its current")
        return float(self.volts[-1] - high.max()), float(low.min() - self.volts[0])

    def table(self, which):
        """Pairs for a pwl() of the output voltage."""
        shares = {"up": self.up, "down": self.down}[which]
        return ", ".join(f"{volts:.4g}, {share:.5g}" for volts, share in zip(self.volts, shares))


def fit_compliance(volts, up, down, supply):
    """Shares of the up current and the down current (sign turned) over an output sweep.

    up and down are the currents into the output source with only that
    switch on, so down is negative where the pump works.
    """
    volts = np.asarray(volts, dtype=float)
    up = np.asarray(up, dtype=float)
    down = -np.asarray(down, dtype=float)
    if volts.ndim != 1 or volts.size < COMPLIANCE_POINTS or up.shape != volts.shape or down.shape != volts.shape:
        raise FitError(f"compliance sweep needs {COMPLIANCE_POINTS} points or more of both currents")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))) or np.any(np.diff(volts) <= 0):
        raise FitError("compliance sweep holds values that are not numbers, or its voltage does not rise")
    if volts[0] > 0.01 * supply or volts[-1] < 0.99 * supply:
        raise FitError("compliance sweep does not reach both rails")
    middle = supply / 2
    up_mid, down_mid = np.interp(middle, volts, up), np.interp(middle, volts, down)
    if not (up_mid > 0 and down_mid > 0):
        raise FitError("a pump current at half the supply is not positive")
    result = Compliance(volts=volts, up=up / up_mid, down=down / down_mid)
    if result.up[-1] > RAIL_SHARE or result.down[0] > RAIL_SHARE:
        raise FitError("pump current does not fall at its rail: up and down swapped, or the output is not swept")
    return result


# --------------------------------------------------------------------------
# Multiplier clipping and recovery
# --------------------------------------------------------------------------

PLATEAU_SHARE = 0.4             # last share of the ramp, where the current has settled
CUT_OFF_DEPTH = 2.0             # node A must fall this many times further than the limit needs
RECOVERY_SPAN = (0.1, 0.5)      # share of node A's way back over which its slope is taken


@dataclass
class Clipping:
    """Large-signal limits of the multiplier's input branch, per unit of the mirror.

    low is the current the branch can lose before its input device cuts
    off, so the mirror then gives M times low and no more. recovery is the
    current that pulls node A back after the cut-off.
    """

    low: float                  # A
    recovery: float             # A


def fit_clipping(time, vin, current, node, fall, multiplier):
    """Branch limits from a falling input ramp over fall, then a quiet input.

    current flows into the input. While the branch is cut off, a ramp of
    slope s draws (Cp2 + Ci Cp1 / (Ci + Cp1)) s less the limit times
    M + Ci / (Ci + Cp1), with the multiplier's fitted values, and node A
    then climbs back at the recovery current over Ci + Cp1.
    """
    time, vin, current, node = (np.asarray(values, dtype=float) for values in (time, vin, current, node))
    if not (time.shape == vin.shape == current.shape == node.shape) or time.size < 50:
        raise FitError("clipping run vectors differ in length or are too short")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(current)) and np.all(np.isfinite(node))):
        raise FitError("clipping run holds values that are not numbers")
    if not (time[0] < fall[0] < fall[1] < time[-1]):
        raise FitError("the ramp lies outside the clipping run")
    m = multiplier.m
    share = multiplier.ci / (multiplier.ci + multiplier.cp1)
    small = multiplier.cp2 + multiplier.cp1 * share

    start, stop = fall
    plateau = (time > stop - PLATEAU_SHARE * (stop - start)) & (time < stop)
    if plateau.sum() < 5:
        raise FitError("too few points on the ramp of the clipping run")
    slope = np.polyfit(time[plateau], vin[plateau], 1)[0]
    if not slope < 0:
        raise FitError("the ramp of the clipping run does not fall")
    low = (small * slope - float(np.mean(current[plateau]))) / (m + share)
    if not low > 0:
        raise FitError("the input current of the ramp opposes its slope")

    # node A after the ramp, from its lowest point back to its quiet level
    quiet = float(np.mean(node[(time > start - 0.5 * (start - time[0])) & (time < start)]))
    after = time >= stop
    lowest = int(np.argmin(np.where(after, node, np.inf)))
    depth = quiet - node[lowest]
    if not depth * multiplier.gm1 > CUT_OFF_DEPTH * low:
        raise FitError("the ramp did not cut the branch off: node A fell no further than its current needs")
    back = time > time[lowest]
    level = (node - node[lowest]) / depth
    span = back & (level > RECOVERY_SPAN[0]) & (level < RECOVERY_SPAN[1])
    if span.sum() < 5 or np.any(level[back & (time < time[span][0])] > RECOVERY_SPAN[1]):
        raise FitError("node A does not recover steadily after the ramp")
    rate = np.polyfit(time[span], node[span], 1)[0]
    recovery = rate * (multiplier.ci + multiplier.cp1)
    if not recovery > 0:
        raise FitError("node A does not rise back after the ramp")
    return Clipping(low=float(low), recovery=float(recovery))


# --------------------------------------------------------------------------
# Control-voltage window
# --------------------------------------------------------------------------

@dataclass
class Window:
    """Thresholds of the window comparator in V from vmid.

    above rises at high_rise with ctrl rising and falls at high_fall with
    ctrl falling, below rises at low_fall and falls at low_rise.
    """

    high_rise: float
    high_fall: float
    low_fall: float
    low_rise: float


CHATTER_SPAN = 0.005            # V, a slow ramp may toggle an output within this of its first switch


def _crossing(sweep, output, threshold, rising):
    """The sweep value where the output first passes threshold in the given sense.

    An output may toggle a few times as a slow ramp crosses its threshold,
    so every pass must lie within CHATTER_SPAN of the first one and the
    output must end in its new state.
    """
    above = output > threshold
    if above[0] == rising or above[-1] != rising:
        raise FitError("a window output does not switch over its sweep")
    index = np.flatnonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))
    passes = sweep[index]
    if np.ptp(passes) > CHATTER_SPAN:
        raise FitError(f"a window output switches {index.size} times over {np.ptp(passes) * 1e3:.0f} mV of one sweep")
    k = index[0]
    fraction = (threshold - output[k]) / (output[k + 1] - output[k])
    return float(sweep[k] + fraction * (sweep[k + 1] - sweep[k]))


# ctrl's direction and the output's edge in each sweep
WINDOW_EDGES = {"high_rise": (+1, True), "high_fall": (-1, False), "low_fall": (-1, True), "low_rise": (+1, False)}


def fit_window(sweeps, vmid, supply):
    """Thresholds from four sweeps of ctrl, name: (ctrl, output), outputs judged at half the supply."""
    if set(sweeps) != set(WINDOW_EDGES):
        raise FitError(f"window sweeps {sorted(sweeps)}, {sorted(WINDOW_EDGES)} expected")
    values = {}
    for name, (direction, rising) in WINDOW_EDGES.items():
        ctrl, output = (np.asarray(vector, dtype=float) for vector in sweeps[name])
        if ctrl.ndim != 1 or ctrl.size < 20 or ctrl.shape != output.shape:
            raise FitError(f"window sweep {name} is short or its vectors differ in length")
        if not (np.all(np.isfinite(ctrl)) and np.all(np.isfinite(output))):
            raise FitError(f"window sweep {name} holds values that are not numbers")
        if not np.all(direction * np.diff(ctrl) > 0):
            raise FitError(f"window sweep {name} runs the wrong way")
        values[name] = _crossing(ctrl, output, supply / 2, rising) - vmid
    window = Window(**values)
    if not (window.high_fall <= window.high_rise and window.low_fall <= window.low_rise):
        raise FitError("a window comparator switches back before it switched")
    if not (window.low_rise < 0 < window.high_fall):
        raise FitError("the window does not enclose vmid: above and below swapped")
    return window


# --------------------------------------------------------------------------
# Control port
# --------------------------------------------------------------------------

SETTLED_SHARE = 0.2             # last share of the run taken as the settled gain
CYCLES_A_POINT = 8


@dataclass
class PortStep:
    capacitance: float          # F, charge into ctrl over the step
    alpha: float                # share of the frequency step at once
    tau: float                  # s, time constant of the rest
    step_hz: float              # settled frequency step


def _rising_edges(time, swing):
    time = np.asarray(time, dtype=float)
    swing = np.asarray(swing, dtype=float)
    below = swing < 0
    index = np.flatnonzero(below[:-1] & ~below[1:])
    return time[index] + swing[index] / (swing[index] - swing[index + 1]) * (time[index + 1] - time[index])


def _whole_cycle_charge(run, start):
    """Charge into ctrl from the first oscillator edge after start to the last edge.

    The tank couples a large ripple into ctrl, which cancels only over whole cycles.
    """
    time, swing, current = (np.asarray(values, dtype=float) for values in run)
    edges = _rising_edges(time, swing)
    edges = edges[edges > start]
    if edges.size < 2:
        raise FitError("no whole oscillator cycle after the port step")
    grid = np.linspace(edges[0], edges[-1], 400001)
    values = np.interp(grid, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))


def _cycle_frequency(time, swing):
    edges = _rising_edges(time, swing)
    count = (edges.size - 1) // CYCLES_A_POINT
    if count < 8:
        raise FitError(f"{edges.size} oscillator edges, too few for the port step")
    starts = edges[:count * CYCLES_A_POINT:CYCLES_A_POINT]
    stops = edges[CYCLES_A_POINT:count * CYCLES_A_POINT + 1:CYCLES_A_POINT]
    return (starts + stops) / 2, CYCLES_A_POINT / (stops - starts)


def fit_port_step(base, kick, kick_time, kick_volts):
    """Charge and frequency response of the control port to a small step.

    base and kick are (time, tank swing, current into ctrl) runs, equal but
    for a step of kick_volts on ctrl at kick_time in the second. The
    frequency step is fitted as alpha at once and the rest with tau.
    """
    if not kick_volts > 0:
        raise FitError("the port step must be positive")
    mid_base, f_base = _cycle_frequency(base[0], base[1])
    mid_kick, f_kick = _cycle_frequency(kick[0], kick[1])
    delta = f_kick - np.interp(mid_kick, mid_base, f_base)
    after = mid_kick > kick_time + 1e-9
    settled = mid_kick > mid_kick[-1] - SETTLED_SHARE * (mid_kick[-1] - kick_time)
    if after.sum() < 8 or settled.sum() < 2:
        raise FitError("the port step run is too short after the step")
    step = float(np.mean(delta[settled]))
    if not step > 0:
        raise FitError("the frequency does not rise with ctrl")
    t = mid_kick[after] - kick_time
    shortfall = 1 - delta[after] / step
    best = None
    for tau in np.logspace(-10, -7, 301):
        shape = np.exp(-t / tau)
        share = float(np.clip(shortfall @ shape / (shape @ shape), 0, 1))
        residual = float(np.sum((shortfall - share * shape) ** 2))
        if best is None or residual < best[0]:
            best = (residual, share, tau)

    charge = _whole_cycle_charge(kick, kick_time - 2e-9) - _whole_cycle_charge(base, kick_time - 2e-9)
    if not charge > 0:
        raise FitError("no charge entered ctrl with the step")
    return PortStep(capacitance=charge / kick_volts, alpha=1 - best[1], tau=float(best[2]), step_hz=step)
