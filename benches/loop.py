#!/usr/bin/env python3
# ==========================================================================
# loop.py  closed-loop bench, transistor or behavioural blocks
# ==========================================================================

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from flucap import benchenv, mash, measure, rawfile  # noqa: E402

# --------------------------------------------------------------------------
# Operating point at the typical corner
# --------------------------------------------------------------------------

F_REF = 156.25e6
RATIO = 25.6
BASE, FRAC = 25, 629146

PRESET = {
    "band":      15,        # band that holds 4.000 GHz nearest vmid
    "trim":      7,         # the logic's code at N = 25.6, 187.5 uA
    "ctrl":      0.9674,    # 4.000 GHz in that band, vco bench at tt (signoff sim)
    "vmid":      0.90,
    "ref_ns":    6.3,       # first reference edge, 1 ns after the fb edge of the modulator's first sample
}

# Behavioural values, used only where a block runs as its model
MODEL = {
    "icp":       200e-6,
    "kvco":      133e6,
    "f_mid":     4.0e9,
    "r1":        3.4e3,
    "r_real":    600.0,
    "c_eff":     160e-12,
    "reset_ps":  200,
    "ref_ns":    5.05,
}

BLOCKS = ("pfd", "pump", "filter", "vco", "divider")

# The running tank's common mode at tt, mean of the tank nodes over reference
# cycles 10 to 20 of this bench. It follows the oscillator, as PRESET does.
TANK_CM = 0.560
TANK_KICK = 0.08

STEP_PS = 5             # 50 steps an oscillator cycle at 4 GHz
MODEL_STEP_PS = 20      # with the oscillator behavioural, the analog nodes move slowly
REF_EDGE_PS = 50
REF_SOURCE_OHM = 50
PHASE_ERROR_NS = 1.0
SETTLED_CYCLES = 256
RESET_NS = 3
COSIM_DELAY_PS = 502.5

# The divider's first edges after power-up come before any reference edge
# and leave the tristate PFD in its down state, so a reference edge ahead of
# an fb edge would be paired with the fb edge before it. The reference is
# placed 1 ns after an fb edge instead, and the loop starts with fb 1 ns early.

# Where the chain reads each bit of p: p0 just before the fb edge that closes
# its cycle, p1 to p3 just before the edge that opens it (shift, offset).
P_READS = [(1, -200e-12), (0, -200e-12), (0, -200e-12), (0, -200e-12)]


def supply_volts():
    """The supply of the run: the corner's SIGNOFF_VDD under signoff, else 1.8 V."""
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


# --------------------------------------------------------------------------
# Deck pieces
# --------------------------------------------------------------------------

def supply_and_reference(ref_delay_ns):
    period = 1e9 / F_REF
    return f"""
* supply and reference
vdd vdd 0 {{vdd}}
vref ref_src 0 pulse(0 {{vdd}} {ref_delay_ns:.4f}n {REF_EDGE_PS}p {REF_EDGE_PS}p {period / 2 - REF_EDGE_PS / 1000:.4f}n {period:.4f}n)
rref ref_src ref {REF_SOURCE_OHM}
cref ref 0 5f
"""


def logic_drivers(blocks):
    """Presets from kit tie cells, and the modulator's words through kit buffers."""
    if not blocks:
        return ""
    levels = {"enable": 1, "hold": 0}
    levels.update({f"band{bit}": (PRESET["band"] >> bit) & 1 for bit in range(5)})
    levels.update({f"trim{bit}": (PRESET["trim"] >> bit) & 1 for bit in range(4)})

    # Presets stay put for the whole run, so a tie cell stands for the
    # logic's flop and buffer: a kit driver with no devices to evaluate.
    lines = ["* presets"]
    for name, value in levels.items():
        outputs = f"{name} {name}_unused" if value else f"{name}_unused {name}"
        lines.append(f"xtie_{name} 0 0 vdd vdd {outputs} sky130_fd_sc_hd__conb_1")

    if "divider" in blocks:
        words = " ".join([f"wa{bit}" for bit in range(3, -1, -1)] + [f"wb{bit}" for bit in range(3, -1, -1)])
        lines += [
            "* modulator",
            "xrcv_clk_mod clk_mod 0 0 vdd vdd clk_mod_buf sky130_fd_sc_hd__buf_1",
            "abr_in [clk_mod_buf rst_src] [clk_mod_d rst_d] bridge_in",
            f"amash [clk_mod_d rst_d] [{words}] mash",
            # About 500 ps stands for the logic's clock-to-output (kit flop and
            # the base adder). With the 10 ps input bridge it puts each word
            # change half a step off the run's 5 ps grid. A change on a grid
            # point can fall an ulp after the solver's last point, which
            # leaves a step too small to take and stops ngspice.
            f".model mash d_cosim simulation=\"ivlng\" delay={COSIM_DELAY_PS}p sim_args=[\"mash\" \"+mash_log+mash.log\"]",
            f"abr_out [{words}] [{words.replace('w', 'wv')}] bridge_out",
        ]
        for word in ("a", "b"):
            for bit in range(4):
                lines.append(f"xdrv_ratio_{word}{bit} wv{word}{bit} 0 0 vdd vdd ratio_{word}{bit} sky130_fd_sc_hd__buf_1")
    return "\n".join(lines) + "\n"


def bridges():
    # The logic's clock-to-output is the d_cosim delay. The bridges add 10 ps
    # on the way in and give 30 ps edges on the way out, so the kit buffers
    # behind them see realistic slopes.
    return f"""
.model bridge_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=30p t_fall=30p input_load=1f
vrst rst_src 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.05}n {{vdd}})
"""


def whole_loop():
    return """
* the whole transistor loop
xpll ref enable hold trim0 trim1 trim2 trim3 band0 band1 band2 band3 band4
+ ratio_a0 ratio_a1 ratio_a2 ratio_a3 ratio_b0 ratio_b1 ratio_b2 ratio_b3 clk_mod ctrl_high ctrl_low up down
+ out_p out_n vdd 0 flucap
cout_p out_p 0 150f
cout_n out_n 0 150f
* window flags and PFD outputs into the logic
xrcv_ctrl_high ctrl_high 0 0 vdd vdd ctrl_high_buf sky130_fd_sc_hd__buf_1
xrcv_ctrl_low ctrl_low 0 0 vdd vdd ctrl_low_buf sky130_fd_sc_hd__buf_1
xrcv_up up 0 0 vdd vdd up_buf sky130_fd_sc_hd__buf_1
xrcv_down down 0 0 vdd vdd down_buf sky130_fd_sc_hd__buf_1
"""


def transistor_blocks(blocks):
    """Instances of the cells that run as transistors, on the top-level net names."""
    if not blocks:
        return ""
    if blocks == set(BLOCKS):
        return whole_loop()
    lines = ["* transistor blocks", "xbias enable iref ibias_cml ibias_cap ibias_buf itail vmid vdd 0 bias"]
    if "pfd" in blocks:
        lines.append("xpfd ref fb up up_b down down_b vdd 0 pfd")
        lines.append(benchenv.lock_taps().rstrip())
    if "pump" in blocks:
        lines.append("xcp up up_b down down_b pump vmid hold trim0 trim1 trim2 trim3 iref vdd 0 chargepump")
    if "filter" in blocks:
        lines += ["xfilter pump zero ctrl 0 filter", "xcapmult zero vmid hold ibias_cap vdd 0 capmult"]
    if "vco" in blocks:
        lines += [
            "xvco tank_p tank_n ctrl band0 band1 band2 band3 band4 itail vdd 0 vco",
            "xcoil tank_p tank_n 0 coil",
            "xcmlbuf tank_p tank_n out_p out_n ibias_buf vdd 0 cmlbuf",
            "cout_p out_p 0 150f",
            "cout_n out_n 0 150f",
        ]
    if "divider" in blocks:
        lines += [
            "xdivider tank_p tank_n clk_fast fb_raw p0 p1 p2 p3 ibias_cml vdd vdd 0 divider",
            "xretime fb_raw clk_fast fb clk_mod ratio_a0 ratio_a1 ratio_a2 ratio_a3"
            " ratio_b0 ratio_b1 ratio_b2 ratio_b3 p0 p1 p2 p3 vdd 0 retime",
        ]
    return "\n".join(lines) + "\n"


def behavioural_blocks(blocks):
    """The model of every block that does not run as transistors."""
    m = MODEL
    lines = ["* behavioural blocks"]
    if "pfd" not in blocks:
        # a behavioural divider hands its fb edge over without a bridge
        inputs = "[ref fb] [ref_d fb_d]" if "divider" in blocks else "[ref] [ref_d]"
        lines += [
            f"abr_pfd {inputs} bridge_in",
            "ahigh one high_model",
            ".model high_model d_pullup load=0",
            "alow low low_model",
            ".model low_model d_pulldown load=0",
            "aup one ref_d low reset_d up_d up_b_d ff_model",
            "adown one fb_d low reset_d down_d down_b_d ff_model",
            ".model ff_model d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p",
            "areset [up_d down_d] reset_d reset_model",
            f".model reset_model d_and rise_delay={m['reset_ps']}p fall_delay=10p",
            "abr_updown [up_d up_b_d down_d down_b_d] [up up_b down down_b] bridge_out",
        ]
    if "pump" not in blocks:
        lines.append(f"bpump 0 pump i={m['icp']}*(v(up)-v(down))/{{vdd}}")
    if "filter" not in blocks:
        lines += [
            "c2 pump 0 8p",
            f"r1 pump zero {m['r1']}",
            f"rmult zero zero_c {m['r_real']}",
            f"cmult zero_c 0 {m['c_eff']}",
            "r3 pump ctrl 5k",
            "c3 ctrl 0 1p",
        ]
    if "vco" not in blocks:
        low = m["f_mid"] - m["kvco"] * PRESET["ctrl"]
        high = m["f_mid"] + m["kvco"] * (1.8 - PRESET["ctrl"])
        lines += [
            "aosc ctrl osc_d osc_model",
            f".model osc_model d_osc cntl_array=[0 1.8] freq_array=[{low:.6g} {high:.6g}] duty_cycle=0.5"
            " init_phase=0 rise_delay=1p fall_delay=1p",
            "abr_osc [osc_d] [osc] bridge_out",
        ]
    elif "divider" not in blocks:
        lines += [
            "aosc_in [%vd(tank_p tank_n)] [osc_d] bridge_diff",
            ".model bridge_diff adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p",
            "abr_osc [osc_d] [osc] bridge_out",
        ]
    if "divider" not in blocks:
        lines += [
            "adivider [rst_d osc_d] [clk_mod_d fb_d] divider_model",
            # 100 ps stands for the chain's delay from an oscillator edge to fb
            ".model divider_model d_cosim simulation=\"ivlng\" delay=100p sim_args=[\"divmodel\"]",
            "abr_in_rst [rst_src] [rst_d] bridge_in",
            "abr_fb [fb_d clk_mod_d] [fb clk_mod] bridge_out",
        ]
    return "\n".join(lines) + "\n"


def inner(blocks, net):
    """A net's name in the deck: inside the top level when every block is transistors."""
    return f"xpll.{net}" if blocks == set(BLOCKS) else net


def presets(blocks):
    ctrl = PRESET["ctrl"]
    lines = [f".ic v({inner(blocks, 'pump')})={ctrl} v({inner(blocks, 'zero')})={ctrl} v({inner(blocks, 'ctrl')})={ctrl}"]
    if "filter" not in blocks:
        lines.append(f".ic v(zero_c)={ctrl}")
    if "pfd" in blocks:
        # The PFD's dynamic storage nodes have no DC value. Left to the solver
        # they start the pump's dummy node near the supply, which then adds up
        # charge for about 50 ns, so they start in the clear state.
        nodes = " ".join(f"v({inner(blocks, 'xpfd.' + node)})={supply_volts():g}" for node in ("ref_q_b", "fb_q_b"))
        lines.append(f".ic {nodes}")
    if "vco" in blocks:
        # The tank starts at its running common mode with a small kick. A start
        # above it pulls the coupled varactor gates down, which drags ctrl and
        # settles over about 20 ns. A larger kick drives tens of mA through
        # the coil, which is a DC short.
        high, low = TANK_CM + TANK_KICK / 2, TANK_CM - TANK_KICK / 2
        lines.append(f".ic v({inner(blocks, 'tank_p')})={high:.4f} v({inner(blocks, 'tank_n')})={low:.4f}")
    return "\n".join(lines) + "\n"


def probes(blocks):
    nets = ["fb", "ctrl"] + (["tank_p", "tank_n"] if "vco" in blocks else ["osc"])
    if "divider" in blocks:
        nets += [f"p{bit}" for bit in range(4)]
    flags = ["v(ctrl_high)", "v(ctrl_low)"] if blocks == set(BLOCKS) else []
    return ["i(vdd)", "v(ref)"] + [f"v({inner(blocks, net)})" for net in nets] + flags


# When gmin and source stepping both fail, ngspice falls back to a transient
# operating point of 10 us, which on the whole loop ran for more than 5 minutes
# and need not end at a DC solution. A zero step deselects it, so a failed
# operating point stops the run at once. The first three fields keep the
# default Newton, gmin and source stepping.
OPTRAN_OFF = "optran 1 1 1 0 10u 0"


def deck(blocks, cycles, ref_delay_ns, header, netlist):
    stop_ns = cycles * 1e9 / F_REF
    step = STEP_PS if "vco" in blocks else MODEL_STEP_PS
    includes = "" if header else f".param vdd={supply_volts():g}\n"
    if header:
        includes += f".include {header}\n"
    if netlist:
        includes += f".include {netlist}\n"
    if "divider" in blocks:
        includes += f".include {ROOT / 'cells' / 'divider.spice'}\n"
    if blocks == set(BLOCKS):
        includes += f".include {ROOT / 'cells' / 'flucap.spice'}\n"
    return (
        f"flucap closed loop, transistor blocks: {' '.join(sorted(blocks)) or 'none'}\n"
        + includes
        + supply_and_reference(ref_delay_ns)
        + bridges()
        + logic_drivers(blocks)
        + transistor_blocks(blocks)
        + behavioural_blocks(blocks)
        + presets(blocks)
        + f"""
.options method=trap klu
.tran {step}p {stop_ns:.3f}n 0 {step}p
.control
set num_threads=1
set filetype=binary
{OPTRAN_OFF}
save {' '.join(probes(blocks))}
run
rusage all
write loop.raw {' '.join(probes(blocks))}
.endc
.end
"""
    )


# --------------------------------------------------------------------------
# Build and run
# --------------------------------------------------------------------------

def compile_logic(folder, blocks):
    rtl = ROOT / "rtl"
    if "divider" in blocks:
        top, sources, name = "flucap_mash_cosim", ["flucap_mash_cosim.sv", "flucap_mash.sv"], "mash"
    else:
        top, sources, name = "flucap_divmodel", ["flucap_divmodel.sv", "flucap_mash.sv"], "divmodel"
    command = ["iverilog", "-g2012", "-o", str(folder / name), f"-P{top}.BASE={BASE}", f"-P{top}.FRAC={FRAC}",
               *[str(rtl / source) for source in sources]]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        fail(f"iverilog failed: {done.stderr.strip()}")


def simulate(folder, text):
    try:
        reversals = benchenv.ngspice(folder, "loop", text)
    except benchenv.SimulationError as error:
        fail(str(error))
    if not (folder / "loop.raw").is_file():
        fail(f"ngspice wrote no loop.raw; see {folder / 'loop.log'}")
    benchenv.print_reversals(reversals)


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

@dataclass
class Record:
    vectors: dict
    ref: np.ndarray
    fb: np.ndarray
    ratios: np.ndarray
    start: int
    count_errors: int
    error: measure.PhaseError


def read_vectors(folder):
    """The run's vectors, named as top-level nets whether or not the top cell holds them."""
    return {name.replace("xpll.", ""): values for name, values in rawfile.read(folder / "loop.raw").items()}


def read_record(folder):
    """Edges, delivered ratios and phase error of a finished loop run."""
    vectors = read_vectors(folder)
    time = vectors["time"]
    supply = supply_volts()
    ref = measure.crossings(time, vectors["v(ref)"], supply / 2, "rising")
    fb = measure.crossings(time, vectors["v(fb)"], supply / 2, "rising")
    if "v(tank_p)" in vectors:
        swing = vectors["v(tank_p)"] - vectors["v(tank_n)"]
    else:
        swing = vectors["v(osc)"] - supply / 2
    ratios = measure.counted_ratios(measure.clear_edges(time, swing, fb), fb)
    fb = fb[:ratios.size + 1]

    # The record starts at the fb cycle that carries the modulator's first
    # sample, so the running sum of (ratio - N) is its own accumulated
    # quantization. The cycles before it ran at the reset word.
    expected = mash.ratio_sequence(BASE, FRAC, len(ratios))
    alignment = measure.best_alignment(expected, ratios)
    start = alignment.latency
    error = measure.phase_error(ref, fb[start:], ratios[start:], RATIO, 1 / F_REF)
    return Record(vectors, ref, fb, ratios, start, alignment.mismatches, error)


def window_figures(vectors, ref, cycles):
    """Reference cycles, of the final ones, in which the logic reads ctrl above or below its window."""
    if missing := [name for name in ("v(ctrl_high)", "v(ctrl_low)") if name not in vectors]:
        fail(f"no vector {missing[0]} for the window figures")
    if ref.size < cycles + 1:
        fail(f"{ref.size} reference edges, {cycles + 1} needed for the window figures")
    edges = ref[-(cycles + 1):]
    threshold = supply_volts() / 2
    high = measure.high_cycles(vectors["time"], vectors["v(ctrl_high)"], edges, threshold)
    low = measure.high_cycles(vectors["time"], vectors["v(ctrl_low)"], edges, threshold)
    print(f"window_cycles = {cycles}")
    print(f"window_high_cycles = {int(np.sum(high))}")
    print(f"window_low_cycles = {int(np.sum(low))}")


def figures(folder, blocks):
    record = read_record(folder)
    vectors, ref, fb, error, start = record.vectors, record.ref, record.fb, record.error, record.start
    time = vectors["time"]
    supply = supply_volts()
    first = error.reference_index

    print(f"phase_error_ps = {error.phase_error_ps:.2f}")
    print(f"peak_error_ps = {error.peak_error_ps:.2f}")
    if blocks:
        settled = ref[first + len(error.error) - SETTLED_CYCLES]
        power = measure.power_mw(time, vectors["i(vdd)"], supply, settled, fb[start + len(error.error) - 1])
        print(f"power_mw = {power:.3f}")
    print(f"raw_mean_ps = {error.raw_mean_ps:.2f}")
    print(f"initial_error_ps = {error.error[0] * 1e12:.1f}")
    print(f"modulator_start_cycle = {start}")
    print(f"fb_cycles = {len(error.error)}")
    print(f"count_errors = {record.count_errors}")
    print(f"ctrl_final_v = {vectors['v(ctrl)'][-1]:.4f}")
    print(f"ctrl_mean_v = {measure.cycle_means(time, vectors['v(ctrl)'], ref[-2:])[0]:.4f}")
    if blocks == set(BLOCKS):
        window_figures(vectors, ref, SETTLED_CYCLES)

    if "divider" in blocks:
        # The words that reached p, in order, against the modulator's own log
        log = measure.read_ratio_log(folder / "mash.log")
        words = measure.sampled_words(time, [vectors[f"v(p{bit})"] for bit in range(4)], fb, supply, P_READS)
        reached = measure.match_sequences(log.ratios - measure.CHAIN_OFFSET, words)
        print(f"sequence_latency = {reached.latency}")
        print(f"sequence_checked = {reached.overlap}")


def timing(folder, cycles, blocks):
    """Time a step from ngspice's own counters, and what a full run would take."""
    log = (folder / "loop.log").read_text(errors="replace")
    found = {}
    for key, pattern in (("points", r"Transient timepoints\s*=\s*(\d+)"), ("seconds", r"Transient analysis time\s*=\s*([\d.]+)")):
        match = re.search(pattern, log)
        if not match:
            fail(f"ngspice printed no '{pattern.split(chr(92))[0]}' line; see {folder / 'loop.log'}")
        found[key] = float(match[1])
    per_step = found["seconds"] / found["points"]
    steps_per_cycle = found["points"] / cycles
    vectors = read_vectors(folder)
    fb = measure.crossings(vectors["time"], vectors["v(fb)"], supply_volts() / 2, "rising")
    for index, edge in enumerate(fb[:6]):
        print(f"fb_edge{index}_ns = {edge * 1e9:.3f}")
    print(f"timing_cycles = {cycles}")
    print(f"timing_steps = {found['points']:.0f}")
    print(f"step_ms = {per_step * 1e3:.3f}")
    for total in (320, 384, 512):
        print(f"run_{total}_cycles_min = {per_step * steps_per_cycle * total / 60:.1f}")
    if blocks == set(BLOCKS):
        ref = measure.crossings(vectors["time"], vectors["v(ref)"], supply_volts() / 2, "rising")
        window_figures(vectors, ref, ref.size - 1)


def main():
    parser = argparse.ArgumentParser(description="flucap closed-loop bench")
    parser.add_argument("--transistor", default=",".join(BLOCKS),
                        help="blocks that run as transistors, comma-separated, or 'none' for the model loop")
    parser.add_argument("--cycles", type=int, default=320, help="reference cycles to simulate")
    parser.add_argument("--ref-delay-ns", type=float, default=None)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--timing", action="store_true", help="time a short run instead of measuring the loop")
    args = parser.parse_args()

    blocks = set() if args.transistor == "none" else set(filter(None, args.transistor.split(",")))
    if unknown := blocks - set(BLOCKS):
        fail(f"unknown blocks {sorted(unknown)}")
    if "divider" in blocks and "vco" not in blocks:
        fail("a transistor divider needs the transistor oscillator")
    if not args.folder:
        fail("no run folder: set SIGNOFF_DIR or give --folder")
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if blocks and not (header and netlist):
        fail("transistor blocks need $SIGNOFF_HEADER and $SIGNOFF_NETLIST")
    ref_delay = args.ref_delay_ns
    if ref_delay is None:
        ref_delay = (PRESET if "divider" in blocks else MODEL)["ref_ns"]

    compile_logic(folder, blocks)
    simulate(folder, deck(blocks, args.cycles, ref_delay, header, netlist))
    if args.timing:
        timing(folder, args.cycles, blocks)
    else:
        figures(folder, blocks)


if __name__ == "__main__":
    main()
