#!/usr/bin/env python3
# ==========================================================================
# drift.py  drift of a fixed band over temperature and supply
# ==========================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from flucap import benchenv, drift, rawfile  # noqa: E402

# --------------------------------------------------------------------------
# Settings
# --------------------------------------------------------------------------

TARGETS_MHZ = (3900, 4000, 4100)
BANDS = 32
START_BAND = BANDS // 2
REACH_V = 0.4                   # matched control range, vmid +- REACH_V
TEMPS_C = (-40, 125)
SUPPLIES_V = (1.71, 1.89)

STEP_PS = 5                     # 50 steps an oscillator cycle
SETTLE = 10                     # cycles left out after the start kick
COUNT = 12                      # cycles counted
PERIOD_MAX_NS = 1 / 3.2         # slowest period the bank can reach
STOP_NS = (SETTLE + COUNT + 2) * PERIOD_MAX_NS
SWING_MIN = 0.2                 # V differential
START_CM = 0.70                 # tank common mode at the operating point
PROBES = ("v(tank_p)", "v(tank_n)", "v(ctrl)", "v(vmid)", "v(vdd)")

DECK = """\
drift of a fixed band, band {band}
.include "{header}"
.include "{netlist}"

vdd      vdd      0        {{vdd}}
xtie     0        0        vdd      vdd      high     low      sky130_fd_sc_hd__conb_1
xbufen   high     0        0        vdd      vdd      enable   sky130_fd_sc_hd__buf_2
{band_drivers}

xbias    enable   iref     ibias_cml ibias_cap ibias_buf itail vmid vdd 0 bias
xmiref   iref     iref     0        0        sky130_fd_pr__nfet_01v8 W=16 L=2   nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmicap   ibias_cap ibias_cap 0      0        sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58

vctrl    ctrl     0        {{vdd/2}}
xcoil    tank_p   tank_n   0        coil
xvco     tank_p   tank_n   ctrl     band0 band1 band2 band3 band4 itail vdd 0 vco
xcmlbuf  tank_p   tank_n   out_p    out_n    ibias_buf vdd     0        cmlbuf
cout_p   out_p    0        150f
cout_n   out_n    0        150f
xdiv     tank_p   tank_n   div_p    div_n    0        div_mod  0        ibias_cml vdd 0 div23cml

* The offset starts the coil near its running current, as in the vco bench.
* Each condition starts at its own running common mode, because the coupled
* varactor gates follow a common-mode step and return through their bias
* resistors over about 100 ns, which would read several MHz high.
.param start_cm = {start_cm}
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

# Each run sets its own temperature and supply, and its control voltage is
# either fixed or taken from that condition's vmid. A new start common mode
# needs the deck read again, which clears every alter.
RESTART = """\
alterparam start_cm = {start_cm:.4f}
reset
"""

RUN = """\
option temp={temp}
alter vdd dc={supply}
op
let vc = {ctrl}
alter vctrl dc = $&vc
tran {step}p {stop:.4f}n 0 {step}p
write {name}.raw {probes}
destroy all
"""


def fail(message):
    print(f"drift: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    try:
        return benchenv.signoff_files(("SIGNOFF_VDD", "SIGNOFF_TEMP"))
    except benchenv.SetupError as error:
        fail(str(error))


def band_drivers(band):
    lines = []
    for bit in range(5):
        level = "high" if (band >> bit) & 1 else "low"
        lines.append(f"xdrv_b{bit}  {level:<8} 0        0        vdd      vdd      band{bit}    sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

class Bench:
    def __init__(self):
        self.header, self.netlist, self.folder, self.supply, self.temp = environment()
        self.start_cm = {}

    def simulate(self, name, band, runs):
        """One deck for one band. runs holds (temp, supply, ctrl, offset):
        ctrl is a fixed voltage, or None for vmid + offset."""
        texts, level_cm = [], START_CM
        for index, (temp, supply, ctrl, offset) in enumerate(runs):
            start_cm = self.start_cm.get((temp, supply), START_CM)
            if start_cm != level_cm:
                texts.append(RESTART.format(start_cm=start_cm))
                level_cm = start_cm
            sign = "+" if offset >= 0 else "-"
            level = f"{ctrl:.5f}" if ctrl is not None else f"v(vmid) {sign} {abs(offset):.5f}"
            texts.append(RUN.format(temp=temp, supply=f"{supply:.4f}", ctrl=level, step=STEP_PS, stop=STOP_NS,
                                    name=f"{name}_{index}", probes=" ".join(PROBES)))
        deck = DECK.format(band=band, header=self.header, netlist=self.netlist, band_drivers=band_drivers(band),
                           start_cm=START_CM, probes=" ".join(PROBES), runs="".join(texts))
        try:
            benchenv.ngspice(self.folder, name, deck)
        except benchenv.SimulationError as error:
            fail(str(error))

        results = []
        for index, (temp, supply, ctrl, offset) in enumerate(runs):
            where = f"{name} run {index} (band {band}, {temp} C, {supply} V)"
            try:
                vectors = rawfile.read(self.folder / f"{name}_{index}.raw", ["time", *PROBES])
            except rawfile.RawFileError as error:
                fail(f"{where}: {error}")
            v_supply, v_mid, v_ctrl = (float(vectors[probe][0]) for probe in ("v(vdd)", "v(vmid)", "v(ctrl)"))
            wanted = ctrl if ctrl is not None else v_mid + offset
            if abs(v_supply - supply) > 1e-3 or abs(v_ctrl - wanted) > 5e-3:
                fail(f"{where}: supply {v_supply:.3f} V and ctrl {v_ctrl:.3f} V, "
                     f"{supply:.3f} V and {wanted:.3f} V set")
            if not 0.3 * supply < v_mid < 0.7 * supply:
                fail(f"{where}: vmid {v_mid:.3f} V out of range")
            try:
                frequency = drift.tone(vectors["time"], vectors["v(tank_p)"] - vectors["v(tank_n)"],
                                       SETTLE, COUNT, SWING_MIN)
                level = drift.common_mode(vectors["time"], vectors["v(tank_p)"], vectors["v(tank_n)"],
                                          SETTLE, COUNT)
            except drift.DriftError as error:
                fail(f"{where}: {error}")
            results.append((frequency / 1e6, v_mid, v_ctrl, level))
        return results


# --------------------------------------------------------------------------
# Calibration and drift
# --------------------------------------------------------------------------

def main():
    bench = Bench()
    home = (bench.temp, bench.supply)
    others = [(temp, supply) for temp in TEMPS_C for supply in SUPPLIES_V
              if abs(temp - home[0]) > 0.5 or abs(supply - home[1]) > 1e-3]

    # running common mode of each condition, from one band at vmid
    conditions = [home] + others
    survey = bench.simulate("survey", START_BAND, [(*condition, None, 0.0) for condition in conditions])
    for condition, result in zip(conditions, survey):
        bench.start_cm[condition] = result[3]

    # band search at mid control, as the calibration runs it
    def at_mid(band):
        ((frequency, _, _, _),) = bench.simulate(f"search_{band:02d}", band, [(*home, None, 0.0)])
        return frequency

    try:
        serving, heard = drift.serving_bands(at_mid, TARGETS_MHZ, BANDS, START_BAND)
    except drift.DriftError as error:
        fail(f"band search: {error}")

    # lock point at calibration, then the band at fixed ctrl and at the
    # range ends of every other condition
    moves, margins, worst_at = [], [], []
    for target, item in zip(TARGETS_MHZ, serving):
        band = item.band
        (f_low, v_mid, _, _), (f_high, _, _, _) = bench.simulate(
            f"range_{target}", band, [(*home, None, -REACH_V), (*home, None, REACH_V)])
        try:
            ctrl = drift.lock_control(target, v_mid, REACH_V, f_low, heard[band], f_high)
        except drift.DriftError as error:
            fail(f"band {band} at calibration: {error}")

        runs = [(*home, ctrl, 0.0)]
        for condition in others:
            runs += [(*condition, ctrl, 0.0), (*condition, None, -REACH_V), (*condition, None, REACH_V)]
        results = bench.simulate(f"drift_{target}", band, runs)
        f_lock = results[0][0]
        fixed = [results[1 + 3 * index][0] for index in range(len(others))]
        lows = [f_low] + [results[2 + 3 * index][0] for index in range(len(others))]
        highs = [f_high] + [results[3 + 3 * index][0] for index in range(len(others))]
        try:
            move, _ = drift.worst_drift(f_lock, fixed)
            margin, index = drift.hold_margin(target, lows, highs, miss=item.miss)
        except drift.DriftError as error:
            fail(f"band {band} for {target} MHz: {error}")

        if item.miss > 0:
            print(f"drift: {target} MHz lies {item.miss:.1f} MHz outside the bank at mid control", file=sys.stderr)
        for condition, f_fixed, low, high in zip(conditions, [f_lock] + fixed, lows, highs):
            print(f"# band {band:2d}  {condition[0]:5.0f} C  {condition[1]:.2f} V  fixed {f_fixed:8.2f}  "
                  f"range {low:8.2f} to {high:8.2f} MHz")
        print(f"band_{target} = {band}")
        print(f"ctrl_{target}_v = {ctrl:.4f}")
        print(f"lock_{target}_mhz = {f_lock:.2f}")
        print(f"reach_down_{target}_mhz = {target - f_low:.2f}")
        print(f"reach_up_{target}_mhz = {f_high - target:.2f}")
        print(f"drift_{target}_mhz = {move:.2f}")
        print(f"margin_{target}_mhz = {margin:.2f}")
        moves.append(move)
        margins.append(margin)
        worst_at.append(conditions[index])

    try:
        move, _ = drift.worst_drift(0.0, moves)
        margin, index = drift.lowest(margins)
    except drift.DriftError as error:
        fail(str(error))
    print(f"drift_mhz = {abs(move):.2f}")
    print(f"margin_mhz = {margin:.2f}")
    print(f"margin_temp_c = {worst_at[index][0]:g}")
    print(f"margin_vdd_v = {worst_at[index][1]:g}")


if __name__ == "__main__":
    main()
