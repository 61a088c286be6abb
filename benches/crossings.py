#!/usr/bin/env python3
# ==========================================================================
# crossings.py  block benches at the specification's crossings
# ==========================================================================

import argparse
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# --------------------------------------------------------------------------
# Crossings
# --------------------------------------------------------------------------


@dataclass
class Crossing:
    name: str
    corner: str
    at: dict = field(default_factory=dict)
    about: str = ""


# ss and ff take their temperature and supply from --at. signoff sets res and cap only through
# a corner, so the two passive crossings are corners added to a copy of the configuration.
CROSSINGS = [
    Crossing("ss_cold",          "ss",               {"temp": -40, "vdd": 1.71}, "ss, -40 C, 1.71 V, res and cap high"),
    Crossing("ff_hot_low",       "ff",               {"temp": 125, "vdd": 1.71}, "ff, 125 C, 1.71 V, res and cap low"),
    Crossing("tt_passives_high", "tt_passives_high", {},                         "tt, 27 C, 1.80 V, res and cap high"),
    Crossing("tt_passives_low",  "tt_passives_low",  {},                         "tt, 27 C, 1.80 V, res and cap low"),
]

PASSIVE_CORNERS = """
[[corner]]
name    = "tt_passives_high"
process = "tt"
vdd     = 1.80
temp    = 27
res     = "high"
cap     = "high"

[[corner]]
name    = "tt_passives_low"
process = "tt"
vdd     = 1.80
temp    = 27
res     = "low"
cap     = "low"
"""

# Every block bench with a crossing run, the shortest for each block. The
# buffer's duty is judged under mismatch, so it keeps its ten seeds.
BENCHES = ["capmult", "pump", "buffer", "offset", "chain", "vco", "ctrlmon"]
SAMPLES = {"buffer": 10}

FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------


def crossing_config(config, out):
    """A copy of config with the passive crossings added as corners. Relative paths in it are
    the project's, so it works from any folder."""
    text = (ROOT / config).read_text()
    if "tt_passives_high" in text:
        raise SystemExit(f"{config} already names a crossing corner")
    path = out / "crossings.toml"
    path.write_text(text.rstrip() + "\n" + PASSIVE_CORNERS)
    return path


def figures_of(folder):
    """name = number lines of the logs a signoff sim run left in folder. A figure
    that differs between the logs of a run's samples is given as its range."""
    logs = sorted(folder.glob("spec/*/*/command.log")) + sorted(folder.glob("spec/*/*/run.log"))
    if not logs:
        raise FileNotFoundError(f"no command.log or run.log under {folder}")
    values = {}
    for log in logs:
        found = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found[match[1]] = match[2]
        for name, value in found.items():
            values.setdefault(name, []).append(value)
    figures = {}
    for name, texts in values.items():
        least, greatest = min(texts, key=float), max(texts, key=float)
        figures[name] = least if float(least) == float(greatest) else f"{least} to {greatest}"
    return figures


def run(config, bench, crossing, out):
    folder = out / bench / crossing.name
    # One run without mismatch unless the bench is judged over seeds
    command = ["signoff", "sim", "-j", "1", "--samples", str(SAMPLES.get(bench, 0)), "--out", str(folder),
               str(config), bench, "--corner", crossing.corner]
    for name, value in crossing.at.items():
        command += ["--at", f"{name}={value}"]
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    minutes = (time.monotonic() - start) / 60
    (out / bench / f"{crossing.name}.log").write_text(" ".join(command) + "\n\n" + done.stdout + done.stderr)
    try:
        figures = figures_of(folder)
    except FileNotFoundError:
        figures = {}
    passed = done.returncode == 0 and bool(figures)
    return passed, minutes, figures


def main():
    parser = argparse.ArgumentParser(description="Run block benches once at each crossing.")
    parser.add_argument("benches", nargs="*", metavar="BENCH", help=f"default: {' '.join(BENCHES)}")
    parser.add_argument("--config", default="signoff/flucap.toml")
    parser.add_argument("--crossing", action="append", choices=[crossing.name for crossing in CROSSINGS],
                        help="only these crossings (repeat for more)")
    parser.add_argument("--out", default="build/crossings")
    args = parser.parse_args()

    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    config = crossing_config(args.config, out)
    chosen = [crossing for crossing in CROSSINGS if not args.crossing or crossing.name in args.crossing]

    failed = []
    for bench in args.benches or BENCHES:
        (out / bench).mkdir(exist_ok=True)
        for crossing in chosen:
            passed, minutes, figures = run(config, bench, crossing, out)
            print(f"{bench} {crossing.name}: {'ran' if passed else 'FAILED'} in {minutes:.1f} min")
            for name, value in figures.items():
                print(f"    {name} = {value}")
            (out / bench / f"{crossing.name}.figures").write_text(
                f"result = {'ran' if passed else 'failed'}\nminutes = {minutes:.1f}\n"
                + "".join(f"{name} = {value}\n" for name, value in figures.items()))
            if not passed:
                failed.append(f"{bench} at {crossing.name}")

    write_summary(out)
    if failed:
        print("failed: " + ", ".join(failed))
        return 1
    return 0


def write_summary(out):
    """One table of every run kept under out, so runs made one crossing at a time add up."""
    about = {crossing.name: crossing.about for crossing in CROSSINGS}
    lines = ["| bench | crossing | conditions | result | minutes |", "|---|---|---|---|---|"]
    for record in sorted(out.glob("*/*.figures")):
        values = dict(line.split(" = ", 1) for line in record.read_text().splitlines() if " = " in line)
        crossing = record.stem
        lines.append(f"| {record.parent.name} | {crossing} | {about.get(crossing, '')} | {values.get('result', '')} "
                     f"| {values.get('minutes', '')} |")
    (out / "summary.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
