#!/usr/bin/env python3
# ==========================================================================
# logic.py  controller testbench in Verilator, reset test in Icarus
# ==========================================================================

import math
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flucap import mash, measure, trim  # noqa: E402

RTL = [
    "flucap_ctrl.sv", "flucap_regs.sv", "flucap_seq.sv", "flucap_search.sv",
    "flucap_lockdet.sv", "flucap_edges.sv", "flucap_trim.sv", "flucap_sync.sv",
    "flucap_resetsync.sv", "flucap_mash.sv",
]
GROUPS = ["sweep_typical", "sweep_slow6", "sweep_fast6", "cold", "failure", "recovery", "registers"]
SWEEPS = 6
SEQUENCE_LATENCY = 2            # both reset words pass the select before a(0)
SEQUENCE_MIN_WORDS = 200

# Low-gain cases
KVCO_LOW  = 40.0                                    # MHz/V, least-margin case
GAIN_STEP = 1.0                                     # MHz/V, grid of the gap case
REACH_V   = 0.4                                     # tuning from vmid
SCALINGS  = (1.00, 0.94, 1.06)                      # bank scalings of the sweeps


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


# --------------------------------------------------------------------------
# Build
# --------------------------------------------------------------------------

def write_vco_table(folder):
    lines = [f"        f_mid[{band}] = {frequency}; k_band[{band}] = {gain};"
             for band, frequency, gain in trim.check_bands(trim.VCO_TT)]
    (folder / "vco_table.svh").write_text(f"        // {trim.SOURCE}\n" + "\n".join(lines) + "\n")


def writable_pairs(rows):
    """Adjacent bands whose midpoint a RATIO write accepts, at every scaling.

    Yields the scaling, both band codes, their spacing and the midpoint, in MHz.
    """
    for scale in SCALINGS:
        for (fast, f_fast, _), (slow, f_slow, _) in zip(rows, rows[1:]):
            centre = scale * (f_fast + f_slow) / 2
            if writable(centre):
                yield scale, fast, slow, scale * (f_fast - f_slow), centre


def widest_inner_gap(rows):
    """Widest gap at Kvco 40 MHz/V between two adjacent bands' reaches whose centre a RATIO write accepts.

    Taken over every scaling, negative for an overlap, None when no pair
    is writable.
    """
    widest = None
    for scale, fast, slow, spacing, centre in writable_pairs(rows):
        gap = spacing - 2 * KVCO_LOW * REACH_V
        if widest is None or gap > widest["gap"]:
            widest = dict(scale=scale, target=centre, gap=gap, fast=fast, slow=slow)
    return widest


def gap_target(bands=trim.VCO_TT):
    """Oscillator gain, bank scaling and target of a calibration that cannot succeed.

    The gain is the highest on a 1 MHz/V grid at which two adjacent bands'
    reaches leave a gap whose centre a RATIO write accepts, and the target
    is the centre of that gap, the widest one at that gain. Returns the
    case, or None when no pair is writable.
    """
    best = None
    for scale, fast, slow, spacing, centre in writable_pairs(trim.check_bands(bands)):
        # Strictly below the gain at which this gap closes
        gain = (math.ceil(spacing / (2 * REACH_V) / GAIN_STEP) - 1) * GAIN_STEP
        if gain <= 0:
            continue
        gap = spacing - 2 * gain * REACH_V
        if best is None or (gain, gap) > (best["kvco"], best["gap"]):
            best = dict(kvco=gain, scale=scale, target=centre, gap=gap,
                        where=f"between the reaches of bands {fast} and {slow}")
    return best


def least_margin_target(bands=trim.VCO_TT):
    """Writable target with the least reach margin at Kvco 40 MHz/V.

    It is the centre of the smallest overlap of two adjacent bands' reaches
    over every scaling, where either band reaches the target by half the
    overlap. Returns the case with its overlap (negative for a gap), or
    None when no pair is writable.
    """
    inner = widest_inner_gap(trim.check_bands(bands))
    if inner is None:
        return None
    return dict(scale=inner["scale"], target=inner["target"], overlap=-inner["gap"],
                where=f"where the reaches of bands {inner['fast']} and {inner['slow']} meet")


def writable(frequency_mhz):
    return (trim.RATIO_MIN * trim.REFERENCE_MHZ + 1 <= frequency_mhz
            <= trim.RATIO_MAX * trim.REFERENCE_MHZ - 1)


def write_case_table(folder, bands=trim.VCO_TT):
    gap = gap_target(bands)
    gap_found = gap is not None
    if not gap_found:
        gap = dict(kvco=KVCO_LOW, scale=1.0, target=4000.0, gap=0.0, where="nowhere")
    least = least_margin_target(bands)
    least_found = least is not None
    if not least_found:
        least = dict(scale=1.0, target=4000.0, overlap=0.0, where="nowhere")
    lines = [
        f"    // Low-gain cases from the {trim.SOURCE}",
        f"    localparam bit  GAP_FOUND            = {int(gap_found)};",
        f"    localparam real GAP_KVCO             = {gap['kvco']};",
        f"    localparam real GAP_SCALE            = {gap['scale']};",
        f"    localparam real GAP_TARGET           = {gap['target']:.3f};",
        f"    localparam      GAP_WHERE            = \"{gap['where']} (gap {gap['gap']:.2f} MHz)\";",
        f"    localparam bit  KVCO40_LEAST_FOUND   = {int(least_found)};",
        f"    localparam real KVCO40_LEAST_SCALE   = {least['scale']};",
        f"    localparam real KVCO40_LEAST_TARGET  = {least['target']:.3f};",
        f"    localparam real KVCO40_LEAST_OVERLAP = {least['overlap']:.3f};",
        f"    localparam      KVCO40_LEAST_WHERE   = \"{least['where']}\";",
    ]
    (folder / "case_table.svh").write_text("\n".join(lines) + "\n")


def write_tables(folder):
    write_vco_table(folder)
    write_case_table(folder)


def compile_image(folder, top, sources):
    image = folder / f"{top}.vvp"
    run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-I", str(ROOT / "rtl"), "-I", str(folder), "-s", top]
        + [str(ROOT / "rtl" / name) for name in RTL] + [str(source) for source in sources],
        capture_output=True, text=True)
    if run.returncode != 0:
        fail(f"iverilog {top}:\n{run.stdout}{run.stderr}")
    return image


def compile_verilator(folder):
    """The testbench built by Verilator, about 40 times faster than Icarus."""
    build = folder / "logic_obj"
    run = subprocess.run(
        ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "-I" + str(ROOT / "rtl"), "-I" + str(folder), "--top-module", "logic_tb",
         "--Mdir", str(build), "-o", "logic_tb", "-j", "1"]
        + [str(ROOT / "rtl" / name) for name in RTL]
        + [str(ROOT / "tests/logic/pll_model.sv"), str(ROOT / "tests/logic/logic_tb.sv")],
        capture_output=True, text=True)
    if run.returncode != 0:
        fail(f"verilator logic_tb:\n{run.stdout[-4000:]}{run.stderr[-4000:]}")
    return build / "logic_tb"


def simulate(folder, image, arguments, name):
    command = ["vvp", "-n", str(image)] if image.suffix == ".vvp" else [str(image)]
    run = subprocess.run(command + arguments, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"vvp {name} exited with {run.returncode}:\n{run.stderr}")
    return run.stdout


# --------------------------------------------------------------------------
# Checks
# --------------------------------------------------------------------------

def bench_checks(output, group):
    lines = output.splitlines()
    if "bench done" not in lines:
        fail(f"group {group} did not finish")
    checks = []
    for line in lines:
        fields = line.split(maxsplit=2)
        if len(fields) >= 2 and fields[0] in ("PASS", "FAIL"):
            checks.append((fields[1], fields[0] == "PASS", fields[2].strip() if len(fields) > 2 else ""))
        elif line.startswith("  miss"):
            print(line)
    if not checks:
        fail(f"group {group} printed no check")
    return checks


def sweep_figures(outputs):
    """Starts on the band nearest by frequency at vmid, and the largest residual, over every sweep."""
    right, total, residual, sweeps = 0, 0, 0.0, 0
    for output in outputs:
        for line in output.splitlines():
            fields = line.split()
            if fields[:1] != ["sweep_info"]:
                continue
            try:
                if len(fields) != 5:
                    raise ValueError
                right, total, residual = right + int(fields[2]), total + int(fields[3]), max(residual, float(fields[4]))
            except ValueError:
                fail(f"unparsed sweep line {line!r}")
            sweeps += 1
    if sweeps != SWEEPS:
        fail(f"{sweeps} sweeps reported their figures, {SWEEPS} expected")
    return right, total, residual


def read_segments(path):
    """Words the select delivered after each modulator release."""
    if not path.is_file():
        fail(f"{path} is missing")
    segments, current = [], None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if fields[:1] == ["release"] and len(fields) == 3:
            current = (int(fields[1]), int(fields[2]), [])
            segments.append(current)
        elif fields == ["hold"]:
            current = None
        elif len(fields) == 1 and fields[0].isdigit():
            if current is not None:
                current[2].append(int(fields[0]))
        else:
            fail(f"{path}:{number}: unparsed line {line!r}")
    return segments


def sequence_checks(path):
    checks = []
    for base, frac, words in read_segments(path):
        name = f"sequence_{base}_{frac}"
        if len(words) < SEQUENCE_MIN_WORDS + SEQUENCE_LATENCY:
            checks.append((name, False, f"{len(words)} words delivered"))
            continue
        expected = mash.divider_words(mash.ratio_sequence(base, frac, len(words)))
        try:
            match = measure.match_sequences(expected, words, max_latency=4, min_overlap=SEQUENCE_MIN_WORDS)
            ordered = match.latency == SEQUENCE_LATENCY and words[:SEQUENCE_LATENCY] == [base - 16] * SEQUENCE_LATENCY
            detail = f"{match.overlap} words in model order at latency {match.latency}"
        except measure.MeasureError as error:
            ordered, detail = False, str(error)
        checks.append((name, ordered, detail))
    if len(checks) != 2:
        checks.append(("sequence_segments", False, f"{len(checks)} modulator runs logged, 2 expected"))
    return checks


# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

def run(folder):
    for tool in ("verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    write_tables(folder)
    bench = compile_verilator(folder)
    reset = compile_image(folder, "reset_tb", [ROOT / "tests/logic/reset_tb.sv"])

    # One simulation at a time, because signoff gives the run one core
    outputs = {group: simulate(folder, bench, [f"+group={group}", f"+words={group}_words.log"], group)
               for group in GROUPS}
    outputs["reset"] = simulate(folder, reset, [], "reset")

    checks = []
    for group in GROUPS:
        checks += bench_checks(outputs[group], group)
    checks += sequence_checks(folder / "registers_words.log")
    figures = sweep_figures([outputs[group] for group in GROUPS if group.startswith("sweep")])

    unknowns = [line.split("=")[1].strip() for line in outputs["reset"].splitlines()
                if line.startswith("reset_unknowns =")]
    if len(unknowns) != 1 or not unknowns[0].isdigit():
        fail("reset test printed no reset_unknowns")
    return checks, int(unknowns[0]), figures


def main():
    start = time.monotonic()
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        checks, unknowns, figures = run(folder)
    else:
        with tempfile.TemporaryDirectory(prefix="flucap_logic_") as name:
            checks, unknowns, figures = run(Path(name))

    for name, passed, detail in checks:
        print(f"{'PASS' if passed else 'FAIL'} {name}  {detail}")
    print(f"checks = {len(checks)}")
    print(f"failures = {sum(not passed for _, passed, _ in checks)}")
    print(f"reset_unknowns = {unknowns}")

    # Recorded only, no row reads them
    right, total, residual = figures
    print(f"sweep_frequency_nearest = {right} of {total}")
    print(f"sweep_residual_mhz = {residual:.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
