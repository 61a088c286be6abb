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
