#!/usr/bin/env python3
# ==========================================================================
# ctrlmon.py  window comparator thresholds, spread, response and current
# ==========================================================================

import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from flucap import benchenv, rawfile  # noqa: E402
from flucap import ctrlmon as window  # noqa: E402

# --------------------------------------------------------------------------
# Settings
# --------------------------------------------------------------------------

OFFSET_V = 0.42                 # window half-width about vmid
VMID_SHIFT_V = 0.05
SEEDS = range(1, 11)
OVERDRIVE_V = 0.05

POWER_US = 1.0                  # supply ramp, so the reference starts by itself
QUIET_US = (6.0, 8.0)           # ctrl at vmid, current averaged here

# The reference line takes up to 4.5 us to charge after the supply ramp, and
# both outputs may pulse meanwhile, so every measurement starts after it.
RAMP_FROM_V = 0.34              # ramps run from vmid +- RAMP_FROM_V
RAMP_TO_V = 0.50                # to vmid +- RAMP_TO_V and back
RAMP_US = 16.0                  # each way, 10 mV/us
JUMP_US = 0.5
WINDOW_STEP_NS = 20

CLOCK_NS = 6.4                  # clk_ref, 156.25 MHz
CLOCK_EDGE_PS = 100
CLOCK_OHM = 200                 # about a buf_1 output
CTRL_OHM = 4000                 # the filter's zero resistor
VMID_OHM = 1000                 # the bias cell's vmid buffer
STEP_AT_US = (8.0, 8.6, 9.2, 9.8)
STEP_EDGE_NS = 2
RESPONSE_STOP_US = 10.4
RESPONSE_STEP_PS = 100

PROBES = ("v(ctrl)", "v(vmid)", "v(above)", "v(below)", "v(q_above)", "v(q_below)", "i(vsense)")

DECK = """\
ctrlmon {title}
.include "{header}"
.include "{netlist}"

vdd      vdd      0        PWL(0 0 {power}u {vdd:.4f})
vsense   vdd      vcell    0
vlogic   vlogic   0        {vdd:.4f}

* vmid through the bias cell's buffer impedance and hold capacitor
vmid_src vmid_src 0        {vmid:.5f}
rmid     vmid_src vmid     {vmid_ohm}
cmid     vmid     0        3.2p

* ctrl through the filter's zero resistor
vctrl    ctrl_src 0        PWL({ctrl_pwl})
rctrl    ctrl_src ctrl     {ctrl_ohm}
cwire    ctrl     0        20f

xmon     ctrl     vmid     above    below    vcell    0        ctrlmon

* The outputs reach the logic through kit flops on clk_ref.
vclk     clk_src  0        {clock}
rclk     clk_src  clk      {clock_ohm}
xfa      clk      above    0        0        vlogic   vlogic   q_above  sky130_fd_sc_hd__dfxtp_1
xfb      clk      below    0        0        vlogic   vlogic   q_below  sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
set filetype=binary
save {probes}
tran {step} {stop}u 0 {max_step}
write {name}.raw {probes}
.endc
.end
"""


def fail(message):
    print(f"ctrlmon: {message}", file=sys.stderr)
    sys.exit(1)


def pwl(points):
    return " ".join(f"{when * 1e-6:.6e} {level:.5f}" for when, level in points)


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

class Bench:
    def __init__(self):
        try:
            self.header, self.netlist, self.folder, self.supply = benchenv.signoff_files(("SIGNOFF_VDD",))
        except benchenv.SetupError as error:
            fail(str(error))
        self.vmid = self.supply / 2

    def mismatch_header(self, seed):
        """The corner's header with the kit's mismatch on and a fixed seed."""
        text = self.header.read_text()
        text, switched = re.subn(r"(?m)^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=1", text)
        text, seeded = re.subn(r"(?m)^(\.options?\b.*?\bseed\s*=\s*)\d+", rf"\g<1>{seed}", text)
        if switched != 1 or seeded != 1:
            fail(f"{self.header}: no single MC_MM_SWITCH parameter and seed option to set")
        path = self.folder / f"header_seed{seed:02d}.spice"
        path.write_text(text)
        return path

    def simulate(self, name, ctrl_points, stop_us, vmid, clocked, header=None):
        if clocked:
            half = CLOCK_NS / 2 - CLOCK_EDGE_PS / 1000
            clock = f"PULSE(0 {self.supply:.4f} 1n {CLOCK_EDGE_PS}p {CLOCK_EDGE_PS}p {half:.4f}n {CLOCK_NS}n)"
            step, max_step = "10p", f"{RESPONSE_STEP_PS}p"
        else:
            clock = "0"
            step, max_step = "1n", f"{WINDOW_STEP_NS}n"
        deck = DECK.format(title=name, header=header or self.header, netlist=self.netlist, power=POWER_US,
                           vdd=self.supply, vmid=vmid, vmid_ohm=VMID_OHM, ctrl_pwl=pwl(ctrl_points),
                           ctrl_ohm=CTRL_OHM, clock=clock, clock_ohm=CLOCK_OHM, probes=" ".join(PROBES),
                           step=step, stop=stop_us, max_step=max_step, name=name)
        try:
            benchenv.ngspice(self.folder, name, deck)
        except benchenv.SimulationError as error:
            fail(str(error))
        try:
            vectors = rawfile.read(self.folder / f"{name}.raw", ["time", *PROBES])
        except rawfile.RawFileError as error:
            fail(f"{name}: {error}")
        return {
            "time": vectors["time"], "ctrl": vectors["v(ctrl)"], "vmid": vectors["v(vmid)"],
            "above": vectors["v(above)"], "below": vectors["v(below)"],
            "q_above": vectors["v(q_above)"], "q_below": vectors["v(q_below)"],
            "current": vectors["i(vsense)"],
        }

    # ramps up through the upper threshold and back, then down through the lower one and back
    def window(self, name, vmid, header=None):
        start = QUIET_US[1]
        points = [(0, vmid), (start, vmid)]
        at = start + JUMP_US
        points.append((at, vmid + RAMP_FROM_V))
        high_span = (at * 1e-6, (at + 2 * RAMP_US) * 1e-6)
        at += RAMP_US
        points.append((at, vmid + RAMP_TO_V))
        at += RAMP_US
        points.append((at, vmid + RAMP_FROM_V))
        at += JUMP_US
        points.append((at, vmid - RAMP_FROM_V))
        low_span = (at * 1e-6, (at + 2 * RAMP_US) * 1e-6)
        at += RAMP_US
        points.append((at, vmid - RAMP_TO_V))
        at += RAMP_US
        points.append((at, vmid - RAMP_FROM_V))
        at += JUMP_US
        points.append((at, vmid))
        stop = at + 0.5

        record = self.simulate(name, points, stop, vmid, clocked=False, header=header)
        try:
            levels = window.window_thresholds(record, self.supply, high_span, low_span)
        except window.CtrlmonError as error:
            fail(f"{name}: {error}")
        quiet = (record["time"] >= QUIET_US[0] * 1e-6) & (record["time"] <= QUIET_US[1] * 1e-6)
        levels["vmid"] = float(np.mean(record["vmid"][quiet]))
        levels["current"] = float(np.mean(record["current"][quiet]))
        return levels

    # ctrl stepped from vmid to OVERDRIVE_V past each threshold and back, flops clocked
    def response(self, high, low):
        vmid, edge = self.vmid, STEP_EDGE_NS * 1e-3
        points = [(0, vmid)]
        for at, level in zip(STEP_AT_US, (high + OVERDRIVE_V, vmid, low - OVERDRIVE_V, vmid)):
            previous = points[-1][1]
            points += [(at, previous), (at + edge, level)]
        record = self.simulate("response", points, RESPONSE_STOP_US, vmid, clocked=True)
        first, second, third, fourth = (at * 1e-6 for at in STEP_AT_US)
        try:
            high_ns = window.response(record["time"], record["ctrl"], record["above"], high, self.supply,
                                      "rising", first, second) * 1e9
            low_ns = window.response(record["time"], record["ctrl"], record["below"], low, self.supply,
                                     "falling", third, fourth) * 1e9
            errors = sum(window.follow_errors(record["time"], record[output], record[flop], self.supply,
                                              CLOCK_NS * 1e-9, QUIET_US[0] * 1e-6)
                         for output, flop in (("above", "q_above"), ("below", "q_below")))
        except window.CtrlmonError as error:
            fail(f"response: {error}")
        return high_ns, low_ns, errors


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def main():
    bench = Bench()

    nominal = bench.window("window", bench.vmid)
    shifted = bench.window("shifted", bench.vmid + VMID_SHIFT_V)
    seeds = [bench.window(f"seed{seed:02d}", bench.vmid, bench.mismatch_header(seed)) for seed in SEEDS]
    high_ns, low_ns, follow = bench.response(nominal["high"], nominal["low"])

    try:
        sigma_high = window.spread([levels["high"] for levels in seeds])
        sigma_low = window.spread([levels["low"] for levels in seeds])
    except window.CtrlmonError as error:
        fail(f"mismatch seeds: {error}")
    vmid = nominal["vmid"]
    seed_high = [levels["high"] - levels["vmid"] - OFFSET_V for levels in seeds]
    seed_low = [levels["low"] - levels["vmid"] + OFFSET_V for levels in seeds]

    figures = {
        "vmid_v": vmid,
        "high_threshold_v": nominal["high"],
        "low_threshold_v": nominal["low"],
        "high_offset_mv": (nominal["high"] - vmid) * 1e3,
        "low_offset_mv": (nominal["low"] - vmid) * 1e3,
        "high_error_mv": (nominal["high"] - vmid - OFFSET_V) * 1e3,
        "low_error_mv": (nominal["low"] - vmid + OFFSET_V) * 1e3,
        "high_hysteresis_mv": nominal["high_hysteresis"] * 1e3,
        "low_hysteresis_mv": nominal["low_hysteresis"] * 1e3,
        "hysteresis_mv": min(nominal["high_hysteresis"], nominal["low_hysteresis"]) * 1e3,
        "high_shift_mv": (shifted["high"] - nominal["high"]) * 1e3,
        "low_shift_mv": (shifted["low"] - nominal["low"]) * 1e3,
        "vmid_shift_mv": (shifted["vmid"] - vmid) * 1e3,
        "sigma_high_mv": sigma_high * 1e3,
        "sigma_low_mv": sigma_low * 1e3,
        "seed_high_error_max_mv": max(seed_high, key=abs) * 1e3,
        "seed_low_error_max_mv": max(seed_low, key=abs) * 1e3,
        "response_high_ns": high_ns,
        "response_low_ns": low_ns,
        "response_ns": max(high_ns, low_ns),
        "supply_ua": nominal["current"] * 1e6,
        "follow_errors": follow,
        "cpu_s": child_cpu(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if follow:
        fail(f"{follow} output edges not repeated by the kit flops")


if __name__ == "__main__":
    main()
