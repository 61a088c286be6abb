# ==========================================================================
# test_mash.py  RTL modulator against the bit-true model
# ==========================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from flucap import mash, measure

ROOT = Path(__file__).resolve().parent.parent
PAIRS = 300


def run_testbench(folder, base, frac):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")
    image = folder / f"mash_{base}_{frac}.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image),
         f"-Pmash_tb.BASE={base}", f"-Pmash_tb.FRAC={frac}", f"-Pmash_tb.PAIRS={PAIRS}",
         str(ROOT / "rtl" / "flucap_mash.sv"), str(ROOT / "tests" / "mash_tb.sv")],
        check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return [line.split() for line in run.stdout.splitlines() if line.split()[0] in ("reset", "rise", "fall")]


def delivered(lines):
    """Words in delivery order, checking that each moves on its own edge only."""
    kind, word_a, word_b = lines[0]
    assert kind == "reset"
    sequence = []
    for kind, new_a, new_b in lines[1:]:
        if kind == "rise":
            assert new_b == word_b, "ratio_b moved on a rising edge"
            sequence.append(int(new_a))
        else:
            assert new_a == word_a, "ratio_a moved on a falling edge"
            sequence.append(int(new_b))
        word_a, word_b = new_a, new_b
    return lines[0], np.array(sequence)


@pytest.mark.parametrize("ratio", [25.6, 24.96, 26.24, 25.0 + 1 / mash.MODULUS, 24.0 + (mash.MODULUS - 1) / mash.MODULUS])
def test_rtl_matches_model(tmp_path, ratio):
    base, frac = mash.split_ratio(ratio)
    reset, sequence = delivered(run_testbench(tmp_path, base, frac))

    assert reset[1:] == [str(base - 16)] * 2
    assert len(sequence) == 2 * PAIRS
    expected = mash.divider_words(mash.ratio_sequence(base, frac, 2 * PAIRS))
    mismatch = np.flatnonzero(sequence != expected)
    assert mismatch.size == 0, f"first mismatch at sample {mismatch[:1]}"


def test_model_mean_and_range():
    base, frac = mash.split_ratio(25.6)
    assert (base, frac) == (25, 629146)
    ratios = mash.ratio_sequence(base, frac, 1 << 16)
    assert ratios.min() >= 21 and ratios.max() <= 30
    assert abs(np.cumsum(ratios - mash.mean_ratio(base, frac))).max() < 2.0
    assert set(np.unique(mash.modulator_output(1 << 19, 4096))) <= set(range(-3, 5))


def test_model_range_reaches_both_ends():
    outputs = np.concatenate([mash.modulator_output(frac, 1 << 14) for frac in (12345, 629146, 1000003)])
    assert outputs.min() == -3 and outputs.max() == 4


def test_model_refuses_bad_settings():
    with pytest.raises(ValueError):
        mash.Mash111(mash.MODULUS)
    with pytest.raises(ValueError):
        mash.ratio_sequence(27, 0, 8)
    with pytest.raises(ValueError):
        mash.split_ratio(26.999999999)


# --------------------------------------------------------------------------
# Co-simulation hookup
# --------------------------------------------------------------------------

COSIM_DECK = """modulator co-simulation hookup
vclk clk_mod 0 pulse(1.8 0 5n 100p 100p 6.3n 12.8n)
vrst rst_n 0 pwl(0 1.8 1n 1.8 1.1n 0 3n 0 3.1n 1.8)
abridge_in [clk_mod rst_n] [d_clk d_rst_n] bridge_in
.model bridge_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
amash [d_clk d_rst_n] [d_a3 d_a2 d_a1 d_a0 d_b3 d_b2 d_b1 d_b0] mash
.model mash d_cosim simulation="ivlng" sim_args=["mash.vvp" "+mash_log+mash.log"] delay=500p
abridge_out [d_a3 d_a2 d_a1 d_a0 d_b3 d_b2 d_b1 d_b0] [a3 a2 a1 a0 b3 b2 b1 b0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=100p t_fall=100p)
ra3 a3 0 10k
ra2 a2 0 10k
ra1 a1 0 10k
ra0 a0 0 10k
rb3 b3 0 10k
rb2 b2 0 10k
rb1 b1 0 10k
rb0 b0 0 10k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 520n 0 10p
wrdata words.txt v(clk_mod) v(a3) v(a2) v(a1) v(a0) v(b3) v(b2) v(b1) v(b0)
.endc
.end
"""


def test_cosim_words_follow_log(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    base, frac = mash.split_ratio(26.24)
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(tmp_path / "mash.vvp"),
         f"-Pflucap_mash_cosim.BASE={base}", f"-Pflucap_mash_cosim.FRAC={frac}",
         str(ROOT / "rtl" / "flucap_mash_cosim.sv"), str(ROOT / "rtl" / "flucap_mash.sv")],
        check=True, capture_output=True, text=True)
    (tmp_path / "hookup.sp").write_text(COSIM_DECK)
    subprocess.run(["ngspice", "-b", "hookup.sp"], cwd=tmp_path, check=True, capture_output=True)

    log = measure.read_ratio_log(tmp_path / "mash.log")
    assert log.reset_word == base - 16
    assert log.ratios.size == 80
    assert np.array_equal(log.ratios, mash.ratio_sequence(base, frac, log.ratios.size))

    # The select passes ratio_a while clk_mod is low and ratio_b while high
    data = measure.read_wrdata(tmp_path / "words.txt")
    time, clock = data["time"], data["v(clk_mod)"]
    edges = np.sort(np.concatenate([measure.crossings(time, clock, 0.9, "rising"),
                                    measure.crossings(time, clock, 0.9, "falling")]))
    middles = (edges[:-1] + edges[1:]) / 2
    high = np.interp(middles, time, clock) > 0.9

    def word(name):
        return sum((np.interp(middles, time, data[f"v({name}{bit})"]) > 0.9).astype(int) << bit
                   for bit in range(4))

    # clk_mod falls first, so the select passes both reset words before a(0)
    delivered = np.where(high, word("b"), word("a")) + mash.CHAIN_OFFSET
    assert list(delivered[:2]) == [base, base]
    match = measure.match_sequences(log.ratios, delivered, max_latency=4, min_overlap=40)
    assert match.latency == 2
