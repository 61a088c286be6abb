#!/usr/bin/env python3
# ==========================================================================
# phase_noise.py  output phase noise by source from a budget run
# ==========================================================================

import argparse
import io
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_RUN = ROOT / "build/signoff/flucap.sim.budget/spec/budget/ss/phase_noise.txt"
LABELS = {
    "vco":     "oscillator",
    "capmult": "multiplier",
    "pump":    "pump",
    "bias":    "bias cell",
    "r":       "R1 and R3",
    "ref":     "reference",
    "mash":    "MASH 1-1-1",
    "total":   "total",
}


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no such file, run the budget bench first")
    lines = path.read_text().splitlines()
    if len(lines) < 4 or not lines[1].startswith("# frequency_hz"):
        raise SystemExit(f"{path}: not a budget spectrum")
    names = [name[:-len("_dbc")] for name in lines[1][2:].split()[1:]]
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != len(names) + 1 or not np.all(np.isfinite(table)):
        raise SystemExit(f"{path}: garbled table")
    return lines[0][2:], table[:, 0], dict(zip(names, table[:, 1:].T))


def plot(path, output, corner):
    caption, freq, curves = read(path)
    figure, axis = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    for index, (name, values) in enumerate(curves.items()):
        style = {"color": "k", "linewidth": 1.6} if name == "total" else {"color": f"C{index}", "linewidth": 1.0}
        axis.semilogx(freq, values, label=LABELS.get(name, name), **style)
    axis.axvspan(10e3, 20e6, color="0.92", zorder=0)
    axis.set_xlim(freq[0], freq[-1])
    axis.set_ylim(-170, -70)
    axis.set_xlabel("offset from 4.00 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    jitter = caption.rsplit("jitter", 1)[-1].strip()
    axis.set_title(f"Phase noise estimate by source, budget bench, {corner}, schematic\n"
                   f"random jitter estimate {jitter} rms, 10 kHz to 20 MHz (shaded)", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout()

    # small palette image for the repository
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(output, optimize=True)


def main():
    parser = argparse.ArgumentParser(description="Phase noise by source from a budget bench run.")
    parser.add_argument("--run", default=str(DEFAULT_RUN), help="phase_noise.txt of the run")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--output", default=str(ROOT / "doc/phase_noise.png"))
    arguments = parser.parse_args()
    plot(arguments.run, arguments.output, arguments.corner)


if __name__ == "__main__":
    main()
