#!/usr/bin/env python3
# ==========================================================================
# cold_start_phases.py  model cold start over initial reference phases
# ==========================================================================

import argparse
import math
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402
import model  # noqa: E402

# --------------------------------------------------------------------------
# Settings
# --------------------------------------------------------------------------

BENCH = "cold_phases"
PHASES = 8                      # evenly over a reference period
LIMIT_ROW = "cold_start"
# Time-out of the sweep's bench: the fits took 2.0 CPU minutes and each cold
# start under 0.8 at tt, and the margin allows for a busy machine.
FIT_MINUTES = 6
MINUTES_A_RUN = 4


class PhaseError(RuntimeError):
    pass


def phases(count):
    if count < 1:
        raise PhaseError(f"{count} phases: at least one is needed")
    return [index / count for index in range(count)]


def label(ratio, phase, f_ref):
    ghz = f"{ratio * f_ref / 1e9:.2f}".replace(".", "p")
    return f"lock_{ghz}ghz_phase{round(phase * 1000):03d}_us"


def limit_us(config):
    """The cold start row's maximum, from the configuration or the file it includes."""
    path = ROOT / config
    seen = []
    while path not in seen:
        seen.append(path)
        data = tomllib.loads(path.read_text())
        for row in data.get("spec", []):
            if row.get("name") == LIMIT_ROW:
                if "max" not in row:
                    raise PhaseError(f"{path}: row {LIMIT_ROW} has no max")
                return float(row["max"])
        if "include" not in data:
            break
        path = ROOT / data["include"]
    raise PhaseError(f"{config}: no row {LIMIT_ROW}")


def worst(locks):
    """The longest lock time and its run. A run without lock, or none at all, fails."""
    if not locks:
        raise PhaseError("no cold start ran")
    missing = [name for name, value in locks.items() if value is None or not math.isfinite(value)]
    if missing:
        raise PhaseError(f"no lock time from {', '.join(missing)}")
    name = max(locks, key=lambda key: locks[key])
    return name, locks[name]


# --------------------------------------------------------------------------
# Inside signoff: one corner's fits, then every target and phase
# --------------------------------------------------------------------------

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def sweep(count, config):
    limit = limit_us(config)
    runner = model.environment(argparse.Namespace(folder=None))
    began = time.monotonic()
    locks = {}
    try:
        fitted = model.fit_blocks(runner, "model")
        model.build_osdi(runner.folder)
    except (model.BenchError, model.fit.FitError, model.measure.MeasureError, model.rawfile.RawFileError) as error:
        model.fail(str(error))
    fit_cpu = child_cpu()
    print(f"fit_cpu_s = {fit_cpu:.1f}")

    for ratio in model.COLD_TARGETS:
        for phase in phases(count):
            name = label(ratio, phase, model.F_REF)
            cpu = child_cpu()
            try:
                locks[name] = model.cold_start(runner, fitted, ratio, phase)
                print(f"{name} = {locks[name]:.3f}")
            except (model.BenchError, model.measure.MeasureError, model.rawfile.RawFileError) as error:
                locks[name] = None
                print(f"{name}: {error}")
            print(f"{name.removesuffix('_us')}_cpu_s = {child_cpu() - cpu:.1f}", flush=True)

    print(f"cold_cpu_s = {child_cpu() - fit_cpu:.1f}")
    print(f"run_s = {time.monotonic() - began:.1f}")
    try:
        name, value = worst(locks)
    except PhaseError as error:
        model.fail(str(error))
    print(f"worst run {name.removeprefix('lock_').removesuffix('_us')}")
    print(f"lock_worst_us = {value:.3f}")
    print(f"lock_best_us = {min(locks.values()):.3f}")
    print(f"lock_limit_us = {limit:g}")
    print(f"lock_margin_us = {limit - value:.3f}")
    if value > limit:
        model.fail(f"worst lock time {value:.3f} us exceeds {limit:g} us")


# --------------------------------------------------------------------------
# Outside: a configuration copy with the sweep as a bench, one corner a run
# --------------------------------------------------------------------------

def sweep_config(config, out, count):
    """A copy of config with the sweep added as a bench on the model bench's cells."""
    text = (ROOT / config).read_text()
    benches = {bench["name"]: bench for bench in tomllib.loads(text).get("bench", [])}
    if BENCH in benches:
        raise PhaseError(f"{config} already has a bench {BENCH}")
    if "model" not in benches:
        raise PhaseError(f"{config} has no model bench to take the cells from")
    cells = ", ".join(f'"{cell}"' for cell in benches["model"]["cell"])
    minutes = FIT_MINUTES + MINUTES_A_RUN * 2 * count
    block = (f'\n[[bench]]\nname    = "{BENCH}"\n'
             f'command = "python3 benches/cold_start_phases.py --inside --phases {count} --config {config}"\n'
             f"cell    = [{cells}]\nminutes = {minutes}\n")
    path = out / "cold_phases.toml"
    path.write_text(text.rstrip() + "\n" + block)
    return path


def run_corner(config, corner, out):
    folder = out / corner
    command = ["signoff", "sim", "-j", "1", "--out", str(folder), str(config), BENCH, "--corner", corner]
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    minutes = (time.monotonic() - start) / 60
    (out / f"{corner}.log").write_text(" ".join(command) + "\n\n" + done.stdout + done.stderr)
    try:
        figures = crossings.figures_of(folder)
    except FileNotFoundError:
        figures = {}
    return done.returncode == 0 and "lock_worst_us" in figures, minutes, figures


def main():
    parser = argparse.ArgumentParser(description="Model cold start from evenly spaced reference phases.")
    parser.add_argument("--corner", action="append", help="corner to run (repeat for more; default tt)")
    parser.add_argument("--phases", type=int, default=PHASES)
    parser.add_argument("--config", default="signoff/flucap.toml")
    parser.add_argument("--out", default="build/cold_phases")
    parser.add_argument("--inside", action="store_true", help=argparse.SUPPRESS)
    args = parser.parse_args()

    try:
        if args.inside:
            sweep(args.phases, args.config)
            return 0
        phases(args.phases)
        limit = limit_us(args.config)
        out = ROOT / args.out
        out.mkdir(parents=True, exist_ok=True)
        config = sweep_config(args.config, out, args.phases)
    except PhaseError as error:
        print(f"cold_start_phases: {error}", file=sys.stderr)
        return 1

    failed = []
    for corner in args.corner or ["tt"]:
        passed, minutes, figures = run_corner(config, corner, out)
        worst_us = figures.get("lock_worst_us")
        state = "met" if passed else "missed" if worst_us and float(worst_us) > limit else "FAILED"
        print(f"{corner}: worst lock {worst_us or 'none'} us against {limit:g} us, {args.phases} phases, "
              f"{state}, {minutes:.1f} min")
        for name, value in figures.items():
            print(f"    {name} = {value}")
        if not passed:
            failed.append(corner)
    if failed:
        print("failed: " + ", ".join(failed))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
