# ==========================================================================
# trim.py  pump trim table against the requested ratio
# ==========================================================================

"""Pump trim that holds the loop gain Icp Kvco / N over the output range.

Run as ``python3 -m flucap.trim rtl/flucap_trim_table.svh`` to write the
table that rtl/flucap_trim.sv includes.
"""

import math
import re
import sys
from pathlib import Path

REFERENCE_MHZ = 156.25
RATIO_MIN = 24.96
RATIO_MAX = 26.24
FRACTION_BITS = 20
INDEX_BITS = 4
BASES = (24, 25, 26)

ICP_ZERO_UA = 100.0
ICP_STEP_UA = 12.5
TRIM_CODES = 16
TRIM_NOMINAL = 8

# Planned loop gain at N = 25.6 (200 uA x 133 MHz/V), the centre of the
# 0.8 to 1.2 MHz bandwidth window
ICP_PLAN_UA = 200.0
KVCO_PLAN_MHZ_PER_V = 133.0
LOOP_GAIN_UA_MHZ_PER_V = ICP_PLAN_UA * KVCO_PLAN_MHZ_PER_V
NOMINAL_RATIO = 25.6

# --------------------------------------------------------------------------
# Oscillator gain, vco bench at tt (1.80 V, 27 C), schematic
# --------------------------------------------------------------------------

# Band, frequency at vmid (MHz) and Kvco (MHz/V), the slope between
# vmid - 0.4 V and vmid + 0.4 V, as the vco bench prints them
# (f_mid_band_NN, kvco_band_NN) in signoff sim at tt. The local gain at
# 4.000 GHz (band 15, 0.965 V) is 151.5 MHz/V against 146.8 MHz/V read
# from the slopes, so the loop gain at the codes runs about 3 % above plan.
VCO_TT = (
    ( 0, 4435.94, 190.05),
    ( 1, 4402.33, 186.64),
    ( 2, 4369.28, 183.26),
    ( 3, 4336.95, 179.97),
    ( 4, 4304.98, 176.73),
    ( 5, 4273.84, 173.59),
    ( 6, 4243.18, 170.48),
    ( 7, 4213.12, 167.50),
    ( 8, 4183.31, 164.51),
    ( 9, 4154.36, 161.63),
    (10, 4125.85, 158.86),
    (11, 4097.92, 156.13),
    (12, 4070.25, 153.48),
    (13, 4043.31, 150.91),
    (14, 4016.70, 148.39),
    (15, 3990.68, 145.93),
    (16, 3964.60, 143.59),
    (17, 3939.44, 141.25),
    (18, 3914.57, 138.98),
    (19, 3890.24, 136.76),
    (20, 3866.07, 134.60),
    (21, 3842.53, 132.50),
    (22, 3819.26, 130.43),
    (23, 3796.48, 128.41),
    (24, 3773.69, 126.49),
    (25, 3751.61, 124.60),
    (26, 3729.77, 122.74),
    (27, 3708.37, 120.93),
    (28, 3687.08, 119.17),
    (29, 3666.33, 117.44),
    (30, 3645.78, 115.77),
    (31, 3625.65, 114.12),
)
SOURCE = "vco bench, signoff sim at tt (1.80 V, 27 C), schematic"


class TrimError(ValueError):
    pass


# --------------------------------------------------------------------------
# Gain data
# --------------------------------------------------------------------------

def check_bands(bands):
    """Rows (band, f_mid MHz, Kvco MHz/V), every band once, frequency falling."""
    rows = sorted(tuple(row) for row in bands)
    if len(rows) < 2:
        raise TrimError("at least two bands are needed")
    for band, frequency, gain in rows:
        if not all(math.isfinite(value) for value in (frequency, gain)):
            raise TrimError(f"band {band}: value is not a number")
        if frequency <= 0 or gain <= 0:
            raise TrimError(f"band {band}: frequency and gain must be positive")
    codes = [row[0] for row in rows]
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise TrimError("band codes must be consecutive and unique")
    if any(later[1] >= earlier[1] for earlier, later in zip(rows, rows[1:])):
        raise TrimError("frequency must fall as the band code rises")
    return rows


def read_vco_log(path):
    """Band rows from a vco bench log (f_mid_bandN and kvco_bandN lines)."""
    text = Path(path).read_text()
    found = {}
    for name, band, value in re.findall(r"^(f_mid|kvco)_band_?(\d+)\s*=\s*(\S+)", text, re.M):
        found.setdefault(int(band), {})[name] = float(value)
    rows = []
    for band, values in sorted(found.items()):
        if set(values) != {"f_mid", "kvco"}:
            raise TrimError(f"{path}: band {band} lacks f_mid or kvco")
        rows.append((band, values["f_mid"], values["kvco"]))
    return check_bands(rows)


def kvco_at(frequency_mhz, bands=VCO_TT):
    """Kvco (MHz/V) at a frequency, linear between the bands' values at vmid."""
    rows = sorted(check_bands(bands), key=lambda row: row[1])
    frequencies = [row[1] for row in rows]
    if not frequencies[0] <= frequency_mhz <= frequencies[-1]:
        raise TrimError(f"{frequency_mhz} MHz lies outside the bands")
    for (_, f_low, k_low), (_, f_high, k_high) in zip(rows, rows[1:]):
        if f_low <= frequency_mhz <= f_high:
            return k_low + (k_high - k_low) * (frequency_mhz - f_low) / (f_high - f_low)
    raise TrimError(f"{frequency_mhz} MHz not bracketed")


# --------------------------------------------------------------------------
# Trim
# --------------------------------------------------------------------------

def pump_current(ratio, bands=VCO_TT):
    """Icp (uA) that holds Icp Kvco / N at the planned loop gain over 25.6."""
    if not RATIO_MIN - 0.1 <= ratio <= RATIO_MAX + 0.1:
        raise TrimError(f"N = {ratio} lies outside the output range")
    return LOOP_GAIN_UA_MHZ_PER_V / NOMINAL_RATIO * ratio / kvco_at(ratio * REFERENCE_MHZ, bands)


def trim_code(ratio, bands=VCO_TT):
    """Nearest trim code for a ratio, within 0 to 15."""
    code = round((pump_current(ratio, bands) - ICP_ZERO_UA) / ICP_STEP_UA)
    return min(max(code, 0), TRIM_CODES - 1)


def table(bands=VCO_TT):
    """Entries (base, fraction top bits) -> (centre N, code) over the range.

    Each entry covers 1/16 of a unit of N and is evaluated at its centre,
    clipped to the range.
    """
    step = 1 / (1 << INDEX_BITS)
    entries = {}
    for base in BASES:
        for index in range(1 << INDEX_BITS):
            low, high = base + index * step, base + (index + 1) * step
            if high <= RATIO_MIN or low > RATIO_MAX:
                continue
            centre = min(max((low + high) / 2, RATIO_MIN), RATIO_MAX)
            entries[(base, index)] = (centre, trim_code(centre, bands))
    return entries


def render(bands=VCO_TT, source=SOURCE):
    lines = [
        "// Generated by flucap/trim.py (python3 -m flucap.trim); do not edit.",
        "// ==========================================================================",
        "// flucap_trim_table.svh  pump trim against the requested ratio",
        "// ==========================================================================",
        "",
        f"// Kvco from the {source}.",
        "// Codes hold Icp Kvco / N at 200 uA x 133 MHz/V over 25.6.",
        "",
        "function automatic logic [3:0] trim_for(input logic [1:0] base, input logic [3:0] fraction);",
        "    case ({base, fraction})",
    ]
    for (base, index), (centre, code) in sorted(table(bands).items()):
        frequency = centre * REFERENCE_MHZ
        lines.append(f"        6'h{(base - 24) << INDEX_BITS | index:02x}: trim_for = 4'd{code};"
                     f"  // N {centre:7.4f}  {frequency:6.1f} MHz  Kvco {kvco_at(frequency, bands):5.1f} MHz/V"
                     f"  Icp wanted {pump_current(centre, bands):5.1f} uA")
    lines += [
        f"        default: trim_for = 4'd{TRIM_NOMINAL};",
        "    endcase",
        "endfunction",
        "",
    ]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m flucap.trim OUTPUT.svh", file=sys.stderr)
        return 2
    Path(argv[1]).write_text(render())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
