#!/usr/bin/env python3
# ==========================================================================
# capmult.py  multiplier admittance fit, noise, leakage and recovery
# ==========================================================================

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
# ngspice expands $PDK_ROOT when it reads the deck
PDK = Path("$PDK_ROOT") / "sky130A"
KIT_CELLS = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CELL = "sky130_fd_sc_hd__buf_1"
SCHEMATIC = ROOT / "cells" / "capmult.spice"
SCHEMATIC_CELL = "capmult_schematic"

from flucap import admittance, benchenv, noise  # noqa: E402

# --------------------------------------------------------------------------
# Settings
# --------------------------------------------------------------------------

F_START = 10.0
F_STOP = 100e6
POINTS_PER_DECADE = 50
FIT_STOP = 20e6                 # above it the x2 cascode node adds phase
F_REAL = 0.7e6                  # crossover, where the real part adds to R1
ZERO_RESISTANCE = 4000.0        # R1 plus the real part
LEAK_SWING = 0.4                # matched control range about vmid
NOISE_START = 1e3
NOISE_STOP = 10e6
NOISE_POINTS = 10               # a decade
NOISE_AT = (100e3, 1e6)

ENABLE_NS = 20
HOLD_NS = 2500                  # input on vmid while the bias settles
PULSE_UA = 200                  # a full pump current, four times the linear range
PULSE_NS = 30
PULSES_NS = (3000, 6000)        # out of the input, then into it
STOP_NS = 9000
STEP_NS = 1
SETTLE_MV = 2.0                 # node A back within this of its quiet value
DRIFT_MV_PER_US = 2.0           # input slope once the mirror works again
SOURCE_OHM = 10e6               # keeps the input's DC level defined
OWN_PREFIX = "xcap."            # the multiplier's devices in the noise summary
SOURCE_LINE = re.compile(r"^\s*(onoise[._][^\s:]+|onoise_spectrum)\s*:")

SETUP = """\
.include "{header}"
.include "{netlist}"
{kit}
{schematic}
.options method=trap

vdd      vdd      0        {{vdd}}
ven      en_src   0        {{vdd}}
vhold    hold_src 0        0
xdrv_en  en_src   0        0        vdd      vdd      enable   sky130_fd_sc_hd__buf_1
xdrv_h   hold_src 0        0        vdd      vdd      hold     sky130_fd_sc_hd__buf_1
xbias    enable   iref     ibias_cml ibias_cap ibias_buf itail vmid vdd 0 bias
xref     iref     iref     0        0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vbias    ibias_cap ibias   0
xcap     in       vmid     hold     ibias    vdd      0        {cell}

* The input is forced from ground at vmid's level, read from a first
* operating point. The sweep and the AC source ride on that number.
.param level = {{vdd/2}}
vlevel   level    0        {{level}}
vin      in       level    dc 0 ac 1
hsense   sense    0        vin      1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let level_mid = v(vmid)
set level_mid = "$&level_mid"
alterparam level = $level_mid
reset
op
"""

SMALL_SIGNAL = "capmult admittance\n" + SETUP + """\
print v(vmid) v(xcap.a) i(vbias) > op.txt
dc vin -{swing} {swing} {swing}
let current = -i(vin)
wrdata leak.txt current
ac dec {points} {start} {stop}
let y = -i(vin) / v(in)
let gain = v(xcap.a) / v(in)
wrdata admittance.txt y gain
noise v(sense) vin dec {noise_points} {noise_start} {noise_stop} 1
setplot previous
wrdata noise.txt onoise_spectrum
display > noise_sources.txt
.endc
.end
"""

# The kit's models can leave NaN in a partial source of a device whose total
# is finite (the bias cell's enable switch at ff), so only the totals of the
# multiplier's own devices are summed, by name.
OWN_NOISE = "capmult own noise\n" + SETUP + """\
noise v(sense) vin dec {noise_points} {noise_start} {noise_stop} 1
setplot previous
let own_psd = 0 * onoise_spectrum
{sums}
let own_density = sqrt(own_psd)
wrdata noise_own.txt own_density
.endc
.end
"""


RECOVERY = """\
capmult clipping and recovery
.include "{header}"
.include "{netlist}"
{kit}
.options method=trap

vdd      vdd      0        {{vdd}}
ven      en_src   0        pwl(0 0 {enable}n 0 {enable_end}n {{vdd}})
vhold    hold_src 0        pwl(0 {{vdd}} {hold}n {{vdd}} {hold_end}n 0)
xdrv_en  en_src   0        0        vdd      vdd      enable   sky130_fd_sc_hd__buf_1
xdrv_h   hold_src 0        0        vdd      vdd      hold     sky130_fd_sc_hd__buf_1
xbias    enable   iref     ibias_cml ibias_cap ibias_buf itail vmid vdd 0 bias
xref     iref     iref     0        0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vhs      vmid     vmidcap  0
xcap     in       vmidcap  hold     ibias_cap vdd     0        capmult
rsource  in       vmid     {source}
iin      in       0        pwl({pulses})

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {step}n {stop}n 0 {step}n
wrdata recovery.txt v(in) v(xcap.a) v(vmid) i(vhs)
.endc
.end
"""


def fail(message):
    print(f"capmult: {message}", file=sys.stderr)
    sys.exit(1)


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def environment():
    try:
        return benchenv.signoff_files(())
    except benchenv.SetupError as error:
        fail(str(error))


def schematic_copy(text, name=SCHEMATIC_CELL):
    """The multiplier's schematic subcircuit renamed, so that it sits beside
    the drawn one from the signoff netlist."""
    lines = text.splitlines()
    heads = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "capmult"]]
    ends = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".ends", "capmult"]]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise ValueError("no single capmult subcircuit")
    words = lines[heads[0]].split()
    lines[heads[0]] = " ".join([words[0], name, *words[2:]])
    lines[ends[0]] = f".ends {name}"
    return "\n".join(lines) + "\n"


def pulse_points():
    points = [(0.0, 0.0)]
    for start, sign in zip(PULSES_NS, (1, -1)):
        level = sign * PULSE_UA * 1e-6
        for t, value in ((start, 0), (start + 1, level), (start + PULSE_NS, level),
                         (start + PULSE_NS + 1, 0)):
            points.append((t * 1e-9, value))
    return " ".join(f"{t:.12g} {value:.6g}" for t, value in points)


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                          capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        fail(f"{name}: ngspice exited with {done.returncode}, see {name}.log")
    for line in (done.stdout + done.stderr).splitlines():
        lowered = line.lower()
        if "error" in lowered and "no error" not in lowered:
            fail(f"{name}: {line.strip()}")


def table(path, columns):
    """Columns of a wrdata file with vector names, complex pairs joined."""
    if not path.is_file():
        fail(f"{path.name}: not written")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        fail(f"{path.name}: empty")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        fail(f"{path.name}: {error}")
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        fail(f"{path.name}: garbled table")
    vectors = {}
    for index, name in enumerate(names):
        if name in vectors:
            vectors[name] = vectors[name] + 1j * data[:, index]
        else:
            vectors[name] = data[:, index]
    for name in columns:
        if name not in vectors:
            fail(f"{path.name}: no column {name}")
    return vectors


def operating_point(path):
    if not path.is_file():
        fail(f"{path.name}: not written")
    values = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals:
            values[name.strip()] = float(value)
    for name in ("v(vmid)", "v(xcap.a)", "i(vbias)"):
        if name not in values:
            fail(f"{path.name}: no {name}")
    return values


# --------------------------------------------------------------------------
# Measurements
# --------------------------------------------------------------------------

def fit_sweep(folder):
    sweep = table(folder / "admittance.txt", ("frequency", "y", "gain"))
    expected = int(round(np.log10(F_STOP / F_START) * POINTS_PER_DECADE)) + 1
    if sweep["frequency"].size != expected:
        fail(f"admittance sweep has {sweep['frequency'].size} points, {expected} expected")
    band = sweep["frequency"] <= FIT_STOP
    try:
        result = admittance.fit(sweep["frequency"][band], sweep["y"][band], sweep["gain"][band])
    except admittance.AdmittanceError as error:
        fail(f"{folder.name}: {error}")
    return sweep, result


def own_sources(listing, own=OWN_PREFIX):
    """Names of the multiplier's own device totals in ngspice's listing of a
    noise summary plot (display).

    ngspice names a device's total onoise.m.PATH for a MOSFET and
    onoise_r.PATH for the others, and each partial source of a device extends
    that name."""
    names = [match[1].lower() for match in (SOURCE_LINE.match(line) for line in listing.splitlines()) if match]
    if "onoise_spectrum" not in names:
        raise ValueError("listing holds no onoise_spectrum")
    sources = [name for name in names if name != "onoise_spectrum"]
    totals = [name for name in sources
              if not any(name != other and name.startswith(other) and name[len(other):len(other) + 1] in "._"
                         for other in sources)]
    if not totals:
        raise ValueError("listing holds no device contributions")
    mine = [name for name in totals if name[len("onoise_"):].split(".", 1)[-1].startswith(own)]
    if not mine:
        raise ValueError(f"listing holds no device of {own.rstrip('.')}")
    if len(mine) == len(totals):
        raise ValueError("listing holds no device outside the multiplier")
    return mine


def leakage(vectors):
    sweep, current = vectors["v-sweep"], vectors["current"]
    if sweep.size != 3:
        fail(f"leakage sweep has {sweep.size} points, 3 expected")
    centre = current[1]
    return centre, max(abs(current[0] - centre), abs(current[2] - centre))


def recovery(vectors):
    """Time after each pulse until node A is back and the input has stopped
    slewing, the worse of the two pulses."""
    t = vectors["time"] * 1e9
    node, source = vectors["v(xcap.a)"], vectors["v(in)"]
    worst = 0.0
    for start in PULSES_NS:
        before = (t > start - 200) & (t < start - 10)
        after = t > start + PULSE_NS
        if not before.any() or not after.any():
            fail("recovery transient is too short")
        quiet = np.mean(node[before])
        slope = np.gradient(source, t) * 1e6      # mV/us
        # Under mismatch the offset current slews the input before the pulse
        # as well, so the slope is judged against its own value then.
        drift = np.mean(slope[before])
        bad = after & ((np.abs(node - quiet) > SETTLE_MV * 1e-3) | (np.abs(slope - drift) > DRIFT_MV_PER_US))
        window = after & (t < start + 2900)
        if bad[window][-20:].any():
            fail(f"no recovery within 2.9 us of the pulse at {start} ns")
        last = t[bad & window].max() if (bad & window).any() else start + PULSE_NS
        worst = max(worst, last - (start + PULSE_NS))
    return worst


def main():
    parser = argparse.ArgumentParser(description="multiplier admittance, noise, leakage and recovery")
    parser.add_argument("--fixtures", default="",
                        help="comma-separated blocks read from cells/ beside the signoff netlist")
    args = parser.parse_args()
    header, netlist, folder = environment()
    fixtures = [name for name in args.fixtures.split(",") if name]
    if fixtures:
        try:
            netlist = benchenv.with_fixtures(netlist, folder, fixtures)
        except benchenv.SetupError as error:
            fail(str(error))
    # A plain run of the cells has no kit buffer, so its library is read here.
    kit = "" if KIT_CELL in netlist.read_text() else f'.include "{KIT_CELLS}"'
    fill = {"header": header, "netlist": netlist, "kit": kit}
    small_signal = dict(swing=LEAK_SWING, points=POINTS_PER_DECADE, start=F_START, stop=F_STOP,
                        noise_points=NOISE_POINTS, noise_start=NOISE_START, noise_stop=NOISE_STOP, **fill)

    # The schematic multiplier runs in a folder of its own, because both
    # small-signal decks write the same tables.
    reference = folder / "schematic"
    reference.mkdir(exist_ok=True)
    try:
        copy = schematic_copy(SCHEMATIC.read_text())
    except (OSError, ValueError) as error:
        fail(f"{SCHEMATIC.name}: {error}")
    (reference / f"{SCHEMATIC_CELL}.spice").write_text(copy)

    decks = {
        "small_signal": (folder, SMALL_SIGNAL.format(cell="capmult", schematic="", **small_signal)),
        "small_signal_schematic": (reference, SMALL_SIGNAL.format(
            cell=SCHEMATIC_CELL, schematic=f'.include "{reference / SCHEMATIC_CELL}.spice"',
            **small_signal)),
        "recovery": (folder, RECOVERY.format(
            enable=ENABLE_NS, enable_end=ENABLE_NS + 1, hold=HOLD_NS, hold_end=HOLD_NS + 1,
            source=SOURCE_OHM, pulses=pulse_points(), step=STEP_NS, stop=STOP_NS, **fill)),
    }

    seconds = {}
    for name, (where, text) in decks.items():
        began = time.monotonic()
        run(where, name, text)
        seconds[name] = time.monotonic() - began

    listing = folder / "noise_sources.txt"
    if not listing.is_file():
        fail(f"{listing.name}: not written")
    try:
        mine = own_sources(listing.read_text())
    except ValueError as error:
        fail(f"{listing.name}: {error}")
    sums = "\n".join(f"let own_psd = own_psd + {name}^2" for name in mine)
    began = time.monotonic()
    run(folder, "own_noise", OWN_NOISE.format(cell="capmult", schematic="", sums=sums, **small_signal))
    seconds["own_noise"] = time.monotonic() - began

    op = operating_point(folder / "op.txt")
    sweep, result = fit_sweep(folder)
    model = result.multiplier
    schematic = fit_sweep(reference)[1].multiplier
    real = model.series_real(F_REAL)
    measured_real = float(np.real(1 / np.interp(F_REAL, sweep["frequency"], sweep["y"])))
    high_error = np.abs(model.admittance(F_STOP) / sweep["y"][-1]) - 1

    spectrum = table(folder / "noise.txt", ("frequency", "onoise_spectrum"))
    own = table(folder / "noise_own.txt", ("frequency", "own_density"))
    freq, total = spectrum["frequency"], spectrum["onoise_spectrum"]
    if own["frequency"].shape != freq.shape or not np.allclose(own["frequency"], freq):
        fail("noise_own.txt: frequencies differ from noise.txt")
    if np.any(own["own_density"] > total * (1 + 1e-6)):
        fail("noise_own.txt: the multiplier's own noise exceeds the total")
    density = [np.interp(f, freq, total) for f in NOISE_AT]
    own_density = [np.interp(f, freq, own["own_density"]) for f in NOISE_AT]
    try:
        in_band = noise.fit_current_noise(freq, own["own_density"], model.fc2)
    except noise.NoiseError as error:
        fail(str(error))

    offset, leak = leakage(table(folder / "leak.txt", ("v-sweep", "current")))
    transient = table(folder / "recovery.txt", ("time", "v(in)", "v(xcap.a)", "i(vhs)"))
    recovered = recovery(transient)
    t = transient["time"] * 1e9
    held = t < HOLD_NS
    hold_peak = np.max(np.abs(transient["i(vhs)"][held]))
    quiet = np.mean(transient["v(xcap.a)"][(t > HOLD_NS - 200) & (t < HOLD_NS - 10)])
    away = held & (np.abs(transient["v(xcap.a)"] - quiet) > SETTLE_MV * 1e-3)
    if not away.any():
        fail("node A never moved at start-up")
    settle = t[away].max() - ENABLE_NS
    first = (t > PULSES_NS[0]) & (t < PULSES_NS[0] + PULSE_NS + 50)
    node_low = np.min(transient["v(xcap.a)"][first])
    if node_low > 0.3:
        fail(f"node A fell only to {node_low:.3f} V, so the pulse did not clip the mirror")

    figures = {
        "c_eff_pf":             model.c_eff * 1e12,
        "real_ohm_0p7mhz":      real,
        "real_ohm_sweep":       measured_real,
        "gm1_us":               model.gm1 * 1e6,
        "mirror_pole_mhz":      model.mirror_pole / 1e6,
        "ci_pf":                model.ci * 1e12,
        "cp1_pf":               model.cp1 * 1e12,
        "cp2_pf":               model.cp2 * 1e12,
        "wc1_hz":               model.fc1,
        "wc2_mhz":              model.fc2 / 1e6,
        "wc3_mhz":              model.fc3 / 1e6,
        "c_eff_schematic_pf":   schematic.c_eff * 1e12,
        "cp1_schematic_pf":     schematic.cp1 * 1e12,
        "wc3_schematic_mhz":    schematic.fc3 / 1e6,
        "goa_ns":               model.goa * 1e9,
        "fit_rms_pct":          result.rms * 100,
        "fit_error_100mhz_pct": high_error * 100,
        "leak_na":              leak * 1e9,
        "offset_na":            offset * 1e9,
        "ibias_ua":             op["i(vbias)"] * 1e6,
        "vmid_v":               op["v(vmid)"],
        "node_a_v":             op["v(xcap.a)"],
        "noise_in_pa_rthz_100khz": density[0] * 1e12,
        "noise_in_pa_rthz_1mhz":   density[1] * 1e12,
        "noise_own_pa_rthz_100khz": own_density[0] * 1e12,
        "noise_own_pa_rthz_1mhz":   own_density[1] * 1e12,
        "noise_white_pa_rthz":  np.sqrt(in_band.white) * 1e12,
        "noise_corner_khz":     in_band.corner / 1e3,
        "noise_flicker_slope":  in_band.slope,
        "settle_ns":            settle,
        "hold_peak_ua":         hold_peak * 1e6,
        "clip_node_a_v":        node_low,
        "recover_ns":           recovered,
        "r1_ohm":               ZERO_RESISTANCE - real,
        "sim_small_signal_s":   seconds["small_signal"],
        "sim_small_signal_schematic_s": seconds["small_signal_schematic"],
        "sim_recovery_s":       seconds["recovery"],
        "sim_own_noise_s":      seconds["own_noise"],
        "sim_s":                sum(seconds.values()),
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            fail(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
