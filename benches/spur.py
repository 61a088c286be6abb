#!/usr/bin/env python3
# ==========================================================================
# spur.py  reference spur from the locked pump, filter and multiplier
# ==========================================================================

import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from flucap import benchenv, drift, mash, measure, offset, rawfile, spur  # noqa: E402

import offset as offset_bench  # noqa: E402  (benches/offset.py, beside this script)

# --------------------------------------------------------------------------
# Settings
# --------------------------------------------------------------------------

PERIOD_NS = 6.4
F_REF = 1e9 / PERIOD_NS
EDGE_PS = 50
SOURCE_OHM = 50
FIRST_EDGE_NS = 10.0
STEP_PS = 20                    # coarser than the offset bench, the ripple allows it
LEAD_NS = 1.0
VCO_PORT_PF = 1.2               # oscillator control port at mid range

START_CYCLES = 40               # the pump's start
SETTLE_CYCLES = 16              # after each change of fb timing
SEARCH_CYCLES = 24              # a window of the offset search
STATIC_CYCLES = 24              # the spur window at the static offset
MASH_CYCLES = 48                # the spur window with the modulator's timing
SEARCH_PS = (-40, 40)
MASH_SKIP = 256                 # modulator samples after reset left out

RATIO = 25.6                    # 4.00 GHz
BASE, FRAC = 25, 629146
T_VCO_NS = PERIOD_NS / RATIO

BAND_START = 15                 # serves 4.00 GHz at tt
BAND_TRIES = 4
VCO_STEP_PS = 5                 # 50 steps an oscillator cycle
VCO_STOP_NS = 8.0
VCO_COUNT = 12                  # cycles counted at the end of each run
SWING_MIN = 0.2                 # V differential, the ring has not died
CTRL_SPAN = 0.1                 # either side of vdd/2 for the gain

START_CM = 0.70                 # tank common mode before the first run
CM_SETTLE = 10                  # cycles left out before the common mode is averaged

LOCK_PROBES = ("i(vprobe)", "v(zero)", "v(ctrl)", "v(ref)", "v(fb)")
MONITOR_PROBES = ("v(above)", "v(below)", "v(q_above)", "v(q_below)", "v(xmon.r)")
VCO_PROBES = ("v(tank_p)", "v(tank_n)")
MONITOR_REFERENCE_V = 0.5       # the monitor's reference node runs near 0.8 V

# The offset bench's deck, which holds the same blocks in lock, with the
# window comparator on ctrl and its kit flops on ref
MONITOR = """\
* window comparator on ctrl, sampled by kit flops on ref
xmon     ctrl     vmid     above    below    vdd      0        ctrlmon
xfa      ref      above    0        0        vdd      vdd      q_above  sky130_fd_sc_hd__dfxtp_1
xfb      ref      below    0        0        vdd      vdd      q_below  sky130_fd_sc_hd__dfxtp_1

"""
MONITOR_ANCHOR = "* The control port of the oscillator loads ctrl."
LOCK = offset_bench.DECK.replace(MONITOR_ANCHOR, MONITOR + MONITOR_ANCHOR, 1)

VCO = """\
reference spur, oscillator gain in one band
.include "{header}"
.include "{netlist}"

vdd      vdd      0        {{vdd}}
xtie     0        0        vdd      vdd      high     low      sky130_fd_sc_hd__conb_1
xdrv_en  high     0        0        vdd      vdd      enable   sky130_fd_sc_hd__buf_1
{band_drivers}
xbias    enable   iref     ibias_cml ibias_cap ibias_buf itail vmid vdd 0 bias

* stand-in loads of the pump and multiplier bias lines
xliref   iref     iref     0        0        sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xlicap   ibias_cap ibias_cap 0      0        sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

vctrl    ctrl     0        {{vdd/2}}
xcoil    tank_p   tank_n   0        coil
xvco     tank_p   tank_n   ctrl     band0 band1 band2 band3 band4 itail vdd 0 vco
xcmlbuf  tank_p   tank_n   out_p    out_n    ibias_buf vdd     0        cmlbuf
cout_p   out_p    0        150f
cout_n   out_n    0        150f
xdiv     tank_p   tank_n   div_p    div_n    0        div_mod  0        ibias_cml vdd 0 div23cml

* The tank starts at its running common mode, as in the vco bench. The
* varactor gates follow a common-mode step and return through their bias
* resistors over about 100 ns, which would read the frequency high.
.param start_cm = {start_cm:.4f}
.ic v(tank_p)={{start_cm + 0.04}} v(tank_n)={{start_cm - 0.04}}
.options noinit

.control
set num_threads=1
set filetype=binary
save {probes}
{runs}
.endc
.end
"""

VCO_RUN = """\
alter vctrl dc = {ctrl}
tran {step}p {stop}n 0 {step}p
write {name}.raw {probes}
"""


def fail(message):
    print(f"spur: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    try:
        return benchenv.signoff_files(("SIGNOFF_VDD",))
    except benchenv.SetupError as error:
        fail(str(error))


def simulate(folder, name, text):
    try:
        benchenv.ngspice(folder, name, text)
    except benchenv.SimulationError as error:
        fail(str(error))


def read(folder, name, probes):
    try:
        return rawfile.read(folder / f"{name}.raw", ["time", *probes])
    except rawfile.RawFileError as error:
        fail(str(error))


# --------------------------------------------------------------------------
# Oscillator gain
# --------------------------------------------------------------------------

def band_drivers(band):
    lines = []
    for bit in range(5):
        level = "high" if (band >> bit) & 1 else "low"
        lines.append(f"xdrv_b{bit}  {level:<8} 0        0        vdd      vdd      band{bit}    sky130_fd_sc_hd__buf_1")
    return "\n".join(lines)


def oscillator(folder, header, netlist, name, band, controls, start_cm):
    runs = "".join(VCO_RUN.format(ctrl=f"{ctrl:.4f}", step=VCO_STEP_PS, stop=VCO_STOP_NS,
                                  name=f"{name}_{index}", probes=" ".join(VCO_PROBES))
                   for index, ctrl in enumerate(controls))
    simulate(folder, name, VCO.format(header=header, netlist=netlist, band_drivers=band_drivers(band),
                                      start_cm=start_cm, probes=" ".join(VCO_PROBES), runs=runs))
    frequencies, levels = [], []
    for index, ctrl in enumerate(controls):
        vectors = read(folder, f"{name}_{index}", VCO_PROBES)
        t = vectors["time"]
        swing = vectors["v(tank_p)"] - vectors["v(tank_n)"]
        late = t > VCO_STOP_NS * 1e-9 / 2
        if np.max(np.abs(swing[late])) < SWING_MIN:
            fail(f"band {band} at ctrl {ctrl:.3f} V: no oscillation")
        try:
            edges = measure.crossings(t, swing, 0.0, "rising")
            frequencies.append(measure.frequency(edges, VCO_COUNT))
            levels.append(drift.common_mode(t, vectors["v(tank_p)"], vectors["v(tank_n)"], CM_SETTLE, VCO_COUNT))
        except (measure.MeasureError, drift.DriftError) as error:
            fail(f"band {band} at ctrl {ctrl:.3f} V: {error}")
    return frequencies, levels


def gain(folder, header, netlist, supply):
    """The band nearest 4.00 GHz at mid range, and its gain about vdd/2.
    A first run at a fixed start finds the tank's running common mode, and
    every counted run starts there."""
    target = RATIO * F_REF
    middle = supply / 2
    _, (start_cm,) = oscillator(folder, header, netlist, "vco_cm", BAND_START, [middle], START_CM)
    if not 0.2 < start_cm < supply - 0.2:
        fail(f"tank common mode {start_cm:.3f} V out of range")
    heard = {}

    def at_mid(band):
        if band not in heard:
            (heard[band],), _ = oscillator(folder, header, netlist, f"vco_band{band}", band, [middle], start_cm)
        return heard[band]

    # A higher code adds bank capacitance. The step between two neighbours
    # sets the jump, and the search walks until the nearest band is found.
    band = BAND_START
    spacing = at_mid(band - 1) - at_mid(band)
    if not spacing > 0:
        fail(f"band {band - 1} is not above band {band} at mid range")
    for _ in range(BAND_TRIES):
        jump = int(round((at_mid(band) - target) / spacing))
        if jump == 0:
            break
        band = int(np.clip(band + jump, 0, 31))
    nearest = min(heard, key=lambda code: abs(heard[code] - target))
    if abs(heard[nearest] - target) > spacing:
        fail(f"no band within {spacing / 1e6:.0f} MHz of {target / 1e9:.2f} GHz at mid range")

    controls = [middle - CTRL_SPAN, middle + CTRL_SPAN]
    (low, high), _ = oscillator(folder, header, netlist, "vco_gain", nearest, controls, start_cm)
    try:
        kvco = spur.gain(low, high, controls[0], controls[1])
    except spur.SpurError as error:
        fail(str(error))
    return nearest, heard[nearest], kvco, start_cm


# --------------------------------------------------------------------------
# Lock runs
# --------------------------------------------------------------------------

def fb_points(offsets_ns, supply):
    """fb edges at the given delay after each ref edge."""
    points = ["0 0"]
    for cycle, delay in enumerate(offsets_ns):
        rise = FIRST_EDGE_NS + cycle * PERIOD_NS + delay
        fall = rise + PERIOD_NS / 2 - EDGE_PS / 1000
        for t, level in ((rise, 0), (rise + EDGE_PS / 1000, supply), (fall, supply), (fall + EDGE_PS / 1000, 0)):
            points.append(f"{t:.4f}n {level:g}")
    return "\n+ ".join(" ".join(points[index:index + 8]) for index in range(0, len(points), 8))


def lock(folder, header, netlist, supply, name, offsets_ns):
    stop = FIRST_EDGE_NS + len(offsets_ns) * PERIOD_NS
    simulate(folder, name, LOCK.format(
        title="reference spur, pfd, chargepump, filter and capmult in lock",
        header=header, netlist=netlist, first=FIRST_EDGE_NS,
        edge=EDGE_PS, width=f"{PERIOD_NS / 2 - EDGE_PS / 1000:.3f}", period=PERIOD_NS, source=SOURCE_OHM,
        fb_points=fb_points(offsets_ns, supply), port=VCO_PORT_PF, step=STEP_PS, stop=f"{stop:.1f}",
        name=name, probes=" ".join(LOCK_PROBES + MONITOR_PROBES)))
    vectors = read(folder, name, LOCK_PROBES + MONITOR_PROBES)
    if np.min(vectors["v(xmon.r)"]) < MONITOR_REFERENCE_V:
        fail(f"{name}: the window comparator's reference is not running")
    # the flops hold their power-up state until the second ref edge
    sampled = vectors["time"] > (FIRST_EDGE_NS + 2 * PERIOD_NS) * 1e-9
    raised = [probe for probe in MONITOR_PROBES[:4] if np.max(vectors[probe][sampled]) > supply / 2]
    if raised:
        fail(f"{name}: {', '.join(raised)} high with ctrl inside the window")
    try:
        ref = measure.crossings(vectors["time"], vectors["v(ref)"], supply / 2, "rising")
        fb = measure.crossings(vectors["time"], vectors["v(fb)"], supply / 2, "rising")
    except measure.MeasureError as error:
        fail(f"{name}: {error}")
    if ref.size < len(offsets_ns):
        fail(f"{name}: {ref.size} ref edges, {len(offsets_ns)} expected")
    return vectors, ref, fb


def static_offset(folder, header, netlist, supply):
    """Offset where the filter holds still, from two fixed offsets."""
    delays, windows = [], []
    for index, tau in enumerate(SEARCH_PS):
        delays += [tau / 1000] * ((START_CYCLES if index == 0 else SETTLE_CYCLES) + SEARCH_CYCLES)
        windows.append(len(delays) - SEARCH_CYCLES)
    delays.append(delays[-1])
    vectors, ref, fb = lock(folder, header, netlist, supply, "search", delays)
    try:
        runs = [offset.measure_run(vectors["time"], vectors["i(vprobe)"], vectors["v(zero)"], ref, fb,
                                   first, SEARCH_CYCLES, LEAD_NS * 1e-9, PERIOD_NS * 1e-9) for first in windows]
        return offset.static_offset(runs).offset
    except offset.OffsetError as error:
        fail(f"search: {error}")


def modulator_delays(cycles):
    """fb timing of the modulator's ratios: T_vco times the running sum of
    (ratio - N), less its mean so the window stays in lock on average."""
    ratios = mash.ratio_sequence(BASE, FRAC, MASH_SKIP + cycles)[MASH_SKIP:]
    wander = np.concatenate([[0.0], np.cumsum(ratios[:-1] - RATIO)]) * T_VCO_NS
    return wander - wander.mean()


def ripple(vectors, ref, first, cycles):
    try:
        return spur.ripple_amplitude(vectors["time"], vectors["v(ctrl)"], F_REF, ref[first] - LEAD_NS * 1e-9, cycles)
    except spur.SpurError as error:
        fail(str(error))


def main():
    header, netlist, folder, supply = environment()
    if MONITOR_ANCHOR not in offset_bench.DECK:
        fail("the offset bench's lock deck has no place for the window comparator")
    began = time.monotonic()

    band, f_mid, kvco, tank_cm = gain(folder, header, netlist, supply)
    tau = static_offset(folder, header, netlist, supply) * 1e9

    static = [tau] * (START_CYCLES + STATIC_CYCLES)
    wander = modulator_delays(SETTLE_CYCLES + MASH_CYCLES)
    delays = static + list(tau + wander) + [tau + wander[-1]]
    vectors, ref, _ = lock(folder, header, netlist, supply, "spur", delays)
    ripple_static = ripple(vectors, ref, START_CYCLES, STATIC_CYCLES)
    ripple_mash = ripple(vectors, ref, len(static) + SETTLE_CYCLES, MASH_CYCLES)
    seconds = time.monotonic() - began

    try:
        spur_static = spur.spur_dbc(kvco, ripple_static, F_REF)
        spur_mash = spur.spur_dbc(kvco, ripple_mash, F_REF)
    except spur.SpurError as error:
        fail(str(error))
    figures = {
        "spur_dbc":             max(spur_static, spur_mash),
        "spur_static_dbc":      spur_static,
        "spur_mash_dbc":        spur_mash,
        "ripple_static_uv":     ripple_static * 1e6,
        "ripple_mash_uv":       ripple_mash * 1e6,
        "kvco_mhz_per_v":       kvco / 1e6,
        "band":                 band,
        "f_mid_ghz":            f_mid / 1e9,
        "tank_cm_v":            tank_cm,
        "phase_offset_ps":      tau * 1e3,
        "ctrl_v":               float(vectors["v(ctrl)"][-1]),
        "sim_s":                seconds,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
