# ==========================================================================
# loopmodel.py  linear phase-domain model of the loop
# ==========================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Optional

import numpy as np

from flucap.admittance import Multiplier

GRID = np.logspace(3, 9, 6001)          # Hz
ICP_BASE, ICP_STEP = 100e-6, 12.5e-6    # pump current of the trim code, as designed


class LoopError(ValueError):
    pass


@dataclass
class Loop:
    """Charge pump, third-order filter around the multiplier, oscillator and divider.

    The filter is C2 from pump to ground, R1 into the multiplier's input
    admittance, and R3 into C3 at the control line. c_zero stands for an
    ideal multiplier when no fitted one is given, with r_zero in series.
    delay is a pure delay in the loop (PFD sampling and chain), and the
    oscillator tunes by a share alpha at once and by the rest with a lag tau.
    """

    icp: float                  # A
    kvco: float                 # Hz/V
    n: float
    r1: float
    c2: float
    r3: float
    c3: float
    multiplier: Optional[Multiplier] = None
    c_zero: float = 160e-12
    r_zero: float = 0.0
    delay: float = 0.0
    alpha: float = 1.0          # share of the oscillator's tuning that acts at once
    tau: float = 0.0            # s, lag of the rest

    def __post_init__(self):
        for name in ("icp", "kvco", "n", "r1", "c2", "r3", "c3"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise LoopError(f"{name} = {value} is not a positive number")
        if self.delay < 0 or self.tau < 0 or not 0 <= self.alpha <= 1:
            raise LoopError("negative delay or lag, or a tuning share outside 0 to 1")

    def zero_admittance(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        if self.multiplier is not None:
            return self.multiplier.admittance(freq)
        return 1 / (self.r_zero + 1 / (s * self.c_zero))

    def transimpedance(self, freq):
        """Control voltage over pump current."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        zero_branch = 1 / (self.r1 + 1 / self.zero_admittance(freq))
        pole_branch = 1 / (self.r3 + 1 / (s * self.c3))
        pump = 1 / (s * self.c2 + zero_branch + pole_branch)
        return pump / (1 + s * self.r3 * self.c3)

    def open_loop(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        tuning = self.alpha + (1 - self.alpha) / (1 + s * self.tau)
        return self.icp * self.kvco * tuning * self.transimpedance(freq) / (s * self.n) * np.exp(-s * self.delay)

    def closed_loop(self, freq):
        """Output phase over reference phase, divided by N (1 at DC)."""
        gain = self.open_loop(freq)
        return gain / (1 + gain)

    def unity_hz(self):
        magnitude = np.abs(self.open_loop(GRID))
        below = np.flatnonzero(magnitude < 1)
        if below.size == 0 or below[0] == 0:
            raise LoopError("open-loop gain does not cross unity inside 1 kHz to 1 GHz")
        k = below[0]
        return _log_crossing(GRID[k - 1], GRID[k], magnitude[k - 1], magnitude[k], 1.0)

    def phase_margin_deg(self):
        return 180.0 + float(np.degrees(np.angle(self.open_loop(self.unity_hz()))))

    def bandwidth_hz(self):
        """Highest frequency where the closed loop is still within 3 dB of DC."""
        magnitude = np.abs(self.closed_loop(GRID))
        level = 1 / np.sqrt(2)
        above = np.flatnonzero(magnitude >= level)
        if above.size == 0 or above[-1] == GRID.size - 1:
            raise LoopError("closed-loop gain does not fall through -3 dB inside 1 kHz to 1 GHz")
        k = above[-1]
        return _log_crossing(GRID[k], GRID[k + 1], magnitude[k], magnitude[k + 1], level)

    def peaking_db(self):
        return 20 * float(np.log10(np.max(np.abs(self.closed_loop(GRID)))))


def _log_crossing(f_low, f_high, m_low, m_high, level):
    fraction = (np.log(level) - np.log(m_low)) / (np.log(m_high) - np.log(m_low))
    return float(np.exp(np.log(f_low) + fraction * (np.log(f_high) - np.log(f_low))))


# --------------------------------------------------------------------------
# Trim by requested ratio
# --------------------------------------------------------------------------

def designed_current(trim):
    return ICP_BASE + ICP_STEP * trim


def trim_for(ratio, kvco, ratio_ref, kvco_ref, trim_ref=8):
    """Code that holds Icp * Kvco / N at its value at the reference ratio.

    kvco is the gain at the requested ratio's frequency and kvco_ref the gain
    at the reference, so the code follows Kvco's rise with frequency.
    """
    if not (ratio > 0 and ratio_ref > 0 and kvco > 0 and kvco_ref > 0):
        raise LoopError("ratio and gain must be positive")
    wanted = designed_current(trim_ref) * kvco_ref / ratio_ref * ratio / kvco
    return int(np.clip(np.round((wanted - ICP_BASE) / ICP_STEP), 0, 15))


TABLE_ENTRY = re.compile(r"^\s*6'h([0-9a-fA-F]{1,2})\s*:\s*trim_for\s*=\s*4'd(\d+)\s*;")
TABLE_DEFAULT = re.compile(r"^\s*default\s*:\s*trim_for\s*=\s*4'd(\d+)\s*;")


@dataclass
class TrimTable:
    """The logic's trim codes, indexed by {base - 24, top four fraction bits}."""

    entries: dict
    default: int

    def trim(self, ratio):
        base = math.floor(ratio)
        fraction = round((ratio - base) * (1 << 20))
        if fraction == 1 << 20:
            base, fraction = base + 1, 0
        if not 24 <= base <= 26:
            raise LoopError(f"N = {ratio} lies outside the table's bases")
        return self.entries.get(((base - 24) << 4) | (fraction >> 16), self.default)


def read_trim_table(path):
    """Parse the case statement of rtl/flucap_trim_table.svh."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no trim table")
    entries, default = {}, None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = TABLE_ENTRY.match(line)
        if match:
            index, code = int(match[1], 16), int(match[2])
            if index in entries or not 0 <= code <= 15:
                raise LoopError(f"{path}:{number}: repeated entry or code outside 0 to 15")
            entries[index] = code
            continue
        match = TABLE_DEFAULT.match(line)
        if match:
            default = int(match[1])
    if not entries or default is None or not 0 <= default <= 15:
        raise LoopError(f"{path}: no entries or no default code")
    return TrimTable(entries, default)
