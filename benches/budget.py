#!/usr/bin/env python3
# ==========================================================================
# budget.py  random jitter estimate from simulated noise
# ==========================================================================

import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from flucap import mash, measure, phasenoise, rawfile  # noqa: E402

# --------------------------------------------------------------------------
# Settings
# --------------------------------------------------------------------------

TARGET_HZ = 4.00e9
RATIO = 25.6
F_REF = 156.25e6
F_LOW = 10e3
F_HIGH = 20e6
TRIM = 8
REACH_V = 0.4                   # matched control range about vmid

SEARCH_BANDS = (0, 8, 16, 24)
SETTLE_CYCLES = 10
COUNT_CYCLES = 40
SEARCH_STEP = 5e-12
SWING_MIN = 0.2                 # V differential peak, the vco bench's start test
LOCK_TOLERANCE_HZ = 1e6
GAIN_STEP_V = 0.05
COMMON_STEP = 10e-6             # A into each tank node, checks the sensitivity's mean
START_CM = 0.70                 # V, tank common mode at the operating point
TANK_KICK = 0.08                # V differential at time zero
COMMON_AGREEMENT = 0.3

KICKS = 32
KICK_CHARGE = 10e-15            # under 1% of the tank's peak charge
KICK_SPACING = 10               # cycles between kicks
KICK_SKIP = 6                   # cycles left out after a kick while the amplitude settles
KICK_WIDTH = 1 / 50             # of a period, each side of the triangle
ISF_START = 40                  # cycles before the first kick
ISF_STEPS = 200                 # a cycle
ISF_ORDER = 6
BIAS_POINTS = 16

NOISE_START = 1e3
NOISE_STOP = 100e6
NOISE_POINTS = 20               # a decade
TANK_STOP = 10e9
TANK_POINTS = 5
WHITE_AT = 20e6                 # pump current read as white here

PFD_CYCLES = 4
PFD_STEP = 2e-12
FEED_HENRY = 1e3                # holds the pump node's DC, open at every analysis frequency

GROUPS = (
    ("pump",    ("xpump.",)),
    ("capmult", ("xcap.",)),
    ("r",       ("xfilter.xr1.", "xfilter.xr3.")),
    ("bias",    ("xbias.",)),
    ("port",    ("xvco.", "xcoil.")),
)


class BudgetError(RuntimeError):
    pass


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

SUPPLY = """\
.include "{header}"
.include "{netlist}"
.options method=trap

vdd      vdd      0        {{vdd}}
ven      enable   0        {{vdd}}
xbias    enable   iref     ibias_cml ibias_cap ibias_buf itail vmid vdd 0 bias
"""

OSCILLATOR = """\
* the pump reference diode and the multiplier's bias copy load the bias cell
xrefload iref     iref     0        0  sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xcapload ibias_cap ibias_cap 0      0  sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

vctrl    ctrl     0        dc {ctrl} ac 1
icm_p    0        tank_p   0
icm_n    0        tank_n   0
{codes}
Xcoil    tank_p   tank_n   0        coil
Xvco     tank_p   tank_n   ctrl     band0 band1 band2 band3 band4 itail vdd 0 vco
Xcmlbuf  tank_p   tank_n   out_p    out_n ibias_buf vdd 0 cmlbuf
Cout_p   out_p    0        150f
Cout_n   out_n    0        150f
* The first divider cell runs at a fixed ratio of 2, with nothing on its outputs.
Xdiv     tank_p   tank_n   div_p    div_n 0 div_mod 0 ibias_cml vdd 0 div23cml
"""

# Every run starts the tank at its running common mode with a small kick.
# From the operating point's common mode the coupled varactor gates follow
# the step and take about 100 ns to return, so the frequency reads high.
START = """\
.param start_cm = {start_cm:.5f}
.ic v(tank_p)={{start_cm + {half_kick}}} v(tank_n)={{start_cm - {half_kick}}}
"""

SEARCH_RUN = """\
alterparam start_cm = $&cm_start
reset
{alters}
alter vctrl dc = {ctrl}
alter icm_p dc = {common}
alter icm_n dc = {common}
tran {step} {stop} 0 {step}
let vd = v(tank_p) - v(tank_n)
let vcm = (v(tank_p) + v(tank_n))/2
let t_first = -1
let t_last = -1
meas tran t_first when vd=0 rise={settle}
meas tran t_last when vd=0 rise={last}
if t_first < 0 or t_last <= t_first
  echo error: no oscillation in band {band} at ctrl {ctrl}
  quit 1
end
let swing = 0
let cm_run = -1
meas tran swing max vd from=$&t_first to=$&t_last
meas tran cm_run avg vcm from=$&t_first to=$&t_last
let cm_start = cm_run
let f = {count}/(t_last - t_first)
echo freq_{run} = $&f
echo swing_{run} = $&swing
echo cm_{run} = $&cm_run
"""

# defined before the first analysis, so they outlive every plot
SEARCH_CONTROL = """\
.control
set num_threads=1
let cm_start = {start_cm:.5f}
let cm_run = -1
"""

KICK = "ikick    0        tank_p   pwl({kicks})\n"

ISF_CONTROL = """\

.control
set num_threads=1
save v(tank_p) v(tank_n)
tran {step} {stop} 0 {step}
set filetype=binary
write {name}.raw v(tank_p) v(tank_n)
.endc
.end
"""

TANK_CONTROL = """\
* Both tank nodes are held at a point of the cycle. Half their difference
* and half their sum give the differential and common noise currents.
vpinp    tank_p   0        {vp0}
vpinn    tank_n   0        {vn0}
hdp      sense_d  mid_d    vpinp    0.5
hdn      mid_d    0        vpinn    -0.5
hcp      sense_c  mid_c    vpinp    0.5
hcn      mid_c    0        vpinn    0.5

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
{points}
.endc
.end
"""

TANK_POINT = """\
alter vpinp dc = {vp}
alter vpinn dc = {vn}
noise v(sense_d) vctrl dec {points} {start} {stop}
setplot noise{spectral_d}
wrdata tank_d_{index}.txt onoise_spectrum
noise v(sense_c) vctrl dec {points} {start} {stop}
setplot noise{spectral_c}
wrdata tank_c_{index}.txt onoise_spectrum
"""

FRONT = """\
{levels}
xpump    up       up_b     down     down_b   pump     vmid     hold     trim0 trim1 trim2 trim3 iref vdd 0 chargepump
xfilter  pump     zero     ctrl     0        filter
xcap     zero     vmid     hold     ibias_cap vdd     0        capmult
Xcoil    tank_p   tank_n   0        coil
Xvco     tank_p   tank_n   ctrl     band0 band1 band2 band3 band4 itail vdd 0 vco

* The loop holds the pump node at the lock voltage.
Lfeed    pump     feed     {feed}
vlock    feed     0        {lock}
iinj     0        pump     dc 0 ac 1
"""

FRONT_CONTROL = """\
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
{states}
{levels_off}
ac dec {points} {start} {stop}
let t_real = real(v(ctrl))
let t_imag = imag(v(ctrl))
wrdata transimpedance.txt t_real t_imag
.endc
.end
"""

FRONT_STATE = """\
{levels}
op
let feed_current = i(vlock)
echo feed_{name} = $&feed_current
noise v(ctrl) iinj dec {points} {start} {stop} 1
setplot noise{spectral}
set filetype=binary
write noise_{name}.raw
"""

PFD = """\
vref     ref_src  0        pulse(0 {{vdd}} 1n 50p 50p {half} {period})
vfb      fb_src   0        pulse(0 {{vdd}} 1n 50p 50p {half} {period})
rref     ref_src  ref      50
rfb      fb_src   fb       50
xpfd     ref      fb       up       up_b     down     down_b   vdd 0 pfd
{levels}
xpump    up       up_b     down     down_b   pump     vmid     hold     trim0 trim1 trim2 trim3 iref vdd 0 chargepump
xfilter  pump     zero     ctrl     0        filter
xcap     zero     vmid     hold     ibias_cap vdd     0        capmult
* The oscillator's control port is a capacitor here, because the oscillator
* itself would start up during the run.
Cport    ctrl     0        1.2p
Lfeed    pump     feed     {feed}
vlock    feed     0        {lock}
.ic v(pump)={lock} v(zero)={lock} v(ctrl)={lock}

.control
set num_threads=1
tran {step} {stop} 0 {step}
meas tran up_rise when v(up)={half_vdd} rise={cycle}
meas tran up_fall when v(up)={half_vdd} fall={cycle}
meas tran down_rise when v(down)={half_vdd} rise={cycle}
meas tran down_fall when v(down)={half_vdd} fall={cycle}
let width_up = up_fall - up_rise
let width_down = down_fall - down_rise
echo width_up = $&width_up
echo width_down = $&width_down
.endc
.end
"""


def digital(name, level, vdd):
    """A control line driven from a level through a kit buffer."""
    return (f"v{name}_src {name}_src 0 {level * vdd:.6g}\n"
            f"xbuf_{name} {name}_src 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2\n")


def code_bits(band):
    return [(band >> bit) & 1 for bit in range(5)]


def band_lines(band, vdd):
    return "".join(digital(f"band{bit}", level, vdd) for bit, level in enumerate(code_bits(band)))


def band_alters(band, vdd):
    return "\n".join(f"alter vband{bit}_src dc = {level * vdd:.6g}"
                     for bit, level in enumerate(code_bits(band)))


def front_levels(vdd, up, down):
    lines = [digital("up", up, vdd), digital("up_b", 1 - up, vdd),
             digital("down", down, vdd), digital("down_b", 1 - down, vdd),
             digital("hold", 0, vdd)]
    lines += [digital(f"trim{bit}", (TRIM >> bit) & 1, vdd) for bit in range(4)]
    return "".join(lines)


def state_alters(vdd, up, down):
    levels = {"up": up, "up_b": 1 - up, "down": down, "down_b": 1 - down}
    return "\n".join(f"alter v{name}_src dc = {level * vdd:.6g}" for name, level in levels.items())


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

@dataclass
class Bench:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    seconds: dict = field(default_factory=dict)

    def supply(self):
        return SUPPLY.format(header=self.header, netlist=self.netlist)

    def run(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        began = time.monotonic()
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                              capture_output=True, text=True)
        self.seconds[name] = self.seconds.get(name, 0.0) + time.monotonic() - began
        output = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(output)
        if done.returncode != 0:
            raise BudgetError(f"{name}: ngspice exited with {done.returncode}, see {name}.log")
        for line in output.splitlines():
            lowered = line.lower()
            if "error" in lowered and "no error" not in lowered:
                raise BudgetError(f"{name}: {line.strip()}")
        return output


def echoed(output, name, deck):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", output, flags=re.MULTILINE)
    if len(found) != 1:
        raise BudgetError(f"{deck}: {name} printed {len(found)} times, once expected")
    try:
        value = float(found[0])
    except ValueError as error:
        raise BudgetError(f"{deck}: {name} = {found[0]} is not a number") from error
    if not np.isfinite(value):
        raise BudgetError(f"{deck}: {name} is not finite")
    return value


# --------------------------------------------------------------------------
# Oscillator: band, control voltage and gain for the target
# --------------------------------------------------------------------------

def start_lines(start_cm):
    return START.format(start_cm=start_cm, half_kick=TANK_KICK / 2)


@dataclass
class Run:
    freq: float
    swing: float
    cm: float


def oscillate(bench, points, name, start_cm, common=0.0):
    """Frequency, swing and running common mode of each (band, ctrl) pair,
    one transient each, with a common current into both tank nodes. The
    first run starts at start_cm and each later one at the common mode of
    the run before."""
    period_max = 1 / 3.0e9
    stop = (SETTLE_CYCLES + COUNT_CYCLES + 3) * period_max
    runs = []
    for index, (band, ctrl) in enumerate(points):
        runs.append(SEARCH_RUN.format(
            alters=band_alters(band, bench.vdd), ctrl=f"{ctrl:.6f}", step=SEARCH_STEP, stop=stop,
            settle=SETTLE_CYCLES, last=SETTLE_CYCLES + COUNT_CYCLES, count=COUNT_CYCLES,
            band=band, run=index, common=f"{common:.6g}"))
    text = (f"budget oscillator runs\n{bench.supply()}"
            + OSCILLATOR.format(ctrl=bench.vdd / 2, codes=band_lines(0, bench.vdd))
            + start_lines(start_cm) + SEARCH_CONTROL.format(start_cm=start_cm)
            + "".join(runs) + ".endc\n.end\n")
    output = bench.run(name, text)
    results = []
    for index in range(len(points)):
        run = Run(*(echoed(output, f"{figure}_{index}", name) for figure in ("freq", "swing", "cm")))
        if not 0.2 < run.cm < bench.vdd - 0.2:
            raise BudgetError(f"{name}: tank common mode {run.cm:.3f} V in run {index}")
        results.append(run)
    return results


@dataclass
class Oscillator:
    band: int
    ctrl: float
    freq: float
    kvco: float
    swing: float
    tank_cm: float


def tune(bench):
    vmid = bench.vdd / 2

    # The first band runs twice, so the search starts at its running common mode.
    first = (SEARCH_BANDS[0], vmid)
    coarse = oscillate(bench, [first] + [(band, vmid) for band in SEARCH_BANDS], "search_coarse",
                       START_CM)[1:]
    inverse = np.array([1 / run.freq ** 2 for run in coarse])
    slope, intercept = np.polyfit(SEARCH_BANDS, inverse, 1)
    guess = int(np.clip(round((1 / TARGET_HZ ** 2 - intercept) / slope), 0, 31))

    candidates = [band for band in (guess - 1, guess, guess + 1) if 0 <= band <= 31]
    near = oscillate(bench, [(band, vmid) for band in candidates], "search_band", coarse[-1].cm)
    best = int(np.argmin([abs(run.freq - TARGET_HZ) for run in near]))
    band = candidates[best]

    # secant steps on the control voltage
    ctrl_a, freq_a, cm = vmid, near[best].freq, near[best].cm
    ctrl_b = vmid + (0.1 if TARGET_HZ > freq_a else -0.1)
    run = oscillate(bench, [(band, ctrl_b)], "search_ctrl_0", cm)[0]
    freq_b, cm = run.freq, run.cm
    for step in range(1, 6):
        gain = (freq_b - freq_a) / (ctrl_b - ctrl_a)
        if gain <= 0:
            raise BudgetError(f"band {band}: frequency does not rise with ctrl")
        ctrl_a, freq_a = ctrl_b, freq_b
        ctrl_b = ctrl_b + (TARGET_HZ - freq_b) / gain
        if abs(ctrl_b - vmid) > REACH_V + 0.1:
            raise BudgetError(f"band {band}: 4.00 GHz needs ctrl {ctrl_b:.3f} V, outside the range")
        run = oscillate(bench, [(band, ctrl_b)], f"search_ctrl_{step}", cm)[0]
        freq_b, cm = run.freq, run.cm
        if abs(freq_b - TARGET_HZ) < LOCK_TOLERANCE_HZ:
            break
    else:
        raise BudgetError(f"band {band}: control voltage for 4.00 GHz not found")

    sides = oscillate(bench, [(band, ctrl_b - GAIN_STEP_V), (band, ctrl_b + GAIN_STEP_V)], "gain", cm)
    kvco = (sides[1].freq - sides[0].freq) / (2 * GAIN_STEP_V)
    swing = min(run.swing for run in sides)
    if swing < SWING_MIN:
        raise BudgetError(f"band {band} swings only {swing:.3f} V differential peak at 4.00 GHz")
    return Oscillator(band, ctrl_b, freq_b, kvco, swing, cm)


# --------------------------------------------------------------------------
# Oscillator: impulse sensitivity and tank noise
# --------------------------------------------------------------------------

def kick_times(period):
    start = ISF_START * period
    spacing = (KICK_SPACING + 1 / KICKS) * period
    return start + spacing * np.arange(KICKS)


def kick_source(centres, period):
    width = KICK_WIDTH * period
    peak = KICK_CHARGE / width
    points = [(0.0, 0.0)]
    for centre in centres:
        points += [(centre - width, 0.0), (centre, peak), (centre + width, 0.0)]
    return " ".join(f"{t:.6e} {value:.6e}" for t, value in points)


def impulse_sensitivity(bench, osc):
    """Two transients alike but for the kicks, one after the other."""
    period = 1 / osc.freq
    centres = kick_times(period)
    stop = centres[-1] + (KICK_SPACING + 1) * period
    decks = {}
    for name, source in (("isf_reference", ""), ("isf_kicked", KICK.format(kicks=kick_source(centres, period)))):
        decks[name] = (f"budget oscillator {name}\n{bench.supply()}"
                       + OSCILLATOR.format(ctrl=f"{osc.ctrl:.6f}", codes=band_lines(osc.band, bench.vdd))
                       + start_lines(osc.tank_cm) + source
                       + ISF_CONTROL.format(step=f"{period / ISF_STEPS:.6e}", stop=f"{stop:.6e}", name=name))
    for name, text in decks.items():
        bench.run(name, text)

    edges, waves = {}, {}
    for name in decks:
        vectors = rawfile.read(bench.folder / f"{name}.raw", ["time", "v(tank_p)", "v(tank_n)"])
        edges[name] = measure.crossings(vectors["time"], vectors["v(tank_p)"] - vectors["v(tank_n)"],
                                        0.0, "rising")
        waves[name] = vectors
    steps = phasenoise.phase_steps(edges["isf_reference"], edges["isf_kicked"], centres, KICK_SKIP)
    isf = phasenoise.sensitivity(steps, KICK_CHARGE, ISF_ORDER)

    # bias points over the last whole cycle before the first kick
    reference = edges["isf_reference"]
    origin = reference[np.searchsorted(reference, centres[0]) - 2]
    phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    times = origin + phases / (2 * np.pi) * steps.period
    wave = waves["isf_reference"]
    vp = np.interp(times, wave["time"], wave["v(tank_p)"])
    vn = np.interp(times, wave["time"], wave["v(tank_n)"])
    return isf, phases, vp, vn


def common_mode_check(bench, osc, isf):
    """Frequency shift under a steady common current, measured and as the
    sensitivity's mean predicts. The mean carries the slow noise, so a
    disagreement voids the estimate."""
    plus = oscillate(bench, [(osc.band, osc.ctrl)], "common_plus", osc.tank_cm, COMMON_STEP)[0].freq
    minus = oscillate(bench, [(osc.band, osc.ctrl)], "common_minus", osc.tank_cm, -COMMON_STEP)[0].freq
    measured = (plus - minus) / (2 * COMMON_STEP)
    predicted = float(np.mean(isf.common(np.linspace(0, 2 * np.pi, 360, endpoint=False)))) / (2 * np.pi)
    resolution = 2e4 / (2 * COMMON_STEP)
    if abs(measured - predicted) > max(COMMON_AGREEMENT * abs(measured), resolution):
        raise BudgetError(f"common current moves the frequency {measured * 1e-9:.2f} kHz/uA, "
                          f"the sensitivity predicts {predicted * 1e-9:.2f} kHz/uA")
    return measured, predicted


def tank_noise(bench, osc, vp, vn):
    """Differential and common noise current densities at each bias point."""
    points = []
    for index, (p, n) in enumerate(zip(vp, vn)):
        points.append(TANK_POINT.format(
            vp=f"{p:.6f}", vn=f"{n:.6f}", points=TANK_POINTS, start=NOISE_START, stop=TANK_STOP,
            spectral_d=4 * index + 1, spectral_c=4 * index + 3, index=index))
    text = (f"budget tank noise\n{bench.supply()}"
            + OSCILLATOR.format(ctrl=f"{osc.ctrl:.6f}", codes=band_lines(osc.band, bench.vdd))
            + TANK_CONTROL.format(vp0=f"{vp[0]:.6f}", vn0=f"{vn[0]:.6f}", points="".join(points)))
    bench.run("tank", text)
    differential, common, freq = [], [], None
    for index in range(len(vp)):
        for kind, table in (("d", differential), ("c", common)):
            data = measure.read_wrdata(bench.folder / f"tank_{kind}_{index}.txt",
                                       ["frequency", "onoise_spectrum"])
            if freq is None:
                freq = data["frequency"]
            elif not np.allclose(data["frequency"], freq):
                raise BudgetError(f"tank_{kind}_{index}.txt: frequencies differ from the first point")
            table.append(data["onoise_spectrum"] ** 2)
    return freq, np.array(differential), np.array(common)


# --------------------------------------------------------------------------
# Pump, filter and multiplier
# --------------------------------------------------------------------------

STATES = (("off", 0, 0), ("both", 1, 1), ("up", 1, 0), ("down", 0, 1))


def front(bench, osc):
    states = []
    for index, (name, up, down) in enumerate(STATES):
        states.append(FRONT_STATE.format(levels=state_alters(bench.vdd, up, down), name=name,
                                         points=NOISE_POINTS, start=NOISE_START, stop=NOISE_STOP,
                                         spectral=2 * index + 1))
    text = (f"budget pump, filter and multiplier\n{bench.supply()}"
            + FRONT.format(levels=front_levels(bench.vdd, 0, 0) + band_lines(osc.band, bench.vdd),
                           feed=FEED_HENRY, lock=f"{osc.ctrl:.6f}")
            + FRONT_CONTROL.format(states="".join(states), levels_off=state_alters(bench.vdd, 0, 0),
                                   points=NOISE_POINTS, start=NOISE_START, stop=NOISE_STOP))
    output = bench.run("front", text)
    feeds = {name: echoed(output, f"feed_{name}", "front") for name, _, _ in STATES}
    icp_up, icp_down = feeds["up"] - feeds["off"], feeds["off"] - feeds["down"]
    if min(icp_up, icp_down) < 50e-6:
        raise BudgetError(f"pump current up {icp_up * 1e6:.1f} uA, down {icp_down * 1e6:.1f} uA: "
                          "the pump is not working")

    data = measure.read_wrdata(bench.folder / "transimpedance.txt", ["frequency", "t_real", "t_imag"])
    freq = data["frequency"]
    transimpedance = data["t_real"] + 1j * data["t_imag"]

    spectra = {}
    for name, _, _ in STATES:
        spectra[name] = grouped(bench.folder / f"noise_{name}.raw", freq)
    return freq, transimpedance, (icp_up + icp_down) / 2, spectra


def grouped(path, freq):
    """ctrl noise of each device group in V^2/Hz, from the per-device summary."""
    vectors = rawfile.read(path, ["frequency", "onoise_spectrum"])
    if not np.allclose(vectors["frequency"], freq):
        raise BudgetError(f"{path.name}: frequencies differ from the ac sweep")
    # ngspice names MOSFET contributions onoise.m.* and the others onoise_r.*
    devices = {name[len("onoise_"):]: name for name in vectors
               if name[:7] in ("onoise_", "onoise.") and name != "onoise_spectrum"}
    totals = [device for device in devices
              if not any(device != other and device[len(other):len(other) + 1] in "._"
                         and device.startswith(other) for other in devices)]
    if not totals:
        raise BudgetError(f"{path.name}: no device contributions (noise summary missing)")

    groups = {name: np.zeros_like(freq) for name, _ in GROUPS}
    groups["other"] = np.zeros_like(freq)
    for device in totals:
        density = vectors[devices[device]] ** 2
        bare = device.split(".", 1)[1] if "." in device else device
        for name, prefixes in GROUPS:
            if any(bare.startswith(prefix) for prefix in prefixes):
                groups[name] += density
                break
        else:
            groups["other"] += density
    total = vectors["onoise_spectrum"] ** 2
    summed = sum(groups.values())
    if not np.allclose(summed, total, rtol=0.02, atol=1e-40):
        raise BudgetError(f"{path.name}: device contributions do not add up to the total")
    return groups


def reset_pulse(bench, osc):
    period = 1 / F_REF
    text = (f"budget pfd reset pulse\n{bench.supply()}"
            + PFD.format(half=f"{period / 2 - 50e-12:.6e}", period=f"{period:.6e}",
                         levels=digital("hold", 0, bench.vdd)
                         + "".join(digital(f"trim{bit}", (TRIM >> bit) & 1, bench.vdd) for bit in range(4)),
                         feed=FEED_HENRY, lock=f"{osc.ctrl:.6f}", step=PFD_STEP,
                         stop=f"{(PFD_CYCLES + 0.5) * period + 1e-9:.6e}", half_vdd=f"{bench.vdd / 2:.6g}",
                         cycle=PFD_CYCLES))
    output = bench.run("pfd", text)
    widths = [echoed(output, f"width_{side}", "pfd") for side in ("up", "down")]
    if min(widths) <= 0 or max(widths) > 1e-9:
        raise BudgetError(f"pfd: reset pulse widths {widths} out of reach")
    return float(np.mean(widths))


def wander_share():
    """Mean magnitude of the modulator's accumulated quantization, as a share
    of the reference period: the time one pump side is on alone."""
    base, frac = mash.split_ratio(RATIO)
    ratios = mash.ratio_sequence(base, frac, 1 << 14)[256:]
    accumulated = np.cumsum(ratios - mash.mean_ratio(base, frac))
    accumulated -= accumulated.mean()
    return float(np.mean(np.abs(accumulated)) / RATIO)


# --------------------------------------------------------------------------
# Budget
# --------------------------------------------------------------------------

@dataclass
class Budget:
    freq: np.ndarray
    sources: dict                # output L(f) as a ratio per Hz, by source
    jitter: dict                 # s rms, by source and "total"
    figures: dict


def estimate(header, netlist, folder, vdd):
    """Random jitter estimate at one corner, from runs made here."""
    bench = Bench(Path(header), Path(netlist), Path(folder), float(vdd))
    bench.folder.mkdir(parents=True, exist_ok=True)
    try:
        osc = tune(bench)
        isf, phases, vp, vn = impulse_sensitivity(bench, osc)
        common = common_mode_check(bench, osc, isf)
        tank = tank_noise(bench, osc, vp, vn)
        loop_parts = front(bench, osc)
        pulse = reset_pulse(bench, osc)
        result = combine(osc, isf, phases, tank, loop_parts, pulse)
    except (phasenoise.PhaseNoiseError, measure.MeasureError, rawfile.RawFileError) as error:
        raise BudgetError(str(error)) from error
    result.figures["common_khz_per_ua"] = common[0] * 1e-9
    result.figures["common_isf_khz_per_ua"] = common[1] * 1e-9
    result.figures["sim_s"] = sum(bench.seconds.values())
    (bench.folder / "seconds.txt").write_text(
        "".join(f"{name:16s} {seconds:8.1f}\n" for name, seconds in bench.seconds.items()))
    return result


def combine(osc, isf, phases, tank, loop_parts, pulse):
    freq, transimpedance, icp, spectra = loop_parts
    tank_freq, tank_d, tank_c = tank
    loop = phasenoise.Loop(freq, transimpedance, icp, osc.kvco, RATIO)

    both = pulse * F_REF
    one_side = wander_share()
    shares = {"both": both, "up": one_side / 2, "down": one_side / 2}
    magnitude = np.abs(transimpedance) ** 2

    # Noise that the pump's state changes is taken back to a current at the
    # pump node, switched by each state's share of the cycle, and filtered again.
    ctrl = {}
    for group, stationary in spectra["off"].items():
        switched = [(share, np.maximum(spectra[name][group] - stationary, 0) / magnitude)
                    for name, share in shares.items()]
        ctrl[group] = stationary + phasenoise.switched_current(freq, switched, WHITE_AT) * magnitude

    # The kit buffers on the pump's inputs are counted with the pump, and the
    # oscillator's own devices seen at ctrl with the oscillator.
    free_running = phasenoise.oscillator_ssb(freq, isf, phases, tank_d, tank_c, tank_freq, osc.freq)
    sources = {
        "vco":     loop.oscillator_to_ssb(free_running) + loop.ctrl_to_ssb(ctrl["port"]),
        "capmult": loop.ctrl_to_ssb(ctrl["capmult"]),
        "pump":    loop.ctrl_to_ssb(ctrl["pump"] + ctrl["other"]),
        "bias":    loop.ctrl_to_ssb(ctrl["bias"]),
        "r":       loop.ctrl_to_ssb(ctrl["r"]),
        "ref":     loop.reference_to_ssb(phasenoise.reference_ssb(freq)),
        "mash":    loop.mash_to_ssb(F_REF),
    }
    jitter = {name: phasenoise.jitter_from_ssb(freq, ssb, TARGET_HZ, F_LOW, F_HIGH)
              for name, ssb in sources.items()}
    jitter["total"] = float(np.sqrt(sum(value ** 2 for value in jitter.values())))

    def at_1mhz(values):
        return float(np.exp(np.interp(np.log(1e6), np.log(freq), np.log(values))))

    figures = {
        "jitter_ps":            jitter["total"] * 1e12,
        "jitter_vco_ps":        jitter["vco"] * 1e12,
        "jitter_capmult_ps":    jitter["capmult"] * 1e12,
        "jitter_pump_ps":       jitter["pump"] * 1e12,
        "jitter_bias_ps":       jitter["bias"] * 1e12,
        "jitter_r_ps":          jitter["r"] * 1e12,
        "jitter_ref_ps":        jitter["ref"] * 1e12,
        "jitter_mash_ps":       jitter["mash"] * 1e12,
        "vco_pn_1mhz_dbc":      float(phasenoise.dbc(at_1mhz(free_running))),
        "isf_rms_rad_per_fc":   isf.rms * 1e-15,
        "isf_scatter_pct":      100 * isf.scatter / isf.rms,
        "band":                 osc.band,
        "ctrl_v":               osc.ctrl,
        "f_vco_ghz":            osc.freq / 1e9,
        "kvco_mhz_per_v":       osc.kvco / 1e6,
        "tank_swing_v":         osc.swing,
        "tank_cm_v":            osc.tank_cm,
        "icp_ua":               icp * 1e6,
        "reset_pulse_ps":       pulse * 1e12,
        "wander_share_pct":     one_side * 100,
        "loop_bw_mhz":          loop.bandwidth() / 1e6,
        "loop_pm_deg":          loop.phase_margin(),
        "capmult_pa_1mhz":      np.sqrt(at_1mhz(ctrl["capmult"] / magnitude)) * 1e12,
    }
    return Budget(freq, sources, jitter, figures)


def write_spectra(result, path, corner):
    """Output phase noise by source, for the datasheet figure."""
    names = list(result.sources)
    total = sum(result.sources.values())
    table = np.column_stack([result.freq] + [phasenoise.dbc(result.sources[name]) for name in names]
                            + [phasenoise.dbc(total)])
    header = (f"random jitter estimate from simulated sensitivities and device noise, corner {corner}, "
              f"jitter {result.figures['jitter_ps']:.3f} ps\n"
              + "frequency_hz " + " ".join(f"{name}_dbc" for name in names) + " total_dbc")
    np.savetxt(path, table, fmt="%.6e", header=header)


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"budget: {', '.join(missing)} not set", file=sys.stderr)
        sys.exit(1)
    try:
        result = estimate(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                          os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_VDD"])
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
    write_spectra(result, Path(os.environ["SIGNOFF_DIR"]) / "phase_noise.txt",
                  os.environ.get("SIGNOFF_CORNER", "unnamed"))
    print("random jitter estimate from simulated sensitivities and device noise, "
          f"{F_LOW / 1e3:.0f} kHz to {F_HIGH / 1e6:.0f} MHz at N = {RATIO}")
    for name, value in result.figures.items():
        if not np.isfinite(value):
            print(f"budget: {name} is not a number", file=sys.stderr)
            sys.exit(1)
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
