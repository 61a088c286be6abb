# ==========================================================================
# test_mash.py  RTL modulator against the bit-true model
# ==========================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from flucap import mash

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
