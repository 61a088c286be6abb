#!/usr/bin/env python3
# ==========================================================================
# offset.py  static phase offset of pfd, pump, filter and multiplier
# ==========================================================================

import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from flucap import benchenv, measure, offset, rawfile  # noqa: E402

# --------------------------------------------------------------------------
# Settings
# --------------------------------------------------------------------------

PERIOD_NS = 6.4
EDGE_PS = 50
SOURCE_OHM = 50
FIRST_EDGE_NS = 10.0
START_CYCLES = 10               # the pump's start
SETTLE_CYCLES = 6               # after the change of offset
MEASURE_CYCLES = 10             # a window, at least one time constant of the filter's settling
# The detector's gain bends at zero offset, where the longer pulse changes
# from down to up, so one segment sits there and one on either side.
OFFSETS_PS = (-60, 0, 60)       # fb edge after the ref edge, one segment each
FIT_RMS_PS = 0.5                # the settling fit's residual, as offset
FIT_RMS_SHARE = 0.002           # or this share of the offset, if larger
STEP_PS = 10
LEAD_NS = 1.0                   # cycles start this long before each ref edge
VCO_PORT_PF = 1.2               # oscillator control port at mid range

PROBES = ("i(vprobe)", "v(zero)", "v(ctrl)", "v(ref)", "v(fb)", "v(vmid)")

DECK = """\
{title}
.include "{header}"
.include "{netlist}"

vdd      vdd      0        {{vdd}}

* controls through kit buffers: enable high, trim code 8, hold low
xtie     0        0        vdd      vdd      high     low      sky130_fd_sc_hd__conb_1
xdrv_en  high     0        0        vdd      vdd      enable   sky130_fd_sc_hd__buf_1
xdrv_t0  low      0        0        vdd      vdd      trim0    sky130_fd_sc_hd__buf_1
xdrv_t1  low      0        0        vdd      vdd      trim1    sky130_fd_sc_hd__buf_1
xdrv_t2  low      0        0        vdd      vdd      trim2    sky130_fd_sc_hd__buf_1
xdrv_t3  high     0        0        vdd      vdd      trim3    sky130_fd_sc_hd__buf_1
xdrv_h   low      0        0        vdd      vdd      hold     sky130_fd_sc_hd__buf_1

* reference and feedback edges
vref     ref_src  0        pulse(0 {{vdd}} {first}n {edge}p {edge}p {width}n {period}n)
rref     ref_src  ref      {source}
vfb      fb_src   0        pwl(
+ {fb_points})
rfb      fb_src   fb       {source}

* blocks
xbias    enable   iref     ibias_cml ibias_cap ibias_buf itail vmid vdd 0 bias
xpfd     ref      fb       up       up_b     down     down_b   vdd      0        pfd
xcp      up       up_b     down     down_b   pump_cp  vmid     hold     trim0 trim1 trim2 trim3 iref vdd 0 chargepump
""" + benchenv.lock_taps() + """vprobe   pump_cp  pump     0
xfilter  pump     zero     ctrl     0        filter
xcapmult zero     vmid     hold     ibias_cap vdd     0        capmult

* The control port of the oscillator loads ctrl. It only shapes the ripple,
* and a running oscillator would cost 50 steps every 250 ps.
cvco     ctrl     0        {port}p

* The PFD's dynamic storage nodes have no DC value with ref and fb low, so
* they start at the supply, the PFD's clear state.
.ic v(xpfd.ref_q_b)={{vdd}} v(xpfd.fb_q_b)={{vdd}}

* The loop nodes start at mid supply with hold already low. A release of
* hold inside the run switches the multiplier's bias filter, whose settling
* outlasts the measured windows at the fast corner.
.ic v(pump)={{vdd/2}} v(zero)={{vdd/2}} v(ctrl)={{vdd/2}}

.control
set num_threads=1
set filetype=binary
save {probes}
tran {step}p {stop}n 0 {step}p
write {name}.raw {probes}
.endc
.end
"""

def fail(message):
    print(f"offset: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    try:
        return benchenv.signoff_files(("SIGNOFF_VDD",))
    except benchenv.SetupError as error:
        fail(str(error))


def segments():
    """First ref edge of each measured window, and the offset of every cycle."""
    offsets, windows = [], []
    for index, tau in enumerate(OFFSETS_PS):
        settle = START_CYCLES if index == 0 else SETTLE_CYCLES
        offsets += [tau] * (settle + MEASURE_CYCLES)
        windows.append(len(offsets) - MEASURE_CYCLES)
    return offsets + [OFFSETS_PS[-1]], windows


def fb_points(supply):
    """fb edges that follow each ref edge by the offset of their cycle."""
    offsets, _ = segments()
    points = ["0 0"]
    for cycle, tau in enumerate(offsets):
        rise = FIRST_EDGE_NS + cycle * PERIOD_NS + tau / 1000
        fall = rise + PERIOD_NS / 2 - EDGE_PS / 1000
        for t, level in ((rise, 0), (rise + EDGE_PS / 1000, supply), (fall, supply), (fall + EDGE_PS / 1000, 0)):
            points.append(f"{t:.4f}n {level:g}")
    lines = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return "\n+ ".join(lines)


def deck(header, netlist, supply):
    text = netlist.read_text(errors="replace")
    if not all(re.search(rf"\b{node}\b", text) for node in ("ref_q_b", "fb_q_b")):
        fail("the PFD's storage nodes ref_q_b and fb_q_b are not in the netlist")
    offsets, _ = segments()
    stop = FIRST_EDGE_NS + len(offsets) * PERIOD_NS
    return DECK.format(
        title="static phase offset, pfd, chargepump, filter and capmult in lock", name="offset",
        header=header, netlist=netlist, first=FIRST_EDGE_NS,
        edge=EDGE_PS, width=f"{PERIOD_NS / 2 - EDGE_PS / 1000:.3f}", period=PERIOD_NS,
        source=SOURCE_OHM, port=VCO_PORT_PF, probes=" ".join(PROBES), fb_points=fb_points(supply),
        step=STEP_PS, stop=f"{stop:.1f}")


def simulate(folder, text):
    try:
        benchenv.ngspice(folder, "offset", text)
    except benchenv.SimulationError as error:
        fail(str(error))


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def measure_runs(folder, supply):
    try:
        vectors = rawfile.read(folder / "offset.raw", ["time", *PROBES])
    except rawfile.RawFileError as error:
        fail(str(error))
    t = vectors["time"]
    offsets, windows = segments()
    try:
        ref = measure.crossings(t, vectors["v(ref)"], supply / 2, "rising")
        fb = measure.crossings(t, vectors["v(fb)"], supply / 2, "rising")
        if ref.size < len(offsets):
            fail(f"{ref.size} ref edges, {len(offsets)} expected")
        runs, settling = offset.measure_settled(t, vectors["i(vprobe)"], vectors["v(zero)"], ref, fb, windows,
                                                MEASURE_CYCLES, LEAD_NS * 1e-9, PERIOD_NS * 1e-9)
    except (measure.MeasureError, offset.OffsetError) as error:
        fail(str(error))
    return runs, settling, vectors


def main():
    header, netlist, folder, supply = environment()
    began = time.monotonic()
    simulate(folder, deck(header, netlist, supply))
    seconds = time.monotonic() - began

    runs, settling, vectors = measure_runs(folder, supply)
    try:
        result = offset.static_offset(runs)
    except offset.OffsetError as error:
        fail(str(error))
    fit_rms = settling.rms * result.capacitance / result.pump_current
    allowance = offset.fit_allowance(result.offset * 1e12, FIT_RMS_PS, FIT_RMS_SHARE)
    if not fit_rms * 1e12 <= allowance:
        fail(f"the settling fit leaves {fit_rms * 1e12:.3g} ps rms, more than {allowance:.3g} ps")

    window = vectors["time"] > vectors["time"][-1] - MEASURE_CYCLES * PERIOD_NS * 1e-9
    figures = {
        "phase_error_ps":       abs(result.offset) * 1e12,
        "phase_offset_ps":      result.offset * 1e12,
        "pump_current_ua":      result.pump_current * 1e6,
        "dc_charge_fc":         result.dc_charge * 1e15,
        "dc_current_ua":        result.dc_charge / (PERIOD_NS * 1e-9) * 1e6,
        "filter_pf":            result.capacitance * 1e12,
        "ctrl_v":               float(vectors["v(ctrl)"][window].mean()),
        "vmid_v":               float(vectors["v(vmid)"][window].mean()),
        "settle_ratio":         settling.ratio,
        "fit_rms_ps":           fit_rms * 1e12,
        "sim_s":                seconds,
    }
    for index, (run, net) in enumerate(zip(runs, result.net_charges)):
        figures[f"net_charge_fc_{index}"] = net * 1e15
        figures[f"run_offset_ps_{index}"] = run.offset * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
