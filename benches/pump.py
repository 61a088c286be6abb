#!/usr/bin/env python3
# ==========================================================================
# pump.py  pfd and charge pump figures at one corner
# ==========================================================================

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from flucap import benchenv  # noqa: E402

# ngspice expands $PDK_ROOT when it reads the deck
PDK = Path("$PDK_ROOT") / "sky130A"
KIT_CELLS = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CELL_NAMES = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__conb_1"]
CELLS = ["pfd", "chargepump", "bias", "filter"]

SWING = 0.4                     # matched control range about vmid
HOLD_PROBE = 0.8                # output below vmid for the hold path figure
CODES = range(16)

# --------------------------------------------------------------------------
# Shared circuit pieces
# --------------------------------------------------------------------------

SUPPLY = """
vdd      vdd      0        {vdd}
ven      en_src   0        {vdd}
xdrv_en  en_src   0 0 vdd vdd enable sky130_fd_sc_hd__buf_1

* trim and hold, as the logic drives them
vtrim0   trim0_src 0       {vdd*(floor(code/1) - 2*floor(code/2))}
vtrim1   trim1_src 0       {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2   trim2_src 0       {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim3   trim3_src 0       {vdd*(floor(code/8) - 2*floor(code/16))}
xdrv_t0  trim0_src 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xdrv_t1  trim1_src 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xdrv_t2  trim2_src 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xdrv_t3  trim3_src 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
"""

# --------------------------------------------------------------------------
# Static deck: currents, trim, idle and hold leakage
# --------------------------------------------------------------------------

STATIC_CIRCUIT = """
.param code     = 8
.param vout     = {vdd/2}
.param hold     = 0
.param up_a     = 1
.param down_b   = 1
""" + SUPPLY + """
vhold    hold_src 0        {hold*vdd}
xdrv_h   hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_1

* Pump a has up held and pump b down held. Each takes its 25 uA from a bias
* cell of its own, and vmid comes from the first. The switch inputs come from
* kit buffers, so up_a = 0 and down_b = 0 leave both pumps idle.
xbias_a  enable   iref_a   cml_a    cap_a    buf_a    tail_a   vmid   vdd 0 bias
xbias_b  enable   iref_b   cml_b    cap_b    buf_b    tail_b   vmid_b vdd 0 bias

vup_a    up_a_src  0       {up_a*vdd}
vupb_a   upb_a_src 0       {(1-up_a)*vdd}
vdown_b  dn_b_src  0       {down_b*vdd}
vdownb_b dnb_b_src 0       {(1-down_b)*vdd}
xdrv_ua  up_a_src  0 0 vdd vdd up_a   sky130_fd_sc_hd__buf_1
xdrv_uba upb_a_src 0 0 vdd vdd upb_a  sky130_fd_sc_hd__buf_1
xdrv_db  dn_b_src  0 0 vdd vdd dn_b   sky130_fd_sc_hd__buf_1
xdrv_dbb dnb_b_src 0 0 vdd vdd dnb_b  sky130_fd_sc_hd__buf_1
xtie     0 0 vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1

xpump_a  up_a upb_a tie_lo tie_hi out_a vmid hold trim0 trim1 trim2 trim3 iref_a vdd 0 chargepump
xpump_b  tie_lo tie_hi dn_b dnb_b out_b vmid hold trim0 trim1 trim2 trim3 iref_b vdd 0 chargepump

* The outputs are forced from ground. Every level is a number read from an
* earlier operating point, because a source riding on vmid let the solver
* find a second operating point with vmid below ground.
vout_a   out_a    0        {vout}
vout_b   out_b    0        {vout}
"""


LEVELS = (("low", -SWING), ("mid", 0.0), ("high", SWING))


def at_level(name):
    return [f"alterparam vout = $out_{name}", "reset", "op"]


def static_control():
    lines = [
        ".control",
        "set num_threads=1",
        "",
        "* output levels from vmid, code 8",
        "op",
        "let vmid_v = v(vmid)",
        "print vmid_v",
    ]
    for side, offset in LEVELS:
        lines += [f"let level_{side} = vmid_v + {offset}", f"set out_{side} = \"$&level_{side}\""]
    lines += [
        "let level_ohm = vmid_v + 0.1",
        "set out_ohm = \"$&level_ohm\"",
        f"let level_probe = vmid_v - {HOLD_PROBE}",
        "set out_probe = \"$&level_probe\"",
        "set out_ground = 0",
        "let level_supply = vdd_cs",
        "set out_supply = \"$&level_supply\"",
        "",
        "* pump current against output voltage, code 8",
    ]
    for side, _ in LEVELS:
        tag = "" if side == "mid" else f"_{side}"
        lines += [
            *at_level(side),
            f"let icp_up{tag}_ua   = i(vout_a)*1e6",
            f"let icp_down{tag}_ua = -i(vout_b)*1e6",
            f"print icp_up{tag}_ua icp_down{tag}_ua",
            f"set up_{side} = \"$&icp_up{tag}_ua\"",
            f"set down_{side} = \"$&icp_down{tag}_ua\"",
        ]
    lines += [
        "compose icp_up values $up_low $up_mid $up_high",
        "compose icp_dn values $down_low $down_mid $down_high",
        "if vecmin(icp_up) < 50 or vecmin(icp_dn) < 50",
        "  echo \"ERROR: pump current below 50 uA, the pump is not working\"",
        "  quit 1",
        "end",
        "let mismatch = 200*abs(icp_up - icp_dn)/(icp_up + icp_dn)",
        "let match_pct = vecmax(mismatch)",
        "print match_pct",
        "",
        "* trim codes at vmid",
        "alterparam vout = $out_mid",
    ]
    for code in CODES:
        lines += [
            f"alterparam code = {code}",
            "reset",
            "op",
            f"let icp_code{code}_ua    = (i(vout_a) - i(vout_b))*1e6/2",
            f"let match_code{code}_pct = 200*abs(i(vout_a) + i(vout_b))/(i(vout_a) - i(vout_b))",
            f"print icp_code{code}_ua match_code{code}_pct",
        ]
    lines += ["alterparam code = 8", "", "* output current of an idle pump",
              "alterparam up_a = 0", "alterparam down_b = 0"]
    for side, _ in LEVELS:
        lines += [
            *at_level(side),
            f"let leak_idle_{side}_na = i(vout_a)*1e9",
            f"print leak_idle_{side}_na",
        ]
    lines += [
        "",
        "* Under hold the output also draws from vmid through the hold switch, so",
        "* the off-centre figures hold that current as well.",
        "alterparam hold = 1",
        "alterparam up_a = 1",
        "alterparam down_b = 1",
    ]
    for side, _ in LEVELS:
        lines += [
            *at_level(side),
            f"let leak_hold_up_{side}_na   = i(vout_a)*1e9",
            f"let leak_hold_down_{side}_na = i(vout_b)*1e9",
            f"print leak_hold_up_{side}_na leak_hold_down_{side}_na",
        ]
    lines += [
        *at_level("ohm"),
        "let hold_kohm = 1e-3*abs(v(out_a) - v(vmid))/abs(i(vout_a))",
        "print hold_kohm",
        "",
        "* hold switch current with the filter at either rail and near the low one",
        *at_level("ground"),
        "let hold_low_ua = 1e6*abs(i(vout_a))",
        "let vmid_ground_v = v(vmid)",
        "print hold_low_ua vmid_ground_v",
        "set hold_low = \"$&hold_low_ua\"",
        *at_level("probe"),
        "let hold_probe_ua = 1e6*abs(i(vout_a))",
        "print hold_probe_ua",
        *at_level("supply"),
        "let hold_high_ua = 1e6*abs(i(vout_a))",
        "let vmid_supply_v = v(vmid)",
        "print hold_high_ua vmid_supply_v",
        "let hold_peak_ua = hold_high_ua",
        "if $hold_low > hold_peak_ua",
        "  let hold_peak_ua = $hold_low",
        "end",
        "print hold_peak_ua",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Edge deck: pfd into the pump into the filter
# --------------------------------------------------------------------------

EDGE_CIRCUIT = """
.param code     = 8
.param skew     = 0
.param release  = 0
.param period   = 6.4n
.param edge     = 50p
""" + SUPPLY + """
* Hold is high from the start when release is set and falls at 10 ns.
vhold    hold_src 0        pwl(0 {release*vdd} 10n {release*vdd} 10.05n 0)
xdrv_h   hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_1

xbias    enable   iref_out ibias_cml ibias_cap ibias_buf itail vmid vdd 0 bias
viref    iref_out iref     0

* Both clocks leave 50 ohm sources through equal kit buffers. With release
* set they give one edge pair, which clears the pfd, and then stay low.
vref     ref_src  0        pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period*(1+1000*release)})
vfb      fb_src   0        pulse(0 {vdd} {1n+skew} {edge} {edge} {period/2-edge} {period*(1+1000*release)})
rref     ref_src  ref_in   50
rfb      fb_src   fb_in    50
xclk_ref ref_in   0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xclk_fb  fb_in    0 0 vdd vdd fb  sky130_fd_sc_hd__buf_2

xpfd     ref fb up up_b down down_b vdd 0 pfd
xpump    up up_b down down_b pump vmid hold trim0 trim1 trim2 trim3 iref vdd 0 chargepump
""" + benchenv.lock_taps() + """

* The multiplier stands in as its 160 pF and the oscillator as its 1.23 pF
* control port.
vcharge  pump     filt     0
xfilter  filt     zero     ctrl     0 filter
czero    zero     0        160p
cctrl    ctrl     0        1.23p
.ic v(filt)={vdd/2} v(zero)={vdd/2} v(ctrl)={vdd/2}
"""

EDGE_CONTROL = """
.control
set num_threads=1

op
let iref_ua = i(viref)*1e6
print iref_ua

* --------------------------------------------------------------------------
* Coincident edges: reset pulse, alignment and net charge
* --------------------------------------------------------------------------

* The fourth reference edge (20.2 ns at the source) is measured. The charge
* window runs from 0.6 ns before it to 0.6 ns before the fifth.
tran 1p 26.2n 0 2p
let vhalf = vdd_cs/2

let up_rise = -1
let up_fall = -1
let down_rise = -1
let down_fall = -1
let up_b_fall = -1
let up_b_rise = -1
let down_b_fall = -1
let down_b_rise = -1
meas tran up_rise     when v(up)=$&vhalf     rise=1 td=19.6n
meas tran up_fall     when v(up)=$&vhalf     fall=1 td=19.6n
meas tran down_rise   when v(down)=$&vhalf   rise=1 td=19.6n
meas tran down_fall   when v(down)=$&vhalf   fall=1 td=19.6n
meas tran up_b_fall   when v(up_b)=$&vhalf   fall=1 td=19.6n
meas tran up_b_rise   when v(up_b)=$&vhalf   rise=1 td=19.6n
meas tran down_b_fall when v(down_b)=$&vhalf fall=1 td=19.6n
meas tran down_b_rise when v(down_b)=$&vhalf rise=1 td=19.6n
compose leading  values $&up_rise $&down_rise $&up_b_fall $&down_b_fall
compose trailing values $&up_fall $&down_fall $&up_b_rise $&down_b_rise
if vecmin(leading) < 0 or vecmin(trailing) < 0
  echo "ERROR: a pfd output edge was not found"
  quit 1
end
let reset_pulse_ps = (vecmin(trailing) - vecmax(leading))*1e12

* Skew pairs the lines of equal role: up_b and down drive the output
* switches, up and down_b the dummy switches.
let skew_on   = abs(up_b_fall - down_rise)
let skew_off  = abs(up_b_rise - down_fall)
let skew_don  = abs(up_rise - down_b_fall)
let skew_doff = abs(up_fall - down_b_rise)
compose skews values $&skew_on $&skew_off $&skew_don $&skew_doff
let up_down_skew_ps = vecmax(skews)*1e12
let spread_leading  = vecmax(leading) - vecmin(leading)
let spread_trailing = vecmax(trailing) - vecmin(trailing)
compose spreads values $&spread_leading $&spread_trailing
let edge_spread_ps  = vecmax(spreads)*1e12
print reset_pulse_ps up_down_skew_ps edge_spread_ps

let charge_aligned = 1
meas tran charge_aligned integ i(vcharge) from=19.6n to=26.0n
if charge_aligned = 1
  echo "ERROR: charge integral of the aligned run not measured"
  quit 1
end
let charge_aligned_fc = charge_aligned*1e15
print charge_aligned_fc
set aligned = "$&charge_aligned"

* --------------------------------------------------------------------------
* Static phase offset
* --------------------------------------------------------------------------

* Net charge is linear in the fb delay outside the reset overlap, so its zero
* is read from a straight line through the aligned run and runs at +-20 ps.
alterparam skew = 20p
reset
tran 1p 26.2n 0 2p
let charge_late = 1
meas tran charge_late integ i(vcharge) from=19.6n to=26.0n
if charge_late = 1
  echo "ERROR: charge integral of the late run not measured"
  quit 1
end
set late = "$&charge_late"

alterparam skew = -20p
reset
tran 1p 26.2n 0 2p
let charge_early = 1
meas tran charge_early integ i(vcharge) from=19.6n to=26.0n
if charge_early = 1
  echo "ERROR: charge integral of the early run not measured"
  quit 1
end

let charge_late    = $late
let charge_aligned = $aligned
let slope = (charge_late - charge_early)/40e-12
if slope < 50e-6
  echo "ERROR: net charge does not grow with the fb delay"
  quit 1
end
let intercept = (charge_early + charge_aligned + charge_late)/3
let phase_offset_ps = -1e12*intercept/slope
let phase_error_ps  = abs(phase_offset_ps)
let icp_pulse_ua    = slope*1e6
print icp_pulse_ua phase_offset_ps phase_error_ps

* --------------------------------------------------------------------------
* Hold release
* --------------------------------------------------------------------------

* Hold falls at 10 ns with up and down idle, after one edge pair has cleared
* the pfd. The charge is counted over the next 200 ns. A step limit made
* ngspice stop with a time step too small at the run's last point.
alterparam skew = 0
alterparam release = 1
reset
tran 10p 212n
let release_charge = 1
meas tran release_charge integ i(vcharge) from=10n to=210n
if release_charge = 1
  echo "ERROR: charge integral after hold release not measured"
  quit 1
end
let release_fc = release_charge*1e15
print release_fc
.endc
"""

# Figures each deck must print, in the order they are reported.
STATIC_FIGURES = (
    ["icp_up_low_ua", "icp_down_low_ua", "icp_up_ua", "icp_down_ua", "vmid_v",
     "icp_up_high_ua", "icp_down_high_ua", "match_pct"]
    + [name for code in CODES for name in (f"icp_code{code}_ua", f"match_code{code}_pct")]
    + [f"leak_idle_{side}_na" for side in ("low", "mid", "high")]
    + [f"leak_hold_{line}_{side}_na" for side in ("low", "mid", "high") for line in ("up", "down")]
    + ["hold_kohm", "hold_low_ua", "vmid_ground_v", "hold_probe_ua", "hold_high_ua", "vmid_supply_v",
       "hold_peak_ua"]
)
EDGE_FIGURES = [
    "iref_ua", "reset_pulse_ps", "up_down_skew_ps", "edge_spread_ps", "charge_aligned_fc",
    "icp_pulse_ua", "phase_offset_ps", "phase_error_ps", "release_fc",
]

# --------------------------------------------------------------------------
# Running
# --------------------------------------------------------------------------

# ngspice ends every batch run of a control section with "Error: incomplete
# or empty netlist", which is no failure.
FAILURE = re.compile(r"(?im)^\s*error\b(?!: incomplete or empty netlist)|interrupted due to error"
                     r"|timestep too small|no such vector|simulation\(s\) aborted")
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.IGNORECASE)


def fail(message):
    print(f"pump: {message}", file=sys.stderr)
    sys.exit(1)


def header_lines(fixtures=None):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = fixtures or os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        lines = [f".include {header}", f".include {netlist}"]
        if not all(cell in Path(netlist).read_text() for cell in KIT_CELL_NAMES):
            lines.append(f".include {KIT_CELLS}")
        return lines
    if header or netlist:
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set together")
    return [f".lib {PDK / 'libs.tech/combined/sky130.lib.spice'} tt", ".temp 27", ".param vdd=1.8",
            *(f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS),
            f".include {KIT_CELLS}"]


# The netlist with the fixture blocks' schematics, when the bench runs in a
# drawn block's own configuration
FIXTURES = None


def deck(title, circuit, control):
    return "\n".join([title, *header_lines(FIXTURES), ".csparam vdd_cs={vdd}", circuit,
                      ".options method=trap", control, ".end"]) + "\n"


def simulate(folder, name, text, expected):
    path = folder / f"{name}.sp"
    path.write_text(text)
    began = time.monotonic()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        fail(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    missing = [figure for figure in expected if figure not in figures]
    if missing:
        fail(f"{name}.sp printed no {', '.join(missing)}")
    return {figure: figures[figure] for figure in expected}, time.monotonic() - began


def main():
    global FIXTURES
    parser = argparse.ArgumentParser(description="pfd and charge pump figures at one corner")
    parser.add_argument("--fixtures", default="",
                        help="comma-separated blocks read from cells/ beside the signoff netlist")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "pump"))
    folder.mkdir(parents=True, exist_ok=True)
    fixtures = [name for name in args.fixtures.split(",") if name]
    if fixtures:
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            fail("--fixtures needs SIGNOFF_NETLIST")
        try:
            FIXTURES = benchenv.with_fixtures(netlist, folder, fixtures)
        except benchenv.SetupError as error:
            fail(str(error))

    static, static_s = simulate(folder, "pump_static",
                                deck("pump static testbench", STATIC_CIRCUIT, static_control()),
                                STATIC_FIGURES)
    edges, edge_s = simulate(folder, "pump_edges",
                             deck("pump edge testbench", EDGE_CIRCUIT, EDGE_CONTROL),
                             EDGE_FIGURES)

    for name, value in {**static, **edges}.items():
        print(f"{name} = {value:.6g}")
    print(f"run_static_s = {static_s:.1f}")
    print(f"run_edges_s = {edge_s:.1f}")


if __name__ == "__main__":
    main()
