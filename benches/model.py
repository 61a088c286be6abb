#!/usr/bin/env python3
# ==========================================================================
# model.py  block fits, behavioural loop and model agreement
# ==========================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from flucap import admittance, agree, benchenv, fit, loopmodel, mash, measure, rawfile  # noqa: E402
from flucap.trim import KVCO_PLAN_MHZ_PER_V, NOMINAL_RATIO  # noqa: E402

import budget  # noqa: E402  (benches/budget.py, beside this script)

# --------------------------------------------------------------------------
# Settings
# --------------------------------------------------------------------------

F_REF = 156.25e6
T_REF = 1 / F_REF
TARGETS_GHZ = (3.90, 4.00, 4.10)
SETTLE_RATIO = 25.6
REACH = 0.4                     # matched control range about vmid
CTRL_OFFSETS = (-0.4, -0.25, -0.1, 0.0, 0.1, 0.25, 0.4)
BIT_BANDS = (0, 1, 2, 4, 8, 16, 31)
OSC_SETTLE, OSC_COUNT = 10, 12  # oscillator cycles skipped, then counted
SWING_MIN = 0.2                 # V differential peak, a run below it has died
PORT_KICK = 0.05                # V step on ctrl for the control port's charge and lag
PORT_KICK_NS = 10
PORT_NS = 70
PUMP_SWING = 0.4
PUMP_TRIMS = (0, 4, 8, 12, 15)
AGREE_PUMP_TRIMS = (0, 15)      # the pump's current at the run's code, for the PFD's start-up state only
COMPLIANCE_FROM_RAIL = (0.0, 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6)   # V, pump output from either rail
CLIP_SWING = 0.4                # V below half the supply, the matched control range
CLIP_QUIET_NS = 100
CLIP_FALL_NS = 200              # 2 V/us, four times what the branch current can follow through Ci
CLIP_RECOVER_NS = 1500
CLIP_STEP_NS = 2
WINDOW_OFFSET = 0.42            # V from half the supply, the window's designed thresholds
WINDOW_SPAN = 0.05              # V each way from them
WINDOW_SLEW = 2e-3              # V/us through a threshold, so the response lags by well under 1 mV
WINDOW_FAST_US = 2              # to and from a threshold's span
WINDOW_STEP_NS = 100
CHAIN_RATIO = 25
CHAIN_NS = 24
CAPMULT_FIT_STOP = 20e6
STEP_PS = 5                     # 50 steps an oscillator cycle
# The settling run's longest step. The fitted oscillator's edges reach the
# divider at the next time point, so they move by up to 40 ps, which the loop
# filters and the 64-cycle mean averages out. A 5 ps step costs five times
# the CPU time.
SETTLE_STEP_PS = 40
PHASE_STEP_NS = 1.0
SETTLE_CYCLES = 320
AGREE_CYCLES = 10
PROBE_NS = 14                   # run that finds the fb edges before the reference starts
REF_EDGE_PS = 50
REF_SOURCE_OHM = 50
RESET_NS = 3
SIGNS = {"early": -1, "late": +1}

# ngspice expands $PDK_ROOT when it reads the deck
KIT_CELLS = Path("$PDK_ROOT") / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FAILURE = re.compile(r"(?im)^.*(?:\berror\b|aborted|timestep too small|unable to open|no such vector).*$")


class BenchError(RuntimeError):
    pass


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.seconds = {}
        self.reversals = []

    def includes(self, kit=False):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if kit and "sky130_fd_sc_hd__buf_1" not in Path(self.netlist).read_text(errors="replace"):
            lines.append(f".include {KIT_CELLS}")
        return "\n".join(lines) + "\n"

    def run(self, name, text):
        """Run one deck in batch mode and return its output."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        began = time.monotonic()
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        self.seconds[name] = time.monotonic() - began
        output = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(output)
        problems, reversals = benchenv.log_problems(output, FAILURE)
        problems = [line for line in problems if "no error" not in line.lower()]
        if done.returncode or problems:
            raise BenchError(f"{name}: ngspice exit {done.returncode}: {'; '.join(problems[:3])}; see {name}.log")
        self.reversals += reversals
        return output


def tie(name, value):
    outputs = f"{name} {name}_unused" if value else f"{name}_unused {name}"
    return f"xtie_{name} 0 0 vdd vdd {outputs} sky130_fd_sc_hd__conb_1"


def driven(name):
    """A control altered between runs, through a kit buffer."""
    return f"v{name} {name}_src 0 dc 0\nxbuf_{name} {name}_src 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_1"


BIAS = """\
xbias enable iref ibias_cml ibias_cap ibias_buf itail vmid vdd 0 bias
"""

# The bias lines that a deck leaves unused end in a diode of their own size,
# so the cell sits at its working point.
BIAS_LOADS = {
    "iref": "xload_iref iref iref 0 0 sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16",
    "ibias_cap": "xload_cap ibias_cap ibias_cap 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58",
    "ibias_cml": "xload_cml ibias_cml ibias_cml 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    "ibias_buf": "xload_buf ibias_buf ibias_buf 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
}


# --------------------------------------------------------------------------
# Oscillator bench
# --------------------------------------------------------------------------

def oscillator_deck(runner, points, port_band=None):
    """Frequency at each (band, ctrl) point, and the control-port charge."""
    vdd = supply()
    lines = [
        "flucap model fit: oscillator",
        runner.includes(kit=True),
        "vdd vdd 0 {vdd}",
        tie("enable", 1),
        BIAS,
        BIAS_LOADS["iref"], BIAS_LOADS["ibias_cap"],
        *[driven(f"band{bit}") for bit in range(5)],
        "vctrl ctrl_dc 0 dc 0.9",
        "vkick ctrl ctrl_dc pulse(0 0 3n 0.5n 0.5n 1 2)",
        "xvco tank_p tank_n ctrl band0 band1 band2 band3 band4 itail vdd 0 vco",
        "xcoil tank_p tank_n 0 coil",
        "xcmlbuf tank_p tank_n out_p out_n ibias_buf vdd 0 cmlbuf",
        "cout_p out_p 0 150f",
        "cout_n out_n 0 150f",
        # The first divider cell runs at a fixed ratio of 2 as the load.
        "xdiv tank_p tank_n div_p div_n 0 div_mod 0 ibias_cml vdd 0 div23cml",
        # Each band starts at the running common mode of the run before,
        # because the coupled varactor gates follow a common-mode step and
        # return over about 100 ns, which reads several MHz high.
        ".param start_cm = 0.70",
        ".ic v(tank_p)={start_cm + 0.04} v(tank_n)={start_cm - 0.04}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        # defined before the first analysis, so they outlive every plot
        "let cm_start = 0.70",
        "let cm_run = 0",
        "op",
        "let vmid_v = v(vmid)",
        "print vmid_v",
    ]
    last = OSC_SETTLE + OSC_COUNT
    stop = (last + 3) / 3.2e9

    def counted(band, ctrl, report=True):
        return [
            f"alter vctrl dc = {ctrl:.5f}",
            f"tran {STEP_PS}p {stop:.4e} 0 {STEP_PS}p",
            "let vd = v(tank_p) - v(tank_n)",
            "let vcm = (v(tank_p) + v(tank_n))/2",
            "let t_first = -1",
            "let t_last = -1",
            "let swing = 0",
            f"meas tran t_first when vd=0 rise={OSC_SETTLE}",
            f"meas tran t_last when vd=0 rise={last}",
            "if t_first > 0 and t_last > t_first",
            "  meas tran swing max vd from=$&t_first to=$&t_last",
            "  meas tran cm_run avg vcm from=$&t_first to=$&t_last",
            "  let cm_start = cm_run",
            "end",
            f"let freq = {OSC_COUNT}/(t_last - t_first)",
            *([f"echo fit_osc {band} {ctrl:.5f} $&freq $&swing $&t_first $&t_last"] if report else []),
        ]

    def code(band):
        return [f"alter vband{bit} dc = {vdd * ((band >> bit) & 1):g}" for bit in range(5)]

    def select(band):
        return ["alterparam start_cm = $&cm_start", "reset", *code(band)]

    # a first run of the first point gives the common mode it starts from
    band, ctrl = points[0]
    lines += [*code(band), *counted(band, ctrl, report=False), "destroy all"]
    current = None
    for band, ctrl in points:
        if band != current:
            lines += select(band)
            current = band
        lines += counted(band, ctrl)
    if port_band is not None:
        band, ctrl = port_band
        lines += select(band)
        lines.append(f"alter vctrl dc = {ctrl:.5f}")
        for label, kick in (("base", 0.0), ("kick", PORT_KICK)):
            lines += [
                f"alter @vkick[pulse] = [ 0 {kick:g} {PORT_KICK_NS:g}n 0.5n 0.5n 1 2 ]",
                f"tran {STEP_PS}p {PORT_NS:g}n 0 {STEP_PS}p",
                f"write port_{label}.raw v(tank_p) v(tank_n) i(vctrl)",
            ]
            if label == "base":
                lines += [
                    "let tank_cm = -1",
                    "let vcm = (v(tank_p) + v(tank_n))/2",
                    f"meas tran tank_cm avg vcm from={PORT_KICK_NS:g}n to={PORT_NS:g}n",
                    "echo fit_cm $&tank_cm",
                ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def oscillator_points(output):
    rows = fit.read_points(output, "fit_osc", 6)
    dead = rows[(rows[:, 2] <= 0) | (rows[:, 3] < SWING_MIN) | (rows[:, 4] <= 0)]
    if dead.size:
        band, ctrl = dead[0][:2]
        raise BenchError(f"oscillator: no oscillation in band {band:.0f} at ctrl {ctrl:.3f} V")
    return rows


def vmid_of(output):
    values = fit.read_figures(output, ["vmid_v"])
    return values["vmid_v"]


def fit_oscillator(runner, targets=TARGETS_GHZ):
    # bank bits at mid control, then the neighbours of the predicted serving
    # bands, then the band nearest each target across the control range
    first = runner.run("fit_vco_bits", oscillator_deck(runner, [(band, 0.9) for band in BIT_BANDS]))
    vmid = vmid_of(first)
    if abs(vmid - 0.9) > 0.1:
        raise BenchError(f"oscillator: vmid is {vmid:.3f} V")
    rows = oscillator_points(first)
    design = np.column_stack([np.ones(len(rows)), fit.band_bits(rows[:, 0].astype(int))])
    solution = np.linalg.lstsq(design, (1e9 / rows[:, 2]) ** 2, rcond=None)[0]
    predicted = 1e9 / np.sqrt(solution[0] + fit.band_bits(np.arange(fit.BANDS)) @ solution[1:])
    if np.any(np.diff(predicted) >= 0):
        raise BenchError("oscillator: frequency does not fall as the band code rises")

    nearest = [int(np.argmin(np.abs(predicted - target * 1e9))) for target in targets]
    candidates = sorted({band + step for band in nearest for step in (-1, 0, 1)} - set(BIT_BANDS))
    candidates = [band for band in candidates if 0 <= band < fit.BANDS]
    second = runner.run("fit_vco_mid", oscillator_deck(runner, [(band, vmid) for band in candidates]))
    rows = np.vstack([rows, oscillator_points(second)])

    serving = sorted({int(rows[np.argmin(np.abs(rows[:, 2] - target * 1e9)), 0]) for target in targets})
    points = [(band, vmid + offset) for band in serving for offset in CTRL_OFFSETS if offset != 0.0]
    centre = serving[len(serving) // 2]
    third = runner.run("fit_vco_bands", oscillator_deck(runner, points, port_band=(centre, vmid)))
    rows = np.vstack([rows, oscillator_points(third)])
    model = fit.fit_oscillator(rows[:, 0].astype(int), rows[:, 1], rows[:, 2], vmid, REACH)

    runs = []
    for label in ("base", "kick"):
        vectors = rawfile.read(runner.folder / f"port_{label}.raw", ["time", "v(tank_p)", "v(tank_n)", "i(vctrl)"])
        runs.append((vectors["time"], vectors["v(tank_p)"] - vectors["v(tank_n)"], -vectors["i(vctrl)"]))
    port = fit.fit_port_step(*runs, PORT_KICK_NS * 1e-9, PORT_KICK)
    tank_cm = float(fit.read_points(third, "fit_cm", 1)[0, 0])
    if not 0.2 < tank_cm < 1.6:
        raise BenchError(f"oscillator: tank common mode {tank_cm:.3f} V not measured")
    return model, port, rows, tank_cm


# --------------------------------------------------------------------------
# Pump and PFD bench
# --------------------------------------------------------------------------

def pump_deck(runner, trims, compliance=False, pfd=False):
    vdd = supply()
    lines = [
        "flucap model fit: pump currents, compliance and pfd reset pulse as asked",
        runner.includes(kit=True),
        "vdd vdd 0 {vdd}",
        tie("enable", 1),
        BIAS,
        BIAS_LOADS["ibias_cap"],
        *[driven(name) for name in ("up", "up_b", "down", "down_b", "hold", "trim0", "trim1", "trim2", "trim3")],
        "xcp up up_b down down_b pump vmid hold trim0 trim1 trim2 trim3 iref vdd 0 chargepump",
        f"vout pump 0 dc {vdd / 2:g}",
    ]
    if pfd:
        lines += [
            "* pfd into a second pump, coincident edges",
            f"vref ref_src 0 pulse(0 {{vdd}} 1n {REF_EDGE_PS}p {REF_EDGE_PS}p 3.15n 6.4n)",
            f"vfb fb_src 0 pulse(0 {{vdd}} 1n {REF_EDGE_PS}p {REF_EDGE_PS}p 3.15n 6.4n)",
            "rref ref_src ref 50",
            "rfb fb_src fb 50",
            "cwref ref 0 10f",
            "cwfb fb 0 15f",
            "xpfd ref fb pup pup_b pdown pdown_b vdd 0 pfd",
            "xcp2 pup pup_b pdown pdown_b pump2 vmid hold trim0 trim1 trim2 trim3 iref2 vdd 0 chargepump",
            benchenv.lock_taps("pup", "pup_b", "pdown", "pdown_b"),
            "xbias2 enable iref2 ibias_cml2 ibias_cap2 ibias_buf2 itail2 vmid2 vdd 0 bias",
            f"vout2 pump2 0 dc {vdd / 2:g}",
        ]
    lines += [
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"alter vup_b dc = {vdd:g}",
        f"alter vdown_b dc = {vdd:g}",
    ]

    def state(up, down):
        return [f"alter vup dc = {vdd * up:g}", f"alter vup_b dc = {vdd * (1 - up):g}",
                f"alter vdown dc = {vdd * down:g}", f"alter vdown_b dc = {vdd * (1 - down):g}"]

    def code(trim):
        return [f"alter vtrim{bit} dc = {vdd * ((trim >> bit) & 1):g}" for bit in range(4)]

    # the output is held at absolute voltages about half the supply
    for trim in trims:
        lines += code(trim)
        for offset in ((-PUMP_SWING, 0.0, PUMP_SWING) if trim == 8 else (0.0,)):
            lines.append(f"alter vout dc = {vdd / 2 + offset:g}")
            # each operating point opens a plot of its own, so its value is printed at once
            for kind, (up, down) in enumerate(((1, 0), (0, 1), (0, 0))):
                lines += state(up, down) + ["op", "let current = i(vout)",
                                            f"echo fit_pump {kind} {trim} {offset:g} $&current"]
    if compliance:
        # operating points rather than a DC sweep, which takes gmin stepping
        # at nearly every point near the rails
        lines += code(8)
        for volts in compliance_volts(vdd):
            lines.append(f"alter vout dc = {volts:.4f}")
            for kind, (up, down) in enumerate(((1, 0), (0, 1))):
                lines += state(up, down) + ["op", "let current = i(vout)",
                                            f"echo fit_compliance {kind} {volts:.4f} $&current"]
    if pfd:
        lines += [
            *code(8),
            "tran 2p 12n 0 2p",
            f"let vhalf = {vdd / 2:g}",
            "let up_rise = -1",
            "let up_fall = -1",
            "let down_rise = -1",
            "let down_fall = -1",
            "meas tran up_rise when v(pup)=$&vhalf rise=1 td=7n",
            "meas tran up_fall when v(pup)=$&vhalf fall=1 td=7n",
            "meas tran down_rise when v(pdown)=$&vhalf rise=1 td=7n",
            "meas tran down_fall when v(pdown)=$&vhalf fall=1 td=7n",
            "echo fit_pfd $&up_rise $&up_fall $&down_rise $&down_fall",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def compliance_volts(vdd):
    near = np.array(COMPLIANCE_FROM_RAIL)
    return np.concatenate([near, [vdd / 2], vdd - near[::-1]])


def fit_pump(runner, trims=PUMP_TRIMS, compliance=False, pfd=False):
    """Pump lines by trim code, and if asked its compliance and the PFD's reset pulse."""
    output = runner.run("fit_pump", pump_deck(runner, trims, compliance, pfd))
    points = fit.read_points(output, "fit_pump", 4)
    if points.shape[0] % 3:
        raise BenchError("pump: a state of the sweep is missing")
    # up, down (sign turned so it is positive) and off for each code and output voltage
    rows = np.column_stack([points[0::3, 1], points[0::3, 2], points[0::3, 3], -points[1::3, 3], points[2::3, 3]])
    if not (np.all(points[0::3, 0] == 0) and np.all(points[1::3, 0] == 1) and np.all(points[2::3, 0] == 2)):
        raise BenchError("pump: states out of order")
    mid = rows[rows[:, 1] == 0]
    measured, up, down = mid[:, 0], mid[:, 2], mid[:, 3]
    if sorted(measured.tolist()) != sorted(trims):
        raise BenchError(f"pump: {measured.size} trim codes measured, {len(trims)} expected")
    at8 = rows[rows[:, 0] == 8]
    mismatch = np.max(200 * np.abs(at8[:, 2] - at8[:, 3]) / (at8[:, 2] + at8[:, 3])) if at8.size else np.nan
    leak = np.max(np.abs(rows[:, 4]))
    pump = fit.fit_pump(measured, up, down, leak, mismatch)

    if compliance:
        points = fit.read_points(output, "fit_compliance", 3)
        up, down = points[points[:, 0] == 0], points[points[:, 0] == 1]
        if up.shape != down.shape or not np.array_equal(up[:, 1], down[:, 1]):
            raise BenchError("pump: the compliance points of up and down differ")
        pump.compliance = fit.fit_compliance(up[:, 1], up[:, 2], down[:, 2], supply())
    reset = None
    if pfd:
        edges = fit.read_points(output, "fit_pfd", 4)[0]
        if np.any(edges <= 0):
            raise BenchError("pfd: an output edge of the coincident run was not found")
        reset = (min(edges[1], edges[3]) - max(edges[0], edges[2]))
    return pump, reset, rows


# --------------------------------------------------------------------------
# Filter and multiplier bench
# --------------------------------------------------------------------------

def filter_deck(runner):
    return f"""flucap model fit: filter and multiplier
{runner.includes(kit=True)}
vdd vdd 0 {{vdd}}
{tie('enable', 1)}
{tie('hold', 0)}
{BIAS}
{BIAS_LOADS['iref']}
* R1: pump driven, zero grounded, ctrl open
xf1 f1_pump 0 f1_ctrl 0 filter
vf1 f1_pump 0 dc 1 ac 0
* R3: pump driven, ctrl grounded, zero open
xf2 f2_pump f2_zero 0 0 filter
vf2 f2_pump 0 dc 1 ac 0
* C2: pump driven, the other ends open
xf3 f3_pump f3_zero f3_ctrl 0 filter
vf3 f3_pump 0 dc 0 ac 1
* multiplier input admittance about vmid
vbias ibias_cap ibias 0
xcap in vmid hold ibias vdd 0 capmult
vin in vmid dc 0 ac 1
.options method=trap
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let r1 = -1/i(vf1)
let r3 = -1/i(vf2)
let ibranch = abs(i(vbias))
print r1 r3 ibranch
ac lin 1 100k 100k
let c2 = imag(-i(vf3))/(2*pi*100e3)
print c2
ac dec 50 10 {CAPMULT_FIT_STOP:g}
let y = -i(vin) / v(in)
let gain = v(xcap.a) / v(in)
wrdata admittance.txt y gain
.endc
.end
"""


def fit_filter(runner):
    output = runner.run("fit_filter", filter_deck(runner))
    values = fit.read_figures(output, ["r1", "r3", "c2", "ibranch"])
    if not (values["r1"] > 0 and values["r3"] > 0 and values["c2"] > 0):
        raise BenchError("filter: R1, R3 or C2 not positive")
    sweep = read_table(runner.folder / "admittance.txt", ("frequency", "y", "gain"))
    try:
        result = admittance.fit(sweep["frequency"], sweep["y"], sweep["gain"])
    except admittance.AdmittanceError as error:
        raise BenchError(f"capmult: {error}") from None
    return values, result


def clip_deck(runner):
    """The multiplier's input ramped down far faster than its branch current can follow, then held."""
    vdd = supply()
    start = vdd / 2
    fall_end = CLIP_QUIET_NS + CLIP_FALL_NS
    stop = fall_end + CLIP_RECOVER_NS
    points = [(0, start), (CLIP_QUIET_NS, start), (fall_end, start - CLIP_SWING), (stop, start - CLIP_SWING)]
    ramp = " ".join(f"{time:g}n {level:.4f}" for time, level in points)
    return f"""flucap model fit: multiplier clipping and recovery
{runner.includes(kit=True)}
vdd vdd 0 {{vdd}}
{tie('enable', 1)}
{tie('hold', 0)}
{BIAS}
{BIAS_LOADS['iref']}
xcap in vmid hold ibias_cap vdd 0 capmult
vramp in 0 pwl({ramp})
.options method=trap
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {CLIP_STEP_NS:g}n {stop:g}n 0 {CLIP_STEP_NS:g}n
let current = -i(vramp)
let node_a = v(xcap.a)
wrdata clip.txt v(in) current node_a
.endc
.end
"""


def fit_clipping(runner, multiplier):
    runner.run("fit_clip", clip_deck(runner))
    vectors = read_table(runner.folder / "clip.txt", ("time", "v(in)", "current", "node_a"))
    fall = (CLIP_QUIET_NS * 1e-9, (CLIP_QUIET_NS + CLIP_FALL_NS) * 1e-9)
    return fit.fit_clipping(vectors["time"], vectors["v(in)"], vectors["current"], vectors["node_a"],
                            fall, multiplier)


def window_ramp(vdd):
    """ctrl up through the upper threshold and back, then down through the lower one and back."""
    points, time = [(0.0, vdd / 2)], 0.0
    for level in (vdd / 2 + WINDOW_OFFSET, vdd / 2 - WINDOW_OFFSET):
        for target, span in ((level - np.sign(level - vdd / 2) * WINDOW_SPAN, None),
                             (level + np.sign(level - vdd / 2) * WINDOW_SPAN, 2 * WINDOW_SPAN),
                             (level - np.sign(level - vdd / 2) * WINDOW_SPAN, 2 * WINDOW_SPAN),
                             (vdd / 2, None)):
            time += WINDOW_FAST_US if span is None else span / WINDOW_SLEW
            points.append((time, target))
    return points


def ctrlmon_deck(runner):
    """The window comparator with ctrl ramped slowly through each threshold, both ways.

    A ramp rather than a DC sweep, because each DC point of this cell takes
    gmin stepping, which loses the state that holds the hysteresis.
    """
    vdd = supply()
    points = window_ramp(vdd)
    ramp = " ".join(f"{time:g}u {level:.5f}" for time, level in points)
    return f"""flucap model fit: control-voltage window
{runner.includes(kit=True)}
vdd vdd 0 {{vdd}}
{tie('enable', 1)}
{BIAS}
{BIAS_LOADS['iref']}
{BIAS_LOADS['ibias_cap']}
vctrl ctrl 0 pwl({ramp})
xmon ctrl vmid above below vdd 0 ctrlmon
* a kit flop's D pin on each output
xflop_high clk above 0 0 vdd vdd high_q sky130_fd_sc_hd__dfxtp_1
xflop_low clk below 0 0 vdd vdd low_q sky130_fd_sc_hd__dfxtp_1
{tie('clk', 0)}
.options method=trap
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {WINDOW_STEP_NS:g}n {points[-1][0]:g}u 0 {WINDOW_STEP_NS:g}n
let vmid_v = mean(v(vmid))
print vmid_v
wrdata window.txt v(ctrl) v(above) v(below)
.endc
.end
"""


def fit_window(runner):
    output = runner.run("fit_window", ctrlmon_deck(runner))
    vmid = fit.read_figures(output, ["vmid_v"])["vmid_v"]
    table = read_table(runner.folder / "window.txt", ("time", "v(ctrl)", "v(above)", "v(below)"))
    times = [time * 1e-6 for time, _ in window_ramp(supply())]
    legs = {"high_rise": (1, "v(above)"), "high_fall": (2, "v(above)"),
            "low_fall": (5, "v(below)"), "low_rise": (6, "v(below)")}
    sweeps = {}
    for name, (leg, signal) in legs.items():
        inside = (table["time"] > times[leg]) & (table["time"] < times[leg + 1])
        sweeps[name] = (table["v(ctrl)"][inside], table[signal][inside])
    return fit.fit_window(sweeps, vmid, supply())


def read_table(path, columns):
    if not path.is_file():
        raise BenchError(f"{path.name}: not written")
    lines = path.read_text().splitlines()
    if len(lines) < 21:
        raise BenchError(f"{path.name}: too short")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: garbled table")
    vectors = {}
    for index, name in enumerate(names):
        vectors[name] = vectors[name] + 1j * data[:, index] if name in vectors else data[:, index]
    for name in columns:
        if name not in vectors:
            raise BenchError(f"{path.name}: no column {name}")
    return vectors


# --------------------------------------------------------------------------
# Chain delay bench
# --------------------------------------------------------------------------

def chain_deck(runner, frequency):
    p = CHAIN_RATIO - 16
    words = [tie(f"ratio_{slot}{bit}", (p >> bit) & 1) for slot in "ab" for bit in range(4)]
    return f"""flucap model fit: chain delay
{runner.includes(kit=True)}
.include {ROOT / 'cells' / 'divider.spice'}
vdd vdd 0 {{vdd}}
{tie('enable', 1)}
{BIAS}
{BIAS_LOADS['iref']}
{BIAS_LOADS['ibias_cap']}
vin_p src_p 0 sin(0.8 0.4 {frequency:.6g} 0 0 0)
vin_n src_n 0 sin(0.8 0.4 {frequency:.6g} 0 0 180)
rin_p src_p in_p 100
rin_n src_n in_n 100
{chr(10).join(words)}
xdiv in_p in_n clk_fast fb_raw p0 p1 p2 p3 ibias_cml vdd vdd 0 divider
xret fb_raw clk_fast fb clk_mod ratio_a0 ratio_a1 ratio_a2 ratio_a3 ratio_b0 ratio_b1 ratio_b2 ratio_b3 p0 p1 p2 p3 vdd 0 retime
cpfd fb 0 5f
cwfb fb 0 15f
xload clk_mod 0 0 vdd vdd clk_mod_load sky130_fd_sc_hd__buf_1
cwmod clk_mod 0 10f
.options method=trap
.control
set num_threads=1
set filetype=binary
tran {STEP_PS}p {CHAIN_NS}n 0 {STEP_PS}p
write chain.raw v(in_p) v(in_n) v(fb)
.endc
.end
"""


def fit_chain(runner, frequency):
    runner.run("fit_chain", chain_deck(runner, frequency))
    vectors = rawfile.read(runner.folder / "chain.raw", ["time", "v(in_p)", "v(in_n)", "v(fb)"])
    t = vectors["time"]
    rising = measure.crossings(t, vectors["v(in_p)"] - vectors["v(in_n)"], 0.0, "rising")
    fb = measure.crossings(t, vectors["v(fb)"], supply() / 2, "rising")
    fb = fb[(fb > 8e-9) & (fb < rising[-1])]
    if fb.size < 2:
        raise BenchError(f"chain: {fb.size} fb edges after 8 ns")
    counts = measure.counted_ratios(rising, fb)
    if np.any(counts != CHAIN_RATIO):
        raise BenchError(f"chain: counted ratios {counts.tolist()} at a fixed {CHAIN_RATIO}")
    # The latest input edge before fb, so a chain slower than an oscillator
    # period reads one period short. The loop sees the delay only as its
    # share of a reference period.
    before = rising[np.searchsorted(rising, fb) - 1]
    return float(np.mean(fb - before))


# --------------------------------------------------------------------------
# Fit
# --------------------------------------------------------------------------

class Fitted:
    filter = multiplier = clipping = window = reset = None


SETTLE_GHZ = (SETTLE_RATIO * F_REF / 1e9,)


def fit_blocks(runner, purpose):
    """The block runs that the bench's own figures need.

    fit: every target's band and the linear loop's blocks. model: the
    settling band, and for the cold start the pump's compliance, the PFD's
    reset pulse, the multiplier's clipping and the control-voltage window.
    The cold start's band search reads the bank's shared law, whose varactor
    curve then comes from the settling band alone. agree: the settling band,
    the pump at two codes and the chain.
    """
    fitted = Fitted()
    fitted.targets = TARGETS_GHZ if purpose == "fit" else SETTLE_GHZ
    fitted.oscillator, port, fitted.osc_rows, fitted.tank_cm = fit_oscillator(runner, fitted.targets)
    fitted.cport, fitted.alpha, fitted.tau = port.capacitance, port.alpha, port.tau
    cold = purpose == "model"
    trims = AGREE_PUMP_TRIMS if purpose == "agree" else PUMP_TRIMS
    fitted.pump, fitted.reset, fitted.pump_rows = fit_pump(runner, trims, compliance=cold, pfd=cold)
    if purpose != "agree":
        fitted.filter, fitted.multiplier = fit_filter(runner)
    if cold:
        fitted.clipping = fit_clipping(runner, fitted.multiplier.multiplier)
        fitted.window = fit_window(runner)
    fitted.chain_delay = fit_chain(runner, 4.0e9)
    return fitted


def print_fit(fitted):
    osc, pump = fitted.oscillator, fitted.pump
    figures = {
        "vco_vmid_v": osc.vmid,
        "vco_y0_ns2": osc.y0,
        **{f"vco_yb{bit}_ns2": osc.yb[bit] for bit in range(5)},
        **{f"vco_yv{power + 1}_ns2": osc.yv[power] for power in range(3)},
        "vco_fit_rms_mhz": osc.rms_mhz,
        "vco_points": len(fitted.osc_rows),
        "vco_port_pf": fitted.cport * 1e12,
        "vco_port_alpha": fitted.alpha,
        "vco_port_tau_ns": fitted.tau * 1e9,
        "vco_tank_cm_v": fitted.tank_cm,
    }
    for target in fitted.targets:
        band, ctrl = osc.band_for(target * 1e9)
        label = f"{target:.2f}".replace(".", "p")
        figures[f"band_{label}ghz"] = band
        figures[f"ctrl_{label}ghz_v"] = ctrl
        figures[f"kvco_{label}ghz_mhz_per_v"] = osc.kvco(band, ctrl) / 1e6
    figures.update({
        "icp_up_code0_ua": pump.up[0] * 1e6,
        "icp_up_step_ua": pump.up[1] * 1e6,
        "icp_down_code0_ua": pump.down[0] * 1e6,
        "icp_down_step_ua": pump.down[1] * 1e6,
        "icp_code8_ua": pump.current(8) * 1e6,
        "pump_leak_na": pump.leak * 1e9,
    })
    if np.isfinite(pump.mismatch_pct):
        figures["pump_mismatch_pct"] = pump.mismatch_pct
    if pump.compliance is not None:
        high, low = pump.compliance.headroom()
        figures.update({"pump_headroom_up_mv": high * 1e3, "pump_headroom_down_mv": low * 1e3})
    if fitted.reset is not None:
        figures["pfd_reset_ps"] = fitted.reset * 1e12
    if fitted.multiplier is not None:
        mult = fitted.multiplier.multiplier
        figures.update({
            "r1_ohm": fitted.filter["r1"],
            "r3_ohm": fitted.filter["r3"],
            "c2_pf": fitted.filter["c2"] * 1e12,
            "capmult_goa_ns": mult.goa * 1e9,
            "capmult_cp2_pf": mult.cp2 * 1e12,
            "capmult_ci_pf": mult.ci * 1e12,
            "capmult_cp1_pf": mult.cp1 * 1e12,
            "capmult_gm1_us": mult.gm1 * 1e6,
            "capmult_mirror_pole_mhz": mult.mirror_pole / 1e6,
            "capmult_real_ohm_0p7mhz": mult.series_real(0.7e6),
            "capmult_fit_rms_pct": fitted.multiplier.rms * 100,
            "capmult_branch_ua": fitted.filter["ibranch"] * 1e6,
        })
    if fitted.clipping is not None:
        clip = fitted.clipping
        figures.update({
            "capmult_clip_ua": clip.low * 1e6,
            "capmult_recovery_ua": clip.recovery * 1e6,
        })
    if fitted.window is not None:
        window = fitted.window
        figures.update({
            "window_high_rise_mv": window.high_rise * 1e3,
            "window_high_fall_mv": window.high_fall * 1e3,
            "window_low_fall_mv": window.low_fall * 1e3,
            "window_low_rise_mv": window.low_rise * 1e3,
        })
    figures["chain_delay_ps"] = fitted.chain_delay * 1e12
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"fit figure {name} is not a number")
        print(f"{name} = {value:.6g}")


# --------------------------------------------------------------------------
# Linear loop at the three targets
# --------------------------------------------------------------------------

TRIM_TABLE = ROOT / "rtl" / "flucap_trim_table.svh"


def trim_code(osc, ratio):
    """The logic's code for a ratio: its generated table, or the table's rule.

    The rule holds Icp * Kvco / N at the planned 200 uA x 133 MHz/V over
    25.6, with Kvco from this corner's fit.
    """
    if TRIM_TABLE.is_file():
        return loopmodel.read_trim_table(TRIM_TABLE).trim(ratio)
    band, ctrl = osc.band_for(ratio * F_REF)
    return loopmodel.trim_for(ratio, float(osc.kvco(band, ctrl)), NOMINAL_RATIO, KVCO_PLAN_MHZ_PER_V * 1e6)


def trims_by_target(fitted):
    osc = fitted.oscillator
    table = {}
    for target in TARGETS_GHZ:
        band, ctrl = osc.band_for(target * 1e9)
        table[target] = (band, ctrl, float(osc.kvco(band, ctrl)), trim_code(osc, target * 1e9 / F_REF))
    return table


def linear_loops(fitted):
    loops = {}
    for target, (band, ctrl, kvco, trim) in trims_by_target(fitted).items():
        loops[target] = (trim, loopmodel.Loop(
            icp=fitted.pump.current(trim), kvco=kvco, n=target * 1e9 / F_REF,
            r1=fitted.filter["r1"], c2=fitted.filter["c2"], r3=fitted.filter["r3"],
            c3=fitted.cport + WIRE_CTRL, multiplier=fitted.multiplier.multiplier,
            delay=T_REF / 2 + fitted.chain_delay, alpha=fitted.alpha, tau=fitted.tau))
    return loops


def print_linear(loops):
    print(f"trim_from_table = {int(TRIM_TABLE.is_file())}")
    for target, (trim, loop) in loops.items():
        label = f"{target:.2f}".replace(".", "p")
        print(f"trim_{label}ghz = {trim}")
        print(f"unity_{label}ghz_mhz = {loop.unity_hz() / 1e6:.4f}")
        print(f"peaking_{label}ghz_db = {loop.peaking_db():.3f}")
        print(f"bw_mhz = {loop.bandwidth_hz() / 1e6:.4f}")
        print(f"pm_deg = {loop.phase_margin_deg():.2f}")


# --------------------------------------------------------------------------
# Behavioural loop: fitted oscillator and divider, transistor pfd, pump, filter
# --------------------------------------------------------------------------

WIRE_CTRL = 45e-15              # filter wire and top-level wire on ctrl


def reference_source(edges, stop):
    """Reference through its source resistance, one rising edge at each time.

    The edges before the step sit on the fb edges of the run, which clears
    the tristate PFD of the fb edges that come before any reference edge.
    A pulse lasts half a reference period, or half the gap to the next edge.
    """
    edges = sorted(edges)
    if not edges:
        return f"vref ref_src 0 dc 0\nrref ref_src ref {REF_SOURCE_OHM}\n"
    half = REF_EDGE_PS * 1e-12 / 2
    low, high = "0", "{vdd}"
    points = [(0.0, low)]
    for index, edge in enumerate(edges):
        gap = (edges[index + 1] - edge) if index + 1 < len(edges) else T_REF
        width = min(T_REF, gap) / 2
        points += [(edge - half, low), (edge + half, high), (edge + width - half, high), (edge + width + half, low)]
    if points[1][0] <= 0:
        raise BenchError("a reference edge lies at the start of the run")
    if points[-1][0] < stop:
        points.append((stop, low))
    text = " ".join(f"{time * 1e9:.5f}n {level}" for time, level in points)
    return f"vref ref_src 0 pwl({text})\nrref ref_src ref {REF_SOURCE_OHM}\n"


def step_edges(before, step_edge, sign, cycles):
    """Reference edges: on each fb edge before the step, then the step and its cycles."""
    first = step_edge - sign * PHASE_STEP_NS * 1e-9
    return [edge for edge in before if edge < step_edge - T_REF / 2] + [first + k * T_REF for k in range(cycles + 1)]


def build_osdi(folder):
    target = folder / "flucap_vco.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "veriloga" / "vco.va"), "-o", str(target)],
                          capture_output=True, text=True)
    if done.returncode or not target.is_file():
        raise BenchError(f"openvaf failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return target


def compile_logic(folder, name, top, sources, parameters):
    command = ["iverilog", "-g2012", "-o", str(folder / name)]
    command += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    command += [str(ROOT / "rtl" / source) for source in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")


def oscillator_parameters(osc, band, f_nom, exact=True):
    """Verilog-A parameters. With exact, the band's own cubic replaces the shared law."""
    y0, yv = osc.y0, osc.yv
    if exact and band in osc.local:
        base, yv = osc.local[band]
        y0 = base - float(fit.band_bits(band) @ osc.yb)
    values = {"y0": y0, "vmid": osc.vmid, "reach": osc.reach, "f_nom": f_nom}
    values.update({f"yb{bit}": osc.yb[bit] for bit in range(5)})
    values.update({f"yv{power + 1}": yv[power] for power in range(3)})
    return values


def behavioural_deck(runner, fitted, setup, edges, stop, step_ps=STEP_PS):
    vdd = supply()
    osc = oscillator_parameters(fitted.oscillator, setup["band"], setup["f_nom"])
    osc.update({"cport": fitted.cport, "alpha": fitted.alpha, "tau": fitted.tau, "swing": vdd, "vth": vdd / 2})
    model = " ".join(f"{key}={value:.10g}" for key, value in osc.items())
    levels = {"enable": 1, "hold": 0}
    levels.update({f"trim{bit}": (setup["trim"] >> bit) & 1 for bit in range(4)})
    levels.update({f"band{bit}": (setup["band"] >> bit) & 1 for bit in range(5)})
    cosim_delay = fitted.chain_delay * 1e12 - 16
    ctrl = setup["ctrl"]
    return f"""flucap behavioural loop: fitted oscillator and divider, transistor pfd, pump, filter, capmult
{runner.includes(kit=True)}
vdd vdd 0 {{vdd}}
{reference_source(edges, stop)}{chr(10).join(tie(name, value) for name, value in levels.items())}
{BIAS}
{BIAS_LOADS['ibias_cml']}
{BIAS_LOADS['ibias_buf']}
xpfd ref fb up up_b down down_b vdd 0 pfd
xcp up up_b down down_b pump_cp vmid hold trim0 trim1 trim2 trim3 iref vdd 0 chargepump
vsense pump_cp pump 0
xfilter pump zero ctrl 0 filter
xcapmult zero vmid hold ibias_cap vdd 0 capmult
{benchenv.lock_taps()}* top-level wires
cwref ref 0 10f
cwfb fb 0 15f
cwup up 0 3f
cwupb up_b 0 3f
cwdown down 0 3f
cwdownb down_b 0 3f
cwctrl ctrl 0 15f
* fitted oscillator
nosc ctrl band0 band1 band2 band3 band4 osc 0 flucap_vco_fit
.model flucap_vco_fit flucap_vco {model}
* divider and modulator; the co-simulation delay and the bridges add to the chain's fitted delay
abr_osc [osc] [osc_d] bridge_osc
.model bridge_osc adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p
vrst rst_src 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.05}n {{vdd}})
abr_rst [rst_src] [rst_d] bridge_in
.model bridge_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p
adivider [rst_d osc_d] [clk_mod_d fb_d] divider_model
.model divider_model d_cosim simulation="ivlng" delay={cosim_delay:.1f}p sim_args=["divmodel"]
abr_fb [fb_d clk_mod_d] [fb clk_mod] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=30p t_fall=30p input_load=1f
.ic v(pump)={ctrl:.5f} v(zero)={ctrl:.5f} v(ctrl)={ctrl:.5f}
.options method=trap
.tran {step_ps}p {stop * 1e9:.4f}n 0 {step_ps}p
.control
pre_osdi {runner.folder / 'flucap_vco.osdi'}
set num_threads=1
set filetype=binary
save v(ref) v(fb) v(osc) v(ctrl) i(vsense)
run
rusage all
write {setup['name']}.raw v(ref) v(fb) v(osc) v(ctrl) i(vsense)
.endc
.end
"""


def first_fb_edge(runner, fitted, setup, step_ps):
    """The first fb edge, and the edge that clears the PFD ahead of it, from a run with no reference."""
    probe = dict(setup, name=setup["name"] + "_probe")
    deck = behavioural_deck(runner, fitted, probe, [], PROBE_NS * 1e-9, step_ps)
    runner.run(probe["name"], cleared_pfd(runner, deck))
    vectors = rawfile.read(runner.folder / f"{probe['name']}.raw", ["time", "v(fb)", "i(vsense)"])
    fb = measure.crossings(vectors["time"], vectors["v(fb)"], supply() / 2, "rising")
    if fb.size == 0:
        raise BenchError(f"{probe['name']}: no fb edge")
    clearing = pfd_clearing(vectors["time"], vectors["i(vsense)"], fb, fitted.pump.current(setup["trim"]))
    return float(fb[0]), clearing


def settle_setup(fitted, name, ratio):
    osc = fitted.oscillator
    f_out = ratio * F_REF
    band, ctrl = osc.band_for(f_out)
    trim = trim_code(osc, ratio)
    base, frac = mash.split_ratio(ratio)
    return {"name": name, "band": band, "ctrl": ctrl, "trim": trim, "f_nom": f_out, "tank_cm": fitted.tank_cm,
            "ratio": mash.mean_ratio(base, frac), "base": base, "frac": frac}


def loop_record(folder, name):
    vectors = rawfile.read(folder / f"{name}.raw", ["time", "v(ref)", "v(fb)", "v(osc)", "v(ctrl)", "i(vsense)"])
    t = vectors["time"]
    vdd = supply()
    ref = measure.crossings(t, vectors["v(ref)"], vdd / 2, "rising")
    fb = measure.crossings(t, vectors["v(fb)"], vdd / 2, "rising")
    swing = vectors["v(osc)"] - vdd / 2
    ratios = measure.counted_ratios(measure.clear_edges(t, swing, fb), fb)
    return vectors, ref, fb, ratios


def settle(runner, fitted, sign):
    setup = settle_setup(fitted, f"settle_{sign}", SETTLE_RATIO)
    compile_logic(runner.folder, "divmodel", "flucap_divmodel", ["flucap_divmodel.sv", "flucap_mash.sv"],
                  {"BASE": setup["base"], "FRAC": setup["frac"]})
    edge, clearing = first_fb_edge(runner, fitted, setup, SETTLE_STEP_PS)
    edges = clearing + step_edges([], edge, SIGNS[sign], SETTLE_CYCLES)
    stop = edges[-1] + 0.5 * T_REF
    deck = behavioural_deck(runner, fitted, setup, edges, stop, SETTLE_STEP_PS)
    runner.run(setup["name"], cleared_pfd(runner, deck))
    vectors, ref, fb, ratios = loop_record(runner.folder, setup["name"])

    expected = mash.ratio_sequence(setup["base"], setup["frac"], len(ratios))
    alignment = measure.best_alignment(expected, ratios)
    start = alignment.latency
    first = int(np.argmin(np.abs(ref - fb[start])))
    error = measure.phase_error(ref[first:], fb[start:], ratios[start:], setup["ratio"], T_REF)
    step_ref = ref[ref > edges[len(clearing)] - T_REF / 4][0]
    initial = fb[int(np.argmin(np.abs(fb - step_ref)))] - step_ref
    if abs(abs(initial) - PHASE_STEP_NS * 1e-9) > 50e-12 or np.sign(initial) != SIGNS[sign]:
        raise BenchError(f"{setup['name']}: the first edge pair is {initial * 1e12:.0f} ps apart, not the step")
    return setup, error, alignment, initial


def print_settle(runner, fitted):
    for sign in SIGNS:
        setup, error, alignment, initial = settle(runner, fitted, sign)
        print(f"settle_{sign}_band = {setup['band']}")
        print(f"settle_{sign}_trim = {setup['trim']}")
        print(f"settle_{sign}_ctrl_v = {setup['ctrl']:.4f}")
        print(f"settle_{sign}_initial_ps = {initial * 1e12:.1f}")
        print(f"settle_{sign}_count_errors = {alignment.mismatches}")
        print(f"settle_{sign}_signed_ps = {error.signed_error_ps:.2f}")
        print(f"settle_error_ps = {error.phase_error_ps:.2f}")
        print(f"settle_peak_ps = {error.peak_error_ps:.2f}")


# --------------------------------------------------------------------------
# Cold start: the controller's RTL around fitted behavioural blocks
# --------------------------------------------------------------------------

COLD_TARGETS = (24.96, 26.24)   # the ends of the range
COLD_STOP_US = 25
COLD_STEP_PS = 50
COLD_REF_DELAY_NS = 5
RESET_RELEASE_NS = 20
HOLD_OHM = 1e3                  # the hold switches of pump and multiplier
FLOP_CLK_Q_PS = 300             # kit flop's clock to output
# The comparator's response is not fitted at each corner. 103 ns lies above
# the slowest that the ctrlmon bench gives, 85.9 ns at ss for 50 mV of
# overdrive, and was the slowest of an earlier cell.
WINDOW_DELAY_NS = 103

# The controller runs in Icarus with a chain model and a register writer
# around it. The writer sets N and enable after reset, as the chip's host
# does, and clk_ref_late is clk_ref 1.5 ns later, as the kit buffer chain
# gives it.
COLD_WRAPPER = """\
`timescale 1ps/1fs

module flucap_coldstart #(
    parameter int RATIO_WORD = 26843546
) (
    input  wire [6:0]  in,      // {ctrl_low, ctrl_high, rst_n, down, up, clk_ref, osc}
    output wire [12:0] out      // {band, trim, cal_fail, locked, hold, fb}
);

    wire osc = in[0], clk_ref = in[1], up = in[2], down = in[3], rst_n = in[4];
    wire ctrl_high = in[5], ctrl_low = in[6];
    wire clk_ref_late;
    assign #1500 clk_ref_late = clk_ref;

    logic [3:0]  address = '0;
    logic [31:0] write_data = '0;
    logic        write = 1'b0;
    logic [31:0] read_data;
    logic [4:0]  band;
    logic [3:0]  trim, ratio_a, ratio_b, p;
    logic        hold, enable, locked, cal_fail;
    logic        fb = 1'b0, clk_mod = 1'b0;
    logic [4:0]  count = '0, ratio = 5'd24;
    integer      writes = 0;

    flucap_ctrl ctrl (
        .clk_ref (clk_ref), .clk_ref_late (clk_ref_late), .clk_mod (clk_mod), .rst_n (rst_n),
        .up (up), .down (down), .ctrl_high (ctrl_high), .ctrl_low (ctrl_low),
        .address (address), .write_data (write_data), .write (write),
        .read_data (read_data), .band (band), .trim (trim), .hold (hold), .enable (enable),
        .ratio_a (ratio_a), .ratio_b (ratio_b), .locked (locked), .cal_fail (cal_fail)
    );

    // register writes on falling clk_ref edges, a few cycles after reset
    always @(negedge clk_ref)
        if (!rst_n)
            writes <= 0;
        else begin
            writes <= writes + 1;
            write  <= (writes == 4) || (writes == 6);
            if (writes == 4) begin
                address    <= 4'h1;
                write_data <= RATIO_WORD;
            end else if (writes == 6) begin
                address    <= 4'h0;
                write_data <= 32'd1;
            end
        end

    // chain model: p read two oscillator cycles into each output cycle
    assign p = clk_mod ? ratio_b : ratio_a;

    always @(posedge osc) begin
        count <= (count == ratio - 5'd1) ? 5'd0 : count + 5'd1;
        fb    <= (count == ratio - 5'd1) || (fb && count < 5'd2);
        if (count == 5'd2)
            ratio <= {1'b1, p};
    end

    always @(posedge fb)
        clk_mod <= ~clk_mod;

    assign out = {band, trim, cal_fail, locked, hold, fb};

endmodule
"""


def window_lines(vmid, window, vdd):
    """The window comparator as fitted, with its hysteresis, each output into a kit flop on the reference."""
    thresholds = {
        "high_set": window.high_rise,       # ctrl above it sets above
        "high_keep": window.high_fall,      # ctrl below it clears above
        "low_keep": window.low_fall,        # ctrl below it sets below
        "low_clear": window.low_rise,       # ctrl above it clears below
    }
    lines = []
    for name, offset in thresholds.items():
        level = vmid + offset
        lines += [
            f"abr_{name} [ctrl] [{name}_d] window_{name}",
            f".model window_{name} adc_bridge in_low={level:.5f} in_high={level:.5f} "
            f"rise_delay={WINDOW_DELAY_NS}n fall_delay={WINDOW_DELAY_NS}n",
        ]
    return "\n".join(lines + [
        "aclear_high high_keep_d high_clear_d inverter",
        "aset_low low_keep_d low_set_d inverter",
        ".model inverter d_inverter rise_delay=1p fall_delay=1p",
        "alatch_high high_set_d high_clear_d one low low above_d above_b_d latch",
        "alatch_low low_set_d low_clear_d one low low below_d below_b_d latch",
        ".model latch d_srlatch sr_delay=1p enable_delay=1p set_delay=1p reset_delay=1p "
        "rise_delay=1p fall_delay=1p ic=0",
        "aflop_high above_d ref_d low low ctrl_high_d ctrl_high_b_d window_flop",
        "aflop_low below_d ref_d low low ctrl_low_d ctrl_low_b_d window_flop",
        f".model window_flop d_dff clk_delay={FLOP_CLK_Q_PS}p set_delay={FLOP_CLK_Q_PS}p "
        f"reset_delay={FLOP_CLK_Q_PS}p rise_delay=10p fall_delay=10p ic=0",
    ])


def cold_deck(runner, fitted, ratio, name, phase=0.0):
    """The cold start deck. phase delays the reference by that share of its period."""
    vdd = supply()
    osc = fitted.oscillator
    values = oscillator_parameters(osc, 0, ratio * F_REF, exact=False)
    values.update({"cport": fitted.cport, "alpha": fitted.alpha, "tau": fitted.tau, "swing": vdd, "vth": vdd / 2})
    model = " ".join(f"{key}={value:.10g}" for key, value in values.items())
    mult = fitted.multiplier.multiplier
    clip = fitted.clipping
    pump = fitted.pump
    trim = "(v(trim0)+2*v(trim1)+4*v(trim2)+8*v(trim3))/{:g}".format(vdd)
    on = f"(1-v(hold)/{vdd:g})"
    room_up = f"max(0,pwl(v(pump),{pump.compliance.table('up')}))"
    room_down = f"max(0,pwl(v(pump),{pump.compliance.table('down')}))"
    branch = f"max(v(a)*{mult.gm1:.6g},-{{limit}})"
    digital = "[band4_d band3_d band2_d band1_d band0_d trim3_d trim2_d trim1_d trim0_d fail_d locked_d hold_d fb_d]"
    analog = "[band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0 fail locked hold fb]"
    return f"""flucap cold start: controller RTL, fitted blocks
vvmid vmid 0 {osc.vmid:.5f}
vref ref_src 0 pulse(0 {vdd:g} {COLD_REF_DELAY_NS + phase * T_REF * 1e9:g}n {REF_EDGE_PS}p {REF_EDGE_PS}p {T_REF * 1e9 / 2 - REF_EDGE_PS / 1000:.4f}n {T_REF * 1e9:.4f}n)
vrst rst_src 0 pwl(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + 0.05}n {vdd:g})
abr_in [ref_src rst_src] [ref_d rst_d] bridge_in
.model bridge_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p
* pfd, reset pulse as fitted, both flops start clear
ahigh one high_model
.model high_model d_pullup load=0
alow low low_model
.model low_model d_pulldown load=0
aup one ref_d low reset_d up_d up_b_d ff_model
adown one fb_d low reset_d down_d down_b_d ff_model
.model ff_model d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p ic=0
areset [up_d down_d] reset_d reset_model
.model reset_model d_and rise_delay={max(fitted.reset * 1e12 - 40, 10):.0f}p fall_delay=10p
* control-voltage window
{window_lines(osc.vmid, fitted.window, vdd)}
* controller and chain model
actrl [ctrl_low_d ctrl_high_d rst_d down_d up_d ref_d osc_d] {digital} ctrl_model
.model ctrl_model d_cosim simulation="ivlng" delay={fitted.chain_delay * 1e12 - 16:.1f}p sim_args=["coldstart"]
abr_out [up_d down_d] [up down] bridge_out
abr_ctrl {digital} {analog} bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=30p t_fall=30p input_load=1f
* pump as fitted, with its hold switch and its current against output voltage
bpump 0 pump i={on}*(({pump.up[0]:.6g}+{pump.up[1]:.6g}*{trim})*v(up)/{vdd:g}*{room_up}-({pump.down[0]:.6g}+{pump.down[1]:.6g}*{trim})*v(down)/{vdd:g}*{room_down})
bhold_pump pump vmid i=(v(pump)-v(vmid))*v(hold)/{vdd:g}/{HOLD_OHM:g}
* filter as fitted
c2 pump 0 {fitted.filter['c2']:.6g}
r1 pump zero {fitted.filter['r1']:.6g}
r3 pump ctrl {fitted.filter['r3']:.6g}
* multiplier, equation 7, its input branch cut off and recovering as fitted
cci zero a {mult.ci:.6g}
ccp1 a 0 {mult.cp1:.6g}
bbranch a 0 i={branch.format(limit=f"{clip.recovery:.6g}")}
rgoa zero vmid {1 / mult.goa:.6g}
bmirror zero 0 i={mult.m:g}*{branch.format(limit=f"{clip.low:.6g}")}
bhold_mult zero vmid i=(v(zero)-v(vmid))*v(hold)/{vdd:g}/{HOLD_OHM:g}
* oscillator, its port loads ctrl
nosc ctrl band0 band1 band2 band3 band4 osc 0 flucap_vco_fit
.model flucap_vco_fit flucap_vco {model}
cwctrl ctrl 0 {WIRE_CTRL:.6g}
abr_osc [osc] [osc_d] bridge_osc
.model bridge_osc adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p
.ic v(pump)={osc.vmid:.5f} v(zero)={osc.vmid:.5f} v(ctrl)={osc.vmid:.5f} v(a)=0
.options method=trap
.tran {COLD_STEP_PS}p {COLD_STOP_US}u 0 {COLD_STEP_PS}p
.control
pre_osdi {runner.folder / 'flucap_vco.osdi'}
set num_threads=1
set filetype=binary
save v(locked) v(fail) v(hold) v(ctrl)
stop when v(locked) > {vdd / 2:g}
stop when v(fail) > {vdd / 2:g}
run
rusage all
write {name}.raw v(locked) v(fail) v(hold) v(ctrl)
.endc
.end
"""


def cold_start(runner, fitted, ratio, phase=0.0):
    rtl = ROOT / "rtl"
    if not (rtl / "flucap_ctrl.sv").is_file():
        raise BenchError("rtl/flucap_ctrl.sv is not in the tree, so the cold start cannot run")
    wrapper = runner.folder / "flucap_coldstart.sv"
    wrapper.write_text(COLD_WRAPPER)
    base, frac = mash.split_ratio(ratio)
    word = (base << 20) | frac
    # the controller's submodules come from rtl/ by module name
    done = subprocess.run(["iverilog", "-g2012", f"-I{rtl}", "-y", str(rtl), "-Y", ".sv",
                           "-o", str(runner.folder / "coldstart"), f"-Pflucap_coldstart.RATIO_WORD={word}",
                           str(wrapper), str(rtl / "flucap_ctrl.sv")],
                          capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"iverilog failed on the controller: {done.stderr.strip()[:400]}")
    name = f"cold_{ratio:.2f}".replace(".", "p")
    if phase:
        name += f"_phase{phase:.4f}".replace(".", "p")
    runner.run(name, cold_deck(runner, fitted, ratio, name, phase))
    vectors = rawfile.read(runner.folder / f"{name}.raw", ["time", "v(locked)", "v(fail)"])
    t = vectors["time"]
    locked = measure.crossings(t, vectors["v(locked)"], supply() / 2, "rising")
    failed = measure.crossings(t, vectors["v(fail)"], supply() / 2, "rising")
    if failed.size and (not locked.size or failed[0] < locked[0]):
        raise BenchError(f"{name}: calibration failed at {failed[0] * 1e6:.2f} us")
    if not locked.size:
        raise BenchError(f"{name}: no lock within {COLD_STOP_US} us")
    return (locked[0] - RESET_RELEASE_NS * 1e-9) * 1e6


def print_cold(runner, fitted):
    for ratio in COLD_TARGETS:
        lock = cold_start(runner, fitted, ratio)
        label = f"{ratio * F_REF / 1e9:.2f}".replace(".", "p")
        print(f"lock_{label}ghz_us = {lock:.3f}")
        print(f"lock_us = {lock:.3f}")


# --------------------------------------------------------------------------
# Ten transistor cycles against the model
# --------------------------------------------------------------------------

AGREE_SIGN = "early"            # fb 1 ns early, as in the loop bench
STEP_AFTER_NS = 6.0             # the step is placed on the first fb edge after this
SEQUENCE_PROBE_NS = 80          # long enough to see the modulator's sequence start


def loop_bench():
    sys.path.insert(0, str(ROOT / "benches"))
    import loop
    return loop


def sensed_top(folder):
    """The top level with a zero-volt source between the pump and the filter."""
    text = (ROOT / "cells" / "flucap.spice").read_text()
    text, renamed = re.subn(r"(?m)^\.subckt flucap\b", ".subckt flucap_sensed", text)
    lines, found = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == "xpump" and len(fields) > 5 and fields[5] == "pump":
            fields[5] = "pump_cp"
            lines += [" ".join(fields), "Vsense pump_cp pump 0"]
            found += 1
        else:
            lines.append(line)
    if renamed != 1 or found != 1:
        raise BenchError("cells/flucap.spice: top cell or its pump instance not found")
    path = folder / "flucap_sensed.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# The tank starts from its own common mode with a small kick. A start away
# from the common mode couples into ctrl through the varactors.
TANK_KICK = 0.08


PFD_STATE_FROM = 0.2e-9
PFD_STATE_TO = 0.5e-9


def pfd_clearing(time, current, fb, icp):
    """A reference edge ahead of the first fb edge when the PFD powers up in its down state.

    The pump's state is read from its current after the first 0.2 ns, where
    the start-up transient of the switch nodes has passed; a mean from time
    zero read 110 uA for a 253 uA down state on the extracted pump at ff.
    """
    time, current = np.asarray(time), np.asarray(current)
    if fb.size == 0:
        raise BenchError("no fb edge in the probe run")
    if fb[0] < PFD_STATE_FROM:
        raise BenchError("the first fb edge comes too soon to clear the PFD ahead of it")
    window = (time >= PFD_STATE_FROM) & (time <= min(PFD_STATE_TO, fb[0]))
    if not window.any():
        raise BenchError("no pump current before the first fb edge of the probe run")
    level = float(np.mean(current[window]))
    if level > icp / 2:
        raise BenchError("the PFD powers up in its up state, which no reference edge clears")
    if level < -icp / 2:
        return [0.1e-9]
    return []


# The PFD's flops are dynamic, and with ref and fb low at the operating point
# their storage nodes have no DC value. In the model run they rest near 1.1 V,
# which leaves the pump's dummy switches half on and its sink starved, so the
# first down pulse carried about 0.7 pC more than its 1 ns share. In the
# transistor loop the pump's dummy node starts near the supply and takes about
# 50 ns to return, so each aligned cycle before the step gave 38 to 46 fC of
# up charge. Both nodes start at the supply, the PFD's clear state, in both
# runs.
PFD_STORAGE = ("ref_q_b", "fb_q_b")


def cleared_pfd(runner, deck, top=""):
    netlist = runner.netlist.read_text()
    missing = [node for node in PFD_STORAGE if not re.search(rf"\b{node}\b", netlist)]
    anchor = f".ic v({top}pump)="
    if missing or deck.count(anchor) != 1:
        raise BenchError("deck: the PFD's storage nodes or the filter's initial condition not found")
    levels = " ".join(f"v({top}xpfd.{node})={supply():.4g}" for node in PFD_STORAGE)
    return deck.replace(anchor, f".ic {levels}\n{anchor}")


TRANSISTOR_PROBES = ["v(ref)", "v(xpll.fb)", "v(xpll.tank_p)", "v(xpll.tank_n)", "v(xpll.ctrl)",
                     "i(v.xpll.vsense)", "v(up)", "v(down)", "v(xpll.pfd_up)", "v(xpll.pfd_down)"] + \
                    [f"v(xpll.p{bit})" for bit in range(4)]


def transistor_deck(runner, setup, edges, stop):
    loop = loop_bench()
    loop.PRESET.update({"band": setup["band"], "trim": setup["trim"], "ctrl": setup["ctrl"]})
    blocks = set(loop.BLOCKS)
    probes = " ".join(TRANSISTOR_PROBES)
    return (
        f"flucap whole transistor loop from lock, pump current sensed\n"
        f".include {runner.header}\n.include {runner.netlist}\n"
        f".include {ROOT / 'cells' / 'divider.spice'}\n.include {sensed_top(runner.folder)}\n"
        + "vdd vdd 0 {vdd}\n" + reference_source(edges, stop) + "cref ref 0 5f\n"
        + loop.bridges()
        + loop.logic_drivers(blocks)
        + """
xpll ref enable hold trim0 trim1 trim2 trim3 band0 band1 band2 band3 band4
+ ratio_a0 ratio_a1 ratio_a2 ratio_a3 ratio_b0 ratio_b1 ratio_b2 ratio_b3 clk_mod ctrl_high ctrl_low up down
+ out_p out_n vdd 0 flucap_sensed
cout_p out_p 0 150f
cout_n out_n 0 150f
xrcv_ctrl_high ctrl_high 0 0 vdd vdd ctrl_high_buf sky130_fd_sc_hd__buf_1
xrcv_ctrl_low ctrl_low 0 0 vdd vdd ctrl_low_buf sky130_fd_sc_hd__buf_1
xrcv_up up 0 0 vdd vdd up_buf sky130_fd_sc_hd__buf_1
xrcv_down down 0 0 vdd vdd down_buf sky130_fd_sc_hd__buf_1
"""
        + f".ic v(xpll.pump)={setup['ctrl']:.5f} v(xpll.zero)={setup['ctrl']:.5f} v(xpll.ctrl)={setup['ctrl']:.5f}\n"
        + f".ic v(xpll.tank_p)={setup['tank_cm'] + TANK_KICK / 2:.4f} v(xpll.tank_n)={setup['tank_cm'] - TANK_KICK / 2:.4f}\n"
        + f"""
.options method=trap klu
.tran {STEP_PS}p {stop * 1e9:.3f}n 0 {STEP_PS}p
.control
set num_threads=1
set filetype=binary
save {probes}
run
rusage all
write {setup['name']}.raw {probes}
.endc
.end
"""
    )


def transistor_record(folder, name):
    vectors = rawfile.read(folder / f"{name}.raw")
    renamed = {key.replace("xpll.", ""): value for key, value in vectors.items()}
    for key in ("time", "v(ref)", "v(fb)", "v(tank_p)", "v(tank_n)", "v(ctrl)"):
        if key not in renamed:
            raise BenchError(f"{name}.raw: no vector {key}")
    current = [key for key in renamed if "vsense" in key]
    if len(current) != 1:
        raise BenchError(f"{name}.raw: no pump current vector")
    renamed["i(vsense)"] = renamed[current[0]]
    return renamed


def edges_and_counts(vectors, swing):
    t = vectors["time"]
    vdd = supply()
    ref = measure.crossings(t, vectors["v(ref)"], vdd / 2, "rising")
    fb = measure.crossings(t, vectors["v(fb)"], vdd / 2, "rising")
    counts = measure.counted_ratios(measure.clear_edges(t, swing, fb), fb)
    return ref, fb, counts


def sequence_offset(fb, counts, setup, step_edge):
    """fb edges from the modulator's first sample to the step's edge (negative if the step comes first)."""
    start = agree.sequence_start(counts, mash.ratio_sequence(setup["base"], setup["frac"], 64))
    return int(np.argmin(np.abs(fb - step_edge))) - start


def from_step(ref, edges):
    """Reference edges from the step's edge on."""
    kept = ref[ref > edges[-AGREE_CYCLES - 1] - T_REF / 4]
    if kept.size < AGREE_CYCLES + 1:
        raise BenchError(f"{kept.size} reference edges after the step, {AGREE_CYCLES + 1} needed")
    return kept


def pin_pulses(vectors, start):
    """Widest pulse after the step on the top's up and down pins and on the PFD outputs behind them."""
    widths = {}
    for side in ("up", "down"):
        for where, key in (("pin", f"v({side})"), ("pfd", f"v(pfd_{side})")):
            if key not in vectors:
                raise BenchError(f"transistor loop: no vector {key}")
            width = measure.widest_pulse(vectors["time"], vectors[key], supply() / 2, start)
            widths[f"{where}_{side}_widest_ps"] = width * 1e12
    widths["pin_pulse_difference_ps"] = max(abs(widths[f"pin_{side}_widest_ps"] - widths[f"pfd_{side}_widest_ps"])
                                            for side in ("up", "down"))
    return widths


def agreement(runner, fitted):
    setup = settle_setup(fitted, "agree_transistors", SETTLE_RATIO)
    loop = loop_bench()
    loop.compile_logic(runner.folder, set(loop.BLOCKS))
    sign = SIGNS[AGREE_SIGN]

    # transistor loop: a short run without reference finds the fb edges up to
    # the step, and the run itself shows where the modulator's sequence starts
    probe = dict(setup, name="agree_transistors_probe")
    runner.run(probe["name"], cleared_pfd(runner, transistor_deck(runner, probe, [], PROBE_NS * 1e-9), "xpll."))
    vectors = transistor_record(runner.folder, probe["name"])
    fb = measure.crossings(vectors["time"], vectors["v(fb)"], supply() / 2, "rising")
    later = fb[fb > STEP_AFTER_NS * 1e-9]
    if later.size == 0:
        raise BenchError(f"transistor loop: no fb edge between {STEP_AFTER_NS} and {PROBE_NS} ns")
    icp = fitted.pump.current(setup["trim"])
    clearing = pfd_clearing(vectors["time"], vectors["i(vsense)"], fb, icp)
    edges = clearing + step_edges(fb, later[0], sign, AGREE_CYCLES)
    stop = edges[-1] + T_REF
    runner.run(setup["name"], cleared_pfd(runner, transistor_deck(runner, setup, edges, stop), "xpll."))
    transistors = transistor_record(runner.folder, setup["name"])
    ref_t, fb_t, counts_t = edges_and_counts(transistors, transistors["v(tank_p)"] - transistors["v(tank_n)"])
    ref_t = from_step(ref_t, edges)
    record_t = agree.short_record(ref_t, fb_t, counts_t, setup["ratio"], T_REF, AGREE_CYCLES)
    offset = sequence_offset(fb_t, counts_t, setup, later[0])

    # ratios at p where the chain reads them, against the counts
    words = measure.sampled_words(transistors["time"], [transistors[f"v(p{bit})"] for bit in range(4)],
                                  fb_t, supply(), loop.P_READS)
    first = int(np.argmin(np.abs(fb_t - ref_t[0])))
    window = slice(first, first + AGREE_CYCLES)
    count_errors = agree.count_errors(counts_t[window], words[window])
    wrong, judged = agree.wrong_signs(record_t, transistors["time"], transistors["i(vsense)"], T_REF)
    pins = pin_pulses(transistors, ref_t[0] - T_REF / 4)

    # model: same band, ctrl, trim and step, on the same sample of the sequence
    compile_logic(runner.folder, "divmodel", "flucap_divmodel", ["flucap_divmodel.sv", "flucap_mash.sv"],
                  {"BASE": setup["base"], "FRAC": setup["frac"]})
    build_osdi(runner.folder)
    model_setup = dict(setup, name="agree_model_probe")
    runner.run(model_setup["name"],
               cleared_pfd(runner, behavioural_deck(runner, fitted, model_setup, [], SEQUENCE_PROBE_NS * 1e-9)))
    probe_m, _, fb_m, counts_m = loop_record(runner.folder, model_setup["name"])
    clearing_m = pfd_clearing(probe_m["time"], probe_m["i(vsense)"], fb_m, icp)
    start_m = agree.sequence_start(counts_m, mash.ratio_sequence(setup["base"], setup["frac"], 64))
    step_m = start_m + offset
    if not 0 <= step_m < fb_m.size:
        raise BenchError("model: the step's sample of the sequence lies outside the probe run")
    edges_m = clearing_m + step_edges(fb_m, fb_m[step_m], sign, AGREE_CYCLES)
    model_setup = dict(setup, name="agree_model")
    runner.run(model_setup["name"],
               cleared_pfd(runner, behavioural_deck(runner, fitted, model_setup, edges_m, edges_m[-1] + T_REF)))
    model, ref_m, fb_m, counts_m = loop_record(runner.folder, model_setup["name"])
    ref_m = from_step(ref_m, edges_m)
    record_m = agree.short_record(ref_m, fb_m, counts_m, setup["ratio"], T_REF, AGREE_CYCLES)

    span = AGREE_CYCLES * T_REF
    vctrl = agree.vctrl_error_pct((model["time"] - ref_m[0], model["v(ctrl)"]),
                                  (transistors["time"] - ref_t[0], transistors["v(ctrl)"]), 0.0, span)
    phase = agree.phase_error_pct(record_m.error, record_t.error, PHASE_STEP_NS * 1e-9)

    print(f"agree_band = {setup['band']}")
    print(f"agree_trim = {setup['trim']}")
    print(f"agree_ctrl_v = {setup['ctrl']:.4f}")
    print(f"agree_sequence_offset = {offset}")
    print(f"transistor_initial_ps = {record_t.raw[0] * 1e12:.1f}")
    print(f"model_initial_ps = {record_m.raw[0] * 1e12:.1f}")
    for k in range(AGREE_CYCLES + 1):
        print(f"cycle{k}_error_ps_transistors = {record_t.error[k] * 1e12:.1f}")
        print(f"cycle{k}_error_ps_model = {record_m.error[k] * 1e12:.1f}")
    for k in range(AGREE_CYCLES):
        print(f"cycle{k}_count = {counts_t[first + k]}")
        print(f"cycle{k}_word_ratio = {words[first + k] + 16}")
    print(f"pfd_cleared_transistors = {len(clearing)}")
    print(f"pfd_cleared_model = {len(clearing_m)}")
    print(f"sign_cycles_judged = {judged}")
    print(f"count_errors = {count_errors}")
    print(f"wrong_sign = {wrong}")
    print(f"vctrl_error_pct = {vctrl:.2f}")
    print(f"phase_error_pct = {phase:.2f}")
    for name, value in pins.items():
        print(f"{name} = {value:.1f}")


# --------------------------------------------------------------------------
# Noise budget
# --------------------------------------------------------------------------

# The specification judges jitter at the slow corner only, and the budget
# costs about ten minutes, so it runs there alone.
JITTER_CORNERS = ("ss",)


def print_jitter(runner):
    began = time.monotonic()
    result = budget.estimate(runner.header, runner.netlist, runner.folder / "budget", supply())
    print("random jitter estimate from simulated sensitivities and device noise, "
          f"{budget.F_LOW / 1e3:.0f} kHz to {budget.F_HIGH / 1e6:.0f} MHz at N = {budget.RATIO}")
    for name, value in result.figures.items():
        if not math.isfinite(value):
            raise BenchError(f"noise budget: {name} is not a number")
        if name.startswith("jitter"):
            print(f"{name} = {value:.6g}")
    runner.seconds["budget"] = time.monotonic() - began


# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

def environment(args):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"{', '.join(missing)} not set")
    header, netlist = (Path(os.environ[name]).resolve() for name in names)
    for path in (header, netlist):
        if not path.is_file():
            fail(f"{path}: no such file")
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("no run folder: set SIGNOFF_DIR or give --folder")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return Runner(folder, header, netlist)


def main():
    parser = argparse.ArgumentParser(description="flucap model: block fits, behavioural loop, agreement")
    parser.add_argument("--fit", action="store_true", help="block fits and the linear loop")
    parser.add_argument("--agree", action="store_true", help="ten transistor cycles against the model")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()
    runner = environment(args)

    began = time.monotonic()
    try:
        fitted = fit_blocks(runner, "fit" if args.fit else "agree" if args.agree else "model")
        print_fit(fitted)
        if args.fit:
            print_linear(linear_loops(fitted))
            return
        if args.agree:
            agreement(runner, fitted)
            return
        build_osdi(runner.folder)
        print_settle(runner, fitted)
        print_cold(runner, fitted)
        if os.environ.get("SIGNOFF_CORNER") in JITTER_CORNERS:
            print_jitter(runner)
    except (BenchError, fit.FitError, loopmodel.LoopError, measure.MeasureError, rawfile.RawFileError,
            budget.BudgetError) as error:
        fail(str(error))
    finally:
        benchenv.print_reversals(runner.reversals)
        for name, seconds in runner.seconds.items():
            print(f"{name}_s = {seconds:.1f}")
        print(f"run_s = {time.monotonic() - began:.1f}")


if __name__ == "__main__":
    main()
