#!/usr/bin/env python3
# ==========================================================================
# plots.py  datasheet figures from bench runs
# ==========================================================================

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from flucap import measure  # noqa: E402


CONTROL_V = (0.5, 0.9, 1.3)


# --------------------------------------------------------------------------
# Tuning curves
# --------------------------------------------------------------------------

def tuning(log, output):
    text = Path(log).read_text(errors="replace")
    curves = {}
    for name, column in (("f_low", 0), ("f_mid", 1), ("f_high", 2)):
        for band, value in re.findall(rf"(?m)^{name}_band_?(\d+) = (\S+)", text):
            curves.setdefault(int(band), [None] * 3)[column] = float(value)
    if len(curves) != 32 or any(None in values for values in curves.values()):
        raise SystemExit(f"{log}: expected f_low, f_mid and f_high for 32 bands")

    # The bench tunes over vmid +- 0.4 V, with vmid from the bias cell
    found = re.search(r"(?m)^vmid_v = (\S+)", text)
    vmid = float(found.group(1)) if found else CONTROL_V[1]
    control = np.array(CONTROL_V) - CONTROL_V[1] + vmid

    figure, axis = plt.subplots(figsize=(5.5, 4.0), dpi=110)
    for band, values in sorted(curves.items()):
        axis.plot(control, np.array(values) / 1e3, color="C0" if band % 2 else "C1", linewidth=0.9)
    axis.axhspan(3.90, 4.10, color="0.85", zorder=0)
    axis.set_xlabel("ctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Oscillator bands 0 to 31, tt, schematic")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


# --------------------------------------------------------------------------
# Lock transient
# --------------------------------------------------------------------------

def reference_cycle_means(vectors, ref, cycles):
    """ctrl averaged over each reference cycle from the first edge given, at most cycles of them.

    At the fb edges ctrl carries the tank's second harmonic from the
    varactors, so a sample there lies tens of mV off the level the loop holds.
    """
    edges = ref[:cycles + 1]
    return measure.cycle_means(vectors["time"], vectors["v(ctrl)"], edges)


def lock(folder, output, title):
    import loop

    record = loop.read_record(Path(folder))
    error, vectors = record.error, record.vectors
    cycles = np.arange(len(error.error))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 5.0), dpi=110, sharex=True)
    top.plot(cycles, error.raw * 1e12, color="0.7", linewidth=0.7, label="raw edge difference")
    top.plot(cycles, error.error * 1e12, color="C0", linewidth=1.0, label="less accumulated quantization")
    top.set_ylabel("phase error (ps)")
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)
    control = reference_cycle_means(vectors, record.ref[error.reference_index:], len(cycles))
    bottom.plot(cycles[:len(control)], control, color="C1", linewidth=1.0)
    bottom.set_ylabel("ctrl, reference cycle mean (V)")
    bottom.set_xlabel("reference cycle")
    bottom.grid(alpha=0.3)
    top.set_title(title)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description="flucap datasheet figures")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("tuning", help="tuning curves from a vco bench log")
    one.add_argument("log")
    one.add_argument("output")
    two = commands.add_parser("lock", help="lock transient from a loop bench run folder")
    two.add_argument("folder")
    two.add_argument("output")
    two.add_argument("--title", default="Transistor loop at tt, extracted pump and multiplier")
    args = parser.parse_args()
    {"tuning": lambda: tuning(args.log, args.output), "lock": lambda: lock(args.folder, args.output, args.title)}[args.command]()


if __name__ == "__main__":
    main()
