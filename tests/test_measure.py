# ==========================================================================
# test_measure.py  measurement functions on signals with known answers
# ==========================================================================

import shutil
import subprocess

import numpy as np
import pytest

from flucap import mash, measure
from flucap.measure import MeasureError

T_REF = 6.4e-9
N = 25.6
T_VCO = T_REF / N


# --------------------------------------------------------------------------
# Synthetic loop records
# --------------------------------------------------------------------------

def mash_ratios(count):
    base, frac = mash.split_ratio(N)
    return mash.ratio_sequence(base, frac, count)


def perfect_loop(cycles=1024, offset=0.0):
    """Reference and fb edges of an ideal loop at N = 25.6, fb moved by offset."""
    ratios = mash_ratios(cycles)
    ref = 10e-9 + T_REF * np.arange(cycles)
    accumulated = np.concatenate([[0.0], np.cumsum(ratios[:-1] - N)])
    fb = ref + T_VCO * accumulated + offset
    return ref, fb, ratios


# --------------------------------------------------------------------------
# Phase error
# --------------------------------------------------------------------------

def test_ideal_loop_reads_zero_corrected_and_mash_wander_raw():
    ref, fb, ratios = perfect_loop(4096)
    result = measure.phase_error(ref, fb, ratios, N)
    assert result.phase_error_ps < 0.01
    assert result.peak_error_ps < 0.01
    raw_magnitude = np.mean(np.abs(result.raw)) * 1e12
    assert 120 < raw_magnitude < 170
    assert np.max(np.abs(result.raw)) * 1e12 > 300


@pytest.mark.parametrize("offset_ps", [50.0, -50.0])
def test_fb_offset_reads_with_its_sign(offset_ps):
    ref, fb, ratios = perfect_loop(offset=offset_ps * 1e-12)
    result = measure.phase_error(ref, fb, ratios, N)
    assert result.signed_error_ps == pytest.approx(offset_ps, abs=0.01)
    assert result.phase_error_ps == pytest.approx(abs(offset_ps), abs=0.01)
    assert result.peak_error_ps == pytest.approx(abs(offset_ps), abs=0.01)
    assert np.sign(result.raw_mean_ps) == np.sign(offset_ps)


def test_pairing_uses_nearest_reference_edge():
    ref, fb, ratios = perfect_loop(offset=1e-9)
    early_ref = np.concatenate([ref[0] - T_REF * np.arange(3, 0, -1), ref])
    result = measure.phase_error(early_ref, fb, ratios, N)
    assert result.reference_index == 3
    assert result.signed_error_ps == pytest.approx(1000.0, abs=0.01)


def test_wrong_ratio_order_is_seen():
    ref, fb, ratios = perfect_loop()
    swapped = ratios.copy()
    swapped[0::2], swapped[1::2] = ratios[1::2], ratios[0::2]
    result = measure.phase_error(ref, fb, swapped, N)
    assert result.peak_error_ps > 0.5 * T_VCO * 1e12


@pytest.mark.parametrize("where", ["first", "last"])
def test_peak_found_at_either_end_of_window(where):
    ref, fb, ratios = perfect_loop()
    bumped = fb.copy()
    index = -measure.PEAK_WINDOW if where == "first" else -1
    bumped[index] += 300e-12
    bumped[-measure.PEAK_WINDOW // 2] -= 200e-12
    result = measure.phase_error(ref, bumped, ratios, N)
    assert result.peak_error_ps == pytest.approx(300.0, abs=0.01)


def test_peak_ignores_error_before_window():
    ref, fb, ratios = perfect_loop()
    bumped = fb.copy()
    bumped[-measure.PEAK_WINDOW - 1] += 900e-12
    bumped[-10] -= 200e-12
    assert measure.phase_error(ref, bumped, ratios, N).peak_error_ps == pytest.approx(200.0, abs=0.01)


def test_phase_error_refuses_short_or_bad_input():
    ref, fb, ratios = perfect_loop()
    with pytest.raises(MeasureError):
        measure.phase_error(ref[:100], fb[:100], ratios, N)
    with pytest.raises(MeasureError):
        measure.phase_error(ref, fb, ratios[:500], N)
    bad = fb.copy()
    bad[7] = np.nan
    with pytest.raises(MeasureError):
        measure.phase_error(ref, bad, ratios, N)
    with pytest.raises(MeasureError):
        measure.phase_error(ref, fb, ratios + 0.5, N)
    with pytest.raises(MeasureError):
        measure.phase_error(ref[5:], fb, ratios, N)


# --------------------------------------------------------------------------
# Ratio log and sequence agreement
# --------------------------------------------------------------------------

def write_log(path, ratios, reset_word=9):
    lines = ["# flucap_mash BASE=25 FRAC=629146", "# time_ps word p", f"1000 r {reset_word}"]
    for index, ratio in enumerate(ratios):
        lines.append(f"{5000 + 6400 * index} {'ab'[index % 2]} {ratio - 16}")
    path.write_text("\n".join(lines) + "\n")


def test_ratio_log_reads_in_order(tmp_path):
    ratios = mash_ratios(40)
    write_log(tmp_path / "mash.log", ratios)
    log = measure.read_ratio_log(tmp_path / "mash.log")
    assert np.array_equal(log.ratios, ratios)
    assert log.reset_word == 9
    assert log.times[1] - log.times[0] == pytest.approx(6.4e-9)
    assert list(log.words[:3]) == ["a", "b", "a"]


def test_missing_ratio_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_ratio_log(tmp_path / "mash.log")


@pytest.mark.parametrize("text", [
    "",
    "1000 r 9\n",
    "5000 a 9\n",
    "1000 r 9\n5000 a x\n",
    "1000 r 9\n5000 a 9\n11400 a 11\n",
    "1000 r 9\n5000 c 9\n",
    "1000 r 9\n5000 a 9 extra\n",
    "1000 r 9\n5000 a 17\n",
])
def test_garbled_ratio_log_fails(tmp_path, text):
    (tmp_path / "mash.log").write_text(text)
    with pytest.raises(MeasureError):
        measure.read_ratio_log(tmp_path / "mash.log")


def test_sequence_latency_found_and_stated():
    expected = mash_ratios(400)
    delivered = np.concatenate([[25, 25], expected[:-5]])
    match = measure.match_sequences(expected, delivered)
    assert match.latency == 2
    assert match.overlap == 395
    late_start = expected[3:]
    assert measure.match_sequences(expected, late_start).latency == -3


def test_sequence_disagreement_fails():
    expected = mash_ratios(400)
    delivered = expected.copy()
    delivered[200] += 1
    with pytest.raises(MeasureError, match="disagree"):
        measure.match_sequences(expected, delivered)
    swapped = expected.copy()
    swapped[0::2], swapped[1::2] = expected[1::2], expected[0::2]
    with pytest.raises(MeasureError):
        measure.match_sequences(expected, swapped)


def test_regular_sequence_is_ambiguous():
    regular = np.tile([25, 26], 100)
    with pytest.raises(MeasureError, match="regular"):
        measure.match_sequences(regular, regular)
    assert measure.match_sequences(regular, regular, latency=0).latency == 0


# --------------------------------------------------------------------------
# Edges, frequency and counted ratios
# --------------------------------------------------------------------------

def test_sine_crossings_within_tenth_of_ps():
    frequency = 4e9
    time = np.arange(0, 5e-9, 1e-12)
    volts = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * time)
    rising = measure.crossings(time, volts, 1.35, "rising")
    falling = measure.crossings(time, volts, 1.35, "falling")

    # sin = 0.5 at 1/12 and 5/12 of a period
    period = 1 / frequency
    expected_rising = period / 12 + period * np.arange(rising.size)
    expected_falling = 5 * period / 12 + period * np.arange(falling.size)
    assert rising.size == 20 and falling.size == 20
    assert np.max(np.abs(rising - expected_rising)) < 0.1e-12
    assert np.max(np.abs(falling - expected_falling)) < 0.1e-12


def test_ramp_crossings_on_uneven_steps():
    time = np.array([0, 0.3, 1.0, 1.1, 1.5, 4.0, 4.2, 5.0]) * 1e-9
    volts = np.array([0, 0.54, 1.8, 1.8, 1.8, 0.0, 0.0, 1.8])
    assert measure.crossings(time, volts, 0.9, "rising") == pytest.approx([0.5e-9, 4.6e-9], abs=1e-16)
    assert measure.crossings(time, volts, 0.9, "falling") == pytest.approx([2.75e-9], abs=1e-16)


def test_crossing_refuses_bad_direction_and_trace():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.crossings(time, time, 0.5e-9, "up")
    with pytest.raises(MeasureError):
        measure.crossings(time, time[:-1], 0.5e-9, "rising")
    with pytest.raises(MeasureError):
        measure.crossings(time[::-1], time, 0.5e-9, "rising")
    with pytest.raises(MeasureError):
        measure.crossings(time, np.full(11, np.nan), 0.5, "rising")


def test_frequency_of_four_gigahertz():
    time = np.arange(0, 30e-9, 2e-12)
    volts = 0.9 + 0.6 * np.sin(2 * np.pi * 4e9 * time + 0.3)
    edges = measure.crossings(time, volts, 0.9, "rising")
    assert measure.frequency(edges, 100) / 1e9 == pytest.approx(4.000, abs=1e-4)
    assert measure.frequency(edges, 16, start=10e-9) / 1e9 == pytest.approx(4.000, abs=1e-4)
    with pytest.raises(MeasureError):
        measure.frequency(edges, edges.size)
    with pytest.raises(MeasureError):
        measure.frequency(edges, 16, start=28e-9)


def test_counted_ratios_in_order():
    ratios = np.array([21, 30, 25, 26, 24, 27, 22, 29, 23, 28, 25, 25])
    oscillator = 1e-9 + T_VCO * np.arange(ratios.sum() + 40)
    divider_delay = 0.73e-9
    fb_index = 3 + np.concatenate([[0], np.cumsum(ratios)])
    fb = oscillator[fb_index] + divider_delay
    assert np.array_equal(measure.counted_ratios(oscillator, fb), ratios)
    with pytest.raises(MeasureError):
        measure.counted_ratios(oscillator[10:], fb)
    with pytest.raises(MeasureError):
        measure.counted_ratios(oscillator, fb[:1])


def test_counted_ratios_stop_at_record_end():
    ratios = np.array([21, 30, 25, 26, 24, 27, 22, 29, 23, 28, 25, 25])
    oscillator = 1e-9 + T_VCO * np.arange(ratios.sum() + 40)
    fb_index = 3 + np.concatenate([[0], np.cumsum(ratios)])
    fb = oscillator[fb_index] + 0.73e-9

    # the run ends within the oscillator period after the last fb edge
    ends_inside = oscillator[oscillator < fb[-1] - 0.1e-12]
    assert fb[-1] - ends_inside[-1] < T_VCO
    assert np.array_equal(measure.counted_ratios(ends_inside, fb), ratios[:-1])

    # one oscillator edge past the last fb edge spans it
    ends_after = oscillator[oscillator < fb[-1] + T_VCO]
    assert np.array_equal(measure.counted_ratios(ends_after, fb), ratios)

    # ending more than one fb edge early is a broken record
    with pytest.raises(MeasureError):
        measure.counted_ratios(oscillator[oscillator < fb[-2] - 0.1e-12], fb)
    with pytest.raises(MeasureError):
        measure.counted_ratios(oscillator[oscillator < fb[1] - 0.1e-12], fb[:2])


def test_short_record_feeds_phase_error():
    ratios = mash_ratios(600)
    oscillator = T_VCO * np.arange(ratios.sum() + 100)
    fb = oscillator[5 + np.concatenate([[0], np.cumsum(ratios[:-1])])] + 40e-12
    ref = fb[0] - 40e-12 + T_REF * np.arange(fb.size)
    ends_inside = oscillator[oscillator < fb[-1] - 1e-12]
    counted = measure.counted_ratios(ends_inside, fb)
    assert counted.size == fb.size - 2
    result = measure.phase_error(ref, fb[:counted.size + 1], counted, N, reference_period=T_REF)
    assert result.error.size == fb.size - 1
    assert result.signed_error_ps == pytest.approx(40.0, abs=0.01)


def test_counted_ratios_feed_phase_error():
    ratios = mash_ratios(600)
    oscillator = T_VCO * np.arange(ratios.sum() + 100)
    fb = oscillator[5 + np.concatenate([[0], np.cumsum(ratios[:-1])])] + 40e-12
    ref = fb[0] - 40e-12 + T_REF * np.arange(fb.size)
    counted = measure.counted_ratios(oscillator, fb)
    result = measure.phase_error(ref, fb, counted, N, reference_period=T_REF)
    assert result.signed_error_ps == pytest.approx(40.0, abs=0.01)


# --------------------------------------------------------------------------
# Power
# --------------------------------------------------------------------------

def test_power_is_time_weighted():
    time = np.array([0, 1, 1.001, 1.999, 2, 4]) * 1e-9
    current = np.array([-5, -5, -15, -15, -5, -5]) * 1e-3
    assert measure.power_mw(time, current, 1.8, 0, 1e-9) == pytest.approx(9.0)
    assert measure.power_mw(time, current, 1.8, 0.5e-9, 2.5e-9) == pytest.approx(1.8 * 10.0 * 0.99975, rel=1e-3)


def test_power_refuses_bad_window_or_sign():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.power_mw(time, np.full(11, -1e-3), 1.8, 0, 2e-9)
    with pytest.raises(MeasureError):
        measure.power_mw(time, np.full(11, -1e-3), 1.8, 0.5e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        measure.power_mw(time, np.full(11, 1e-3), 1.8, 0, 1e-9)


# --------------------------------------------------------------------------
# wrdata files
# --------------------------------------------------------------------------

def test_wrdata_layouts(tmp_path):
    single = tmp_path / "single.txt"
    single.write_text(" time  v(a)  v(b)\n 0 1 2\n 1e-12 3 4\n")
    paired = tmp_path / "paired.txt"
    paired.write_text(" time  v(a)  time  v(b)\n 0 1 0 2\n 1e-12 3 1e-12 4\n")
    bare = tmp_path / "bare.txt"
    bare.write_text(" 0 1 2\n 1e-12 3 4\n")
    for data in (measure.read_wrdata(single), measure.read_wrdata(paired),
                 measure.read_wrdata(bare, ["v(a)", "v(b)"])):
        assert list(data) == ["time", "v(a)", "v(b)"]
        assert np.array_equal(data["v(b)"], [2, 4])
        with pytest.raises(MeasureError):
            data["v(c)"]


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 1\n",
    " time v(a)\n 0 1\n 1e-12 oops\n",
    " time v(a)\n 0 1\n 1e-12 2 3\n",
    " time v(a)\n 0 1\n 1e-12 nan\n",
    " time v(a)\n 0 1\n\n 1e-12 2\n",
    " time v(a)\n 1e-12 1\n 0 2\n",
    " time v(a) time v(b)\n 0 1 0 2\n 1e-12 3 2e-12 4\n",
    " time v(a) v(b)\n 0 1\n 1e-12 2\n",
    " time v(a)\n 0 1\n# note\n 1e-12 2\n",
    "\n time v(a)\n 0 1\n 1e-12 2\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_wrdata_missing_file_or_names(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")
    bare = tmp_path / "bare.txt"
    bare.write_text(" 0 1 2\n 1e-12 3 4\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(bare)
    with pytest.raises(MeasureError):
        measure.read_wrdata(bare, ["v(a)"])
    single = tmp_path / "single.txt"
    single.write_text(" time  v(a)\n 0 1\n 1e-12 3\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(single, ["v(z)"])


def test_wrdata_from_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "ramp.sp"
    deck.write_text(
        "wrdata reader case\n"
        "vramp a 0 pwl(0 0 1n 1 2n 3)\n"
        "rload a b 1k\n"
        "rdown b 0 1k\n"
        ".tran 10p 2n 0 10p\n"
        ".control\n"
        "set num_threads=1\n"
        "run\n"
        "set wr_vecnames\n"
        "wrdata paired.txt v(a) v(b)\n"
        "set wr_singlescale\n"
        "wrdata single.txt v(a) v(b) i(vramp)\n"
        ".endc\n"
        ".end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    for name in ("paired.txt", "single.txt"):
        data = measure.read_wrdata(tmp_path / name, ["v(a)", "v(b)"])
        assert np.interp(1.5e-9, data["time"], data["v(a)"]) == pytest.approx(2.0, abs=1e-6)
        assert np.interp(1.5e-9, data["time"], data["v(b)"]) == pytest.approx(1.0, abs=1e-6)
        assert measure.crossings(data["time"], data["v(a)"], 0.5, "rising") == pytest.approx([0.5e-9], abs=1e-15)
    assert measure.read_wrdata(tmp_path / "single.txt")["i(vramp)"][-1] == pytest.approx(-1.5e-3, rel=1e-6)


# --------------------------------------------------------------------------
# Loop records
# --------------------------------------------------------------------------

def oscillator_and_fb(delay):
    """A 4 GHz sine and fb edges made from its rising edges, `delay` later."""
    time = np.arange(0, 20e-9, 1e-12)
    swing = np.sin(2 * np.pi * 4e9 * time)
    rising = np.arange(1, 80) / 4e9
    fb = rising[::25] + delay
    return time, swing, fb


def test_clear_edges_avoids_coincident_polarity():
    time, swing, fb = oscillator_and_fb(0.5e-12)
    edges = measure.clear_edges(time, swing, fb)
    # rising edges sit 0.5 ps from fb, so the falling ones are taken
    assert np.sin(2 * np.pi * 4e9 * edges[0] + 0.01) < 0
    assert np.all(np.diff(measure.counted_ratios(edges, fb)) == 0)
    assert np.all(measure.counted_ratios(edges, fb) == 25)


def test_clear_edges_keeps_rising_when_fb_is_between():
    time, swing, fb = oscillator_and_fb(125e-12)
    edges = measure.clear_edges(time, swing, fb)
    assert np.sin(2 * np.pi * 4e9 * edges[0] + 0.01) > 0


MIDDLE = [(0, 5e-9)] * 4


def word_bits(time, fb, words):
    bits = []
    for bit in range(4):
        level = np.zeros_like(time)
        for cycle, word in enumerate(words):
            level[(time >= fb[cycle]) & (time < fb[cycle + 1])] = 1.8 * ((word >> bit) & 1)
        bits.append(level)
    return bits


def test_sampled_words_known_bits():
    time = np.linspace(0, 40e-9, 4001)
    fb = np.array([1e-9, 11e-9, 21e-9, 31e-9])
    words = [3, 12, 5]
    bits = word_bits(time, fb, words)
    assert list(measure.sampled_words(time, bits, fb, 1.8, MIDDLE)) == words
    # bits given MSB first read as another word
    assert list(measure.sampled_words(time, bits[::-1], fb, 1.8, MIDDLE)) != words


def test_sampled_words_read_at_closing_edge():
    # bit 0 of each word shows one cycle late, so it is read after the closing edge
    time = np.linspace(0, 50e-9, 5001)
    fb = np.array([1e-9, 11e-9, 21e-9, 31e-9, 41e-9])
    words = [3, 12, 5, 10]
    bits = word_bits(time, fb, words)
    late = word_bits(time, fb, [0] + words[:-1])[0]
    reads = [(1, 2e-9)] + [(0, 5e-9)] * 3
    got = measure.sampled_words(time, [late] + bits[1:], fb, 1.8, reads)
    assert list(got[:3]) == words[:3]


def test_sampled_words_needs_four_bits():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.sampled_words(time, [time] * 3, [0.1e-9, 0.5e-9], 1.8, MIDDLE[:3])


def test_sampled_words_outside_record():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.sampled_words(time, [time] * 4, [0.5e-9, 3e-9], 1.8, MIDDLE)


# --------------------------------------------------------------------------
# Reference-cycle means and clocked flags
# --------------------------------------------------------------------------

def test_cycle_means_remove_second_harmonic():
    # 30 mV rms at 8 GHz on 0.960 V, on a 5 ps grid with a few uneven steps
    time = np.union1d(np.arange(0, 70e-9, 5e-12), [12.3456e-9, 40.0013e-9])
    control = 0.960 + 0.030 * np.sqrt(2) * np.sin(2 * np.pi * 8e9 * time + 0.4)
    edges = 6.3e-9 + T_REF * np.arange(10)
    means = measure.cycle_means(time, control, edges)
    assert means.size == 9
    assert np.all(np.abs(means - 0.960) < 0.3e-3)
    assert np.max(np.abs(np.interp(edges, time, control) - 0.960)) > 0.02


def test_cycle_means_of_a_ramp():
    time = np.array([0, 1, 2.5, 3, 7, 10]) * 1e-9
    values = 2 * time / 1e-9
    means = measure.cycle_means(time, values, [0.5e-9, 2e-9, 6e-9])
    assert means == pytest.approx([2.5, 8.0])
    step = np.where(time < 3e-9, 0.0, 1.0)
    step[3] = 1.0
    later, earlier = measure.cycle_means(time, step, [3e-9, 7e-9, 10e-9]), measure.cycle_means(time, step, [0, 2e-9, 2.5e-9])
    assert later == pytest.approx([1.0, 1.0])
    assert earlier == pytest.approx([0.0, 0.0])


def test_cycle_means_refuse_bad_cycles():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.cycle_means(time, time, [1e-9, 12e-9])
    with pytest.raises(MeasureError):
        measure.cycle_means(time, time, [1e-9])
    with pytest.raises(MeasureError):
        measure.cycle_means(time, time, [3e-9, 2e-9])
    with pytest.raises(MeasureError):
        measure.cycle_means(time, time[:-1], [1e-9, 2e-9])


def flop_output(time, edges, bits, delay=0.3e-9):
    """A flop's output that takes each bit delay after the edge that opens its cycle."""
    level = np.zeros_like(time)
    for edge, bit in zip(edges, bits):
        level[time >= edge + delay] = 1.8 * bit
    return level


@pytest.mark.parametrize("bits", [[1, 0, 0, 1, 1, 0], [0, 1, 1, 0, 0, 1]])
def test_high_cycles_read_each_cycle(bits):
    time = np.arange(0, 60e-9, 5e-12)
    edges = 6.3e-9 + T_REF * np.arange(len(bits) + 1)
    level = flop_output(time, edges, bits)
    assert list(measure.high_cycles(time, level, edges, 0.9)) == [bool(bit) for bit in bits]
    assert int(np.sum(measure.high_cycles(time, level, edges, 0.9))) == 3


def test_high_cycles_refuse_bad_input():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.high_cycles(time, time, [5e-9, 11e-9], 0.9)
    with pytest.raises(MeasureError):
        measure.high_cycles(time, time, [5e-9], 0.9)
    with pytest.raises(MeasureError):
        measure.high_cycles(time, time, [1e-9, 5e-9], float("nan"))


# --------------------------------------------------------------------------
# Tolerant alignment
# --------------------------------------------------------------------------

def test_best_alignment_counts_mismatches():
    expected = mash_ratios(400)
    delivered = np.concatenate([[25, 25, 25], expected])
    delivered[100] += 2
    delivered[250] -= 1
    found = measure.best_alignment(expected, delivered)
    assert found.latency == 3
    assert found.mismatches == 2


def test_best_alignment_unrelated_sequences():
    expected = mash_ratios(400)
    other = np.random.default_rng(7).integers(22, 30, 400)
    with pytest.raises(MeasureError):
        measure.best_alignment(expected, other)


def test_best_alignment_too_short():
    with pytest.raises(MeasureError):
        measure.best_alignment([25] * 10, [25] * 10)


# --------------------------------------------------------------------------
# Widest pulse
# --------------------------------------------------------------------------

def pulses(spans, stop=20e-9, step=1e-12, edge=40e-12):
    """A 1.8 V trace high over each (rise, width) span, with linear edges."""
    time = np.arange(0, stop, step)
    level = np.zeros_like(time)
    for rise, width in spans:
        level = np.maximum(level, np.clip((time - rise) / edge + 0.5, 0, 1)
                           * np.clip((rise + width - time) / edge + 0.5, 0, 1))
    return time, 1.8 * level


@pytest.mark.parametrize("spans", [[(2e-9, 0.2e-9), (9e-9, 1.2e-9)], [(2e-9, 1.2e-9), (9e-9, 0.2e-9)]])
def test_widest_pulse_in_either_order(spans):
    time, level = pulses(spans)
    assert measure.widest_pulse(time, level, 0.9, 1e-9) == pytest.approx(1.2e-9, abs=1e-12)


def test_widest_pulse_skips_pulses_before_start_and_low_gaps():
    time, level = pulses([(2e-9, 3e-9), (9e-9, 0.25e-9)])
    # the 3 ns pulse rises before the start, and the 3.75 ns gap is low time
    assert measure.widest_pulse(time, level, 0.9, 4e-9) == pytest.approx(0.25e-9, abs=1e-12)


def test_widest_pulse_needs_a_whole_pulse():
    time, level = pulses([(18e-9, 5e-9)])
    with pytest.raises(MeasureError, match="no whole pulse"):
        measure.widest_pulse(time, level, 0.9, 1e-9)
    with pytest.raises(MeasureError):
        measure.widest_pulse(time, level[:-1], 0.9, 1e-9)
