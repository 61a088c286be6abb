# ==========================================================================
# test_logic.py  controller reset test, short cases and co-simulation
# ==========================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from flucap import measure, trim

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def need(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


def test_reset_leaves_no_unknown_output(tmp_path):
    need("iverilog", "vvp")
    image = logic.compile_image(tmp_path, "reset_tb", [ROOT / "tests/logic/reset_tb.sv"])
    output = logic.simulate(tmp_path, image, [], "reset")
    assert "reset_unknowns = 0" in output.splitlines()
    samples = [int(line.split("=")[1]) for line in output.splitlines() if line.startswith("reset_samples =")]
    assert samples and samples[0] > 8000


@pytest.mark.parametrize("group", ["cold", "failure", "recovery", "registers"])
def test_bench_group_passes(tmp_path, group):
    need("iverilog", "vvp")
    logic.write_tables(tmp_path)
    image = logic.compile_image(tmp_path, "logic_tb",
                                [ROOT / "tests/logic/pll_model.sv", ROOT / "tests/logic/logic_tb.sv"])
    output = logic.simulate(tmp_path, image, [f"+group={group}", "+words=words.log"], group)
    checks = logic.bench_checks(output, group)
    assert len(checks) >= 3
    assert all(passed for _, passed, _ in checks), checks
    if group == "registers":
        sequences = logic.sequence_checks(tmp_path / "words.log")
        assert len(sequences) == 2 and all(passed for _, passed, _ in sequences), sequences


def test_sequence_check_catches_swapped_pair(tmp_path):
    good = tmp_path / "good.log"
    logic.write_tables(tmp_path)
    from flucap import mash
    words = [9, 9] + list(mash.divider_words(mash.ratio_sequence(25, 629146, 400)))
    good.write_text("release 25 629146\n" + "\n".join(map(str, words)) + "\nhold\n"
                    + "release 26 251658\n" + "\n".join(str(w + 1) for w in words) + "\n")
    checks = logic.sequence_checks(good)
    assert [passed for _, passed, _ in checks] == [True, False]
    swapped = words[:2] + [words[3], words[2]] + words[4:]
    bad = tmp_path / "bad.log"
    bad.write_text("release 25 629146\n" + "\n".join(map(str, swapped)) + "\n")
    assert not all(passed for _, passed, _ in logic.sequence_checks(bad))


def test_sweep_figures_sum_starts_and_keep_the_largest_residual():
    outputs = ["sweep_info sweep_typical_up 150 201 28.830\nsweep_info sweep_typical_down 161 201 12.5",
               "sweep_info sweep_slow6_up 10 201 3.0\nsweep_info sweep_slow6_down 20 201 30.25",
               "noise\nsweep_info sweep_fast6_up 1 201 0.5\nsweep_info sweep_fast6_down 2 201 29.0"]
    assert logic.sweep_figures(outputs) == (344, 1206, 30.25)
    assert logic.sweep_figures(outputs[::-1]) == (344, 1206, 30.25)


@pytest.mark.parametrize("outputs", [
    ["sweep_info sweep_typical_up 150 201 28.8"] * 5,
    ["sweep_info sweep_typical_up 150 201 28.8"] * 5 + ["sweep_info sweep_typical_down 150 of 201"],
    ["sweep_info sweep_typical_up 150 201 28.8"] * 5 + ["sweep_info sweep_typical_down x 201 28.8"],
])
def test_sweep_figures_refuse_missing_or_garbled_lines(outputs):
    with pytest.raises(SystemExit):
        logic.sweep_figures(outputs)


# --------------------------------------------------------------------------
# Low-gain cases
# --------------------------------------------------------------------------

def test_gap_target_takes_the_highest_gain_that_opens_a_gap():
    # Spacings of 30 and 26 MHz close at 37.5 and 32.5 MHz/V, in both orders
    for bands, target, gap, pair in ((((0, 4040.0, 100.0), (1, 4010.0, 100.0), (2, 3984.0, 100.0)), 4025.0, 30.0 - 29.6, "0 and 1"),
                                     (((0, 4040.0, 100.0), (1, 4014.0, 100.0), (2, 3984.0, 100.0)), 3999.0, 30.0 - 29.6, "1 and 2")):
        for rows in (bands, bands[::-1]):
            case = logic.gap_target(rows)
            assert case["kvco"] == 37.0 and case["scale"] == 1.0
            assert case["target"] == pytest.approx(target)
            assert case["gap"] == pytest.approx(gap) and pair in case["where"]


def test_gap_target_stays_below_the_closing_gain():
    # 32 MHz closes at exactly 40 MHz/V, so the case runs at 39 MHz/V
    case = logic.gap_target([(0, 4016.0, 100.0), (1, 3984.0, 100.0)])
    assert case["kvco"] == 39.0 and case["gap"] == pytest.approx(0.8)
    assert case["target"] == pytest.approx(4000.0)


def test_gap_target_on_a_scaled_bank_and_none():
    # Writable only on the 6 % slow bank
    case = logic.gap_target([(0, 4300.0, 100.0), (1, 4270.0, 100.0)])
    assert case["scale"] == 0.94 and case["kvco"] == 35.0
    assert case["target"] == pytest.approx(0.94 * 4285.0)
    assert case["gap"] == pytest.approx(0.94 * 30.0 - 28.0)
    assert logic.gap_target([(0, 5000.0, 100.0), (1, 4980.0, 100.0)]) is None


def test_gap_target_refuses_garbled_curves():
    with pytest.raises(trim.TrimError):
        logic.gap_target([(0, 3900.0, 100.0), (1, 4000.0, 100.0)])
    with pytest.raises(trim.TrimError):
        logic.gap_target([(0, 4000.0, float("nan")), (1, 3980.0, 100.0)])


def test_case_table_flags_found_and_missing_cases(tmp_path):
    logic.write_case_table(tmp_path, [(0, 5000.0, 100.0), (1, 4980.0, 100.0)])
    text = (tmp_path / "case_table.svh").read_text()
    assert "GAP_FOUND            = 0;" in text and "KVCO40_LEAST_FOUND   = 0;" in text

    logic.write_case_table(tmp_path, [(0, 4060.0, 100.0), (1, 4020.0, 100.0), (2, 3970.0, 100.0)])
    text = (tmp_path / "case_table.svh").read_text()
    assert "GAP_FOUND            = 1;" in text and "GAP_KVCO             = 62.0;" in text
    assert "GAP_TARGET           = 3995.000;" in text
    assert "KVCO40_LEAST_FOUND   = 1;" in text and "KVCO40_LEAST_OVERLAP = -18.000;" in text


def test_least_margin_target_takes_the_smallest_overlap():
    # Spacings of 28 and 20 MHz overlap by 4 and 12 MHz, in both orders
    for bands, target, pair in ((((0, 4030.0, 100.0), (1, 4002.0, 100.0), (2, 3982.0, 100.0)), 4016.0, "0 and 1"),
                                (((0, 4030.0, 100.0), (1, 4010.0, 100.0), (2, 3982.0, 100.0)), 3996.0, "1 and 2")):
        for rows in (bands, bands[::-1]):
            case = logic.least_margin_target(rows)
            assert case["scale"] == 1.0 and case["target"] == pytest.approx(target)
            assert case["overlap"] == pytest.approx(4.0) and pair in case["where"]

    # Writable only on the 6 % slow bank
    case = logic.least_margin_target([(0, 4300.0, 100.0), (1, 4270.0, 100.0)])
    assert case["scale"] == 0.94
    assert case["target"] == pytest.approx(0.94 * 4285.0)
    assert case["overlap"] == pytest.approx(32.0 - 0.94 * 30.0)


def test_least_margin_target_gap_and_none():
    case = logic.least_margin_target([(0, 4020.0, 100.0), (1, 3980.0, 100.0)])
    assert case["overlap"] == pytest.approx(-8.0) and case["target"] == pytest.approx(4000.0)
    assert logic.least_margin_target([(0, 5000.0, 100.0), (1, 4980.0, 100.0)]) is None
    with pytest.raises(trim.TrimError):
        logic.least_margin_target([(0, 3900.0, 100.0), (1, 4000.0, 100.0)])


def test_fault_patch_applies_to_the_search(tmp_path):
    need("patch")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    run = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / "tests/faults/band_search.patch")],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "deliberate" in (ROOT / "tests/faults/band_search.patch").read_text().splitlines()[0].lower()
    assert (tmp_path / "rtl/flucap_search.sv").read_text() != (ROOT / "rtl/flucap_search.sv").read_text()


# --------------------------------------------------------------------------
# Co-simulation hookup
# --------------------------------------------------------------------------

COSIM_DECK = """controller co-simulation hookup
vref  clk_ref  0 pulse(0 1.8 3.2n 50p 50p 3.15n 6.4n)
vlate clk_late 0 pulse(0 1.8 4.7n 50p 50p 3.15n 6.4n)
vmod  clk_mod  0 pulse(0 1.8 1n 50p 50p 5.95n 12n)
vrst  rst_n    0 pwl(0 1.8 1n 1.8 1.1n 0 20n 0 20.1n 1.8)
vup   up       0 0
vdn   down     0 0
vhigh high     0 0
vlow  low      0 0
abridge_in [clk_ref clk_late clk_mod rst_n up down high low] [d_ref d_late d_mod d_rst d_up d_dn d_high d_low] bridge_in
.model bridge_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
actrl [d_ref d_late d_mod d_rst d_up d_dn d_high d_low]
+ [d_b4 d_b3 d_b2 d_b1 d_b0 d_t3 d_t2 d_t1 d_t0 d_hold d_en d_a3 d_a2 d_a1 d_a0 d_r3 d_r2 d_r1 d_r0 d_lock d_fail]
+ ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["ctrl.vvp" "+ctrl_log+ctrl.log"] delay=500p
abridge_out [d_b4 d_hold d_en d_lock d_a3] [b4 hold en lock a3] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=100p t_fall=100p)
rb4   b4   0 10k
rhold hold 0 10k
ren   en   0 10k
rlock lock 0 10k
ra3   a3   0 10k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 1.5u 0 50p
wrdata outputs.txt v(b4) v(hold) v(en) v(lock) v(a3)
.endc
.end
"""


def test_cosim_runs_the_sequence(tmp_path):
    need("iverilog", "ngspice")
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(tmp_path / "ctrl.vvp"), "-I", str(ROOT / "rtl"),
         "-s", "flucap_ctrl_cosim", str(ROOT / "rtl" / "flucap_ctrl_cosim.sv")]
        + [str(ROOT / "rtl" / name) for name in logic.RTL],
        check=True, capture_output=True, text=True)
    (tmp_path / "hookup.sp").write_text(COSIM_DECK)
    subprocess.run(["ngspice", "-b", "hookup.sp"], cwd=tmp_path, check=True, capture_output=True)

    # Off, bias settle from the enable write, search 160 cycles later
    rows = [line.split() for line in (tmp_path / "ctrl.log").read_text().splitlines()
            if not line.startswith("#")]
    states = [(int(row[0]), int(row[1])) for row in rows]
    changes = [state for _, state in states]
    assert changes[-2:] == [1, 2]
    settle = next(time for time, state in states if state == 1)
    search = next(time for time, state in states if state == 2)
    assert (search - settle) == pytest.approx(160 * 6400, abs=6400)

    # Band 16 and hold high during the search, enable high, words at p = 8
    data = measure.read_wrdata(tmp_path / "outputs.txt")
    late = data["time"] > (search + 100e3) * 1e-12
    assert late.sum() > 10
    for name, level in (("v(b4)", 1.8), ("v(hold)", 1.8), ("v(en)", 1.8), ("v(lock)", 0.0), ("v(a3)", 1.8)):
        assert abs(data[name][late] - level).max() < 0.1, name


# --------------------------------------------------------------------------
# Synthesis
# --------------------------------------------------------------------------

def test_synthesis_has_no_latch(tmp_path):
    need("yosys")
    sources = " ".join(str(ROOT / "rtl" / name) for name in logic.RTL)
    script = (f"read_slang -I {ROOT / 'rtl'} {sources}; synth -top flucap_ctrl; "
              f"select -assert-none t:$dlatch t:$_DLATCH_*; tee -o {tmp_path / 'stat.txt'} stat")
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr[-2000:]
    cells = [int(line.split()[0]) for line in (tmp_path / "stat.txt").read_text().splitlines()
             if line.strip().endswith(" cells")]
    assert cells and 1000 < cells[0] < 10000
