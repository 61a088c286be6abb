# ==========================================================================
# test_chain.py  chain testbench measurements on known signals
# ==========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import chain  # noqa: E402
from flucap.measure import MeasureError  # noqa: E402

VDD = 1.8


# --------------------------------------------------------------------------
# Word schedule
# --------------------------------------------------------------------------

def test_schedule_fills_the_unselected_word():
    changes, edges = chain.word_schedule(0.0, False, [24, 21, 30], 0.2e-9, 0.8e-9)
    assert [(slot, ratio) for _, slot, ratio in changes] == [("b", 21), ("a", 30)]
    assert np.allclose([time for time, _, _ in changes], [0.8e-9, 5.6e-9])
    assert np.allclose(edges, [0.0, 4.8e-9, 9.0e-9])


def test_schedule_follows_the_starting_select():
    changes, _ = chain.word_schedule(0.0, True, [24, 21, 30], 0.2e-9, 0.8e-9)
    assert [slot for _, slot, _ in changes] == ["a", "b"]


def test_pwl_holds_between_changes():
    text = chain.pwl([(0.0, 0), (1e-9, 1), (2e-9, 1), (3e-9, 0)], VDD, 1e-10)
    values = [float(x) for x in text.split()]
    times, levels = values[0::2], values[1::2]
    assert np.allclose(times, [0, 1e-9, 1.1e-9, 3e-9, 3.1e-9])
    assert levels == [0, 0, 1.8, 1.8, 0]


# --------------------------------------------------------------------------
# Counts and words
# --------------------------------------------------------------------------

def test_count_errors_counts_each_wrong_cycle():
    assert chain.count_errors([21, 22, 30], [21, 21, 30]) == 1
    assert chain.count_errors([21, 21, 30], [21, 22, 30]) == 1
    assert chain.count_errors([16, 31], [16, 31]) == 0


@pytest.mark.parametrize("counts, expected", [([], []), ([21, 22], [21])])
def test_count_errors_refuses_bad_lists(counts, expected):
    with pytest.raises(MeasureError):
        chain.count_errors(counts, expected)


PERIOD = 200e-12


def fb_train(ratios, delays, start=1e-9):
    """fb edges after the given input periods, each delayed by its own amount after the input
    crossing that makes it."""
    crossing = start + PERIOD * np.concatenate([[0], np.cumsum(ratios)])
    return crossing + np.asarray(delays)


@pytest.mark.parametrize("first, second", [(-3e-12, 2e-12), (2e-12, -3e-12)])
def test_count_holds_with_fb_near_an_input_crossing(first, second):
    inputs = 1e-9 - 5 * PERIOD + PERIOD * np.arange(140)
    ratios = [21, 24, 21, 30]
    fb = fb_train(ratios, [first, second, first, second, first])
    counts, steps = chain.cycle_counts(inputs, fb)
    assert counts.tolist() == ratios
    assert np.max(steps) == pytest.approx(5e-12 / PERIOD)


def test_count_sees_a_whole_extra_period():
    inputs = 1e-9 - 5 * PERIOD + PERIOD * np.arange(140)
    fb = fb_train([21, 25, 21], [2e-12, -3e-12, 2e-12, -3e-12])
    assert chain.cycle_counts(inputs, fb)[0].tolist() == [21, 25, 21]
    assert chain.cycle_counts(inputs, fb + np.array([0, 0, PERIOD, PERIOD]))[0].tolist() == [21, 26, 21]


def test_count_refuses_an_undecided_phase_step():
    inputs = 1e-9 - 5 * PERIOD + PERIOD * np.arange(140)
    fb = fb_train([21, 24], [60e-12, 150e-12, 60e-12])
    with pytest.raises(MeasureError):
        chain.cycle_counts(inputs, fb)


@pytest.mark.parametrize("inputs", [
    np.delete(1e-9 - 5 * PERIOD + PERIOD * np.arange(140), 40),
    np.insert(1e-9 - 5 * PERIOD + PERIOD * np.arange(140), 40, 1e-9 + 35.5 * PERIOD),
    np.array([1e-9]),
    np.where(np.arange(140) == 60, np.nan, 1e-9 + PERIOD * np.arange(140)),
])
def test_count_refuses_a_garbled_input(inputs):
    with pytest.raises(MeasureError):
        chain.cycle_counts(inputs, fb_train([21, 24, 21], [60e-12] * 4))


def test_count_refuses_fb_outside_the_input_record():
    inputs = 1e-9 + PERIOD * np.arange(50)
    with pytest.raises(MeasureError):
        chain.cycle_counts(inputs, fb_train([21, 30], [60e-12] * 3))
    with pytest.raises(MeasureError):
        chain.cycle_counts(inputs, np.array([0.5e-9, 2e-9]))


def test_record_ending_after_the_last_fb_edge_drops_it():
    # the run stops 80 ps after its last fb edge, before the next input crossing
    fb = fb_train([25, 25, 25, 25], [60e-12] * 5, start=4e-9)
    inputs = 1e-9 + PERIOD * np.arange(130)
    inputs = inputs[inputs < fb[-1] + 80e-12]
    kept = chain.counted_fb_edges(inputs, fb)
    assert np.allclose(kept, fb[:-1])
    assert chain.cycle_counts(inputs, kept)[0].tolist() == [25, 25, 25]


def test_counted_cycles_match_the_delivered_words():
    # the power pass's record ends 80 ps after its last fb edge
    t = np.arange(0, 24.14e-9, 5e-12)
    phase = 2 * np.pi * t / PERIOD
    fb_times = fb_train([25] * 4, [60e-12] * 5, start=4e-9)
    fb = np.where(np.any([(t >= edge) & (t < edge + 2e-9) for edge in fb_times], axis=0), VDD, 0.0)
    high = np.full(t.size, VDD)
    low = np.zeros(t.size)
    v = {"input": np.sin(phase), "fb": fb, "p0": high, "p1": low, "p2": low, "p3": high}
    assert t[-1] < fb_times[-1] + PERIOD
    counts, delivered, edges, _ = chain.counted_cycles(t, v, VDD)
    assert counts.tolist() == [25, 25]
    assert delivered.tolist() == [25, 25]
    assert len(edges) == 4


def test_off_grid_finds_a_partial_swallow():
    edges = 1e-9 + PERIOD * np.cumsum([0, 2, 2, 3, 2.2, 1.8, 2])
    assert chain.off_grid(edges, PERIOD) == pytest.approx(0.2 * PERIOD)
    assert chain.off_grid(edges[:4], PERIOD) == pytest.approx(0.0, abs=1e-18)
    assert chain.off_grid(1e-9 + PERIOD * np.cumsum([0, 2, 1.6]), PERIOD) == pytest.approx(0.4 * PERIOD)
    with pytest.raises(MeasureError):
        chain.off_grid([1e-9], PERIOD)
    with pytest.raises(MeasureError):
        chain.off_grid(edges[::-1], PERIOD)
    with pytest.raises(MeasureError):
        chain.off_grid(edges, 0.0)


def test_word_reads_p0_as_the_low_bit():
    t = np.array([0.0, 1.0])
    bits = [np.full(2, VDD), np.zeros(2), np.full(2, VDD), np.zeros(2)]
    assert chain.word_at(t, bits, [0.5], VDD).tolist() == [5]
    assert chain.word_at(t, bits[::-1], [0.5], VDD).tolist() == [10]


# --------------------------------------------------------------------------
# Timing
# --------------------------------------------------------------------------

def test_delay_and_slack_against_the_clock():
    clock = [0.0, 1.0, 2.0]
    assert np.allclose(chain.edge_delays(clock, [0.3, 1.5]), [0.3, 0.5])
    assert np.allclose(chain.edge_slack(clock, [0.3, 1.5]), [0.7, 0.5])


def test_delay_needs_an_earlier_clock_edge():
    with pytest.raises(MeasureError):
        chain.edge_delays([1.0, 2.0], [0.5])
    with pytest.raises(MeasureError):
        chain.edge_slack([1.0, 2.0], [2.5])


# --------------------------------------------------------------------------
# Simulator output
# --------------------------------------------------------------------------

def test_missing_or_garbled_output_fails(tmp_path):
    with pytest.raises(MeasureError):
        chain.read_columns(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 2\n1 2 x\n")
    with pytest.raises(MeasureError):
        chain.read_columns(garbled)


def test_columns_come_back_by_name(tmp_path):
    rows = np.zeros((3, 2 * len(chain.COLUMNS)))
    rows[:, 0::2] = np.array([[0.0], [1.0], [2.0]])
    rows[:, 2 * chain.COLUMNS.index("fb") + 1] = [0.0, VDD, 0.0]
    path = tmp_path / "good.dat"
    np.savetxt(path, rows)
    t, v = chain.read_columns(path)
    assert t.tolist() == [0.0, 1.0, 2.0]
    assert v["fb"].tolist() == [0.0, VDD, 0.0]


def test_failed_run_is_recognised():
    assert chain.FAILURE.search("Error: no such vector fb")
    assert chain.FAILURE.search("doAnalyses: TRAN:  Timestep too small")
    assert not chain.FAILURE.search("Note: Simulation executed from .control section")


def test_read_is_the_clock_edge_that_ends_mod_out():
    assert np.allclose(chain.read_times([0.0, 1.0, 2.0, 3.0], [1.05, 2.9]), [1.0, 2.0])
    with pytest.raises(MeasureError):
        chain.read_times([1.0, 2.0], [0.5])


def test_read_margins_take_the_nearest_changes():
    setup, hold = chain.read_margins([(2.0, 2.0), (5.0, 5.5)], [1.2, 2.3, 4.0, 6.5])
    assert np.allclose(setup, [0.8, 1.0])
    assert np.allclose(hold, [0.3, 1.0])
    setup, hold = chain.read_margins([(2.0, 2.0)], [2.3, 1.2])
    assert np.allclose(setup, [0.8]) and np.allclose(hold, [0.3])


def test_lookahead_bits_come_from_the_cycle_before():
    t = np.array([0.0, 10.0, 10.001, 20.0, 20.001, 30.0])
    high, low = np.full(6, VDD), np.zeros(6)
    step_up = np.array([0.0, 0.0, VDD, VDD, VDD, VDD])
    # p1 rises in the second cycle, so only the third cycle counts it
    words = chain.delivered_words(t, [low, step_up, low, low], np.array([0.0, 10.0, 20.0, 30.0]), VDD)
    assert words.tolist() == [0, 2]
    words = chain.delivered_words(t, [step_up, low, low, high], np.array([0.0, 10.0, 20.0, 30.0]), VDD)
    assert words.tolist() == [9, 9]
    words = chain.delivered_words(t, [low, np.array([0.0, 0.0, 0.0, 0.0, VDD, VDD]), low, low],
                                  np.array([0.0, 10.0, 20.0, 30.0]), VDD)
    assert words.tolist() == [0, 0]


# --------------------------------------------------------------------------
# Corners and the late-word case
# --------------------------------------------------------------------------

def test_count_frequency_follows_process_and_passives():
    assert chain.count_frequency("tt", "typ") == pytest.approx(4.595e9 * 1.122)
    assert chain.count_frequency("ss", "high") == pytest.approx(4.487e9 * 1.122)
    assert chain.count_frequency("ff", "low") == pytest.approx(4.693e9 * 1.122)
    # tt transistors with low passives take the fast corner's band top, high ones their own
    assert chain.count_frequency("tt", "low") == pytest.approx(4.693e9 * 1.122)
    assert chain.count_frequency("tt", "high") == pytest.approx(4.595e9 * 1.122)
    with pytest.raises(MeasureError):
        chain.count_frequency("sf", "typ")


def test_sequence_errors_count_wrong_and_missing_cycles():
    assert chain.sequence_errors([24, 21, 30], [24, 21, 30]) == 0
    assert chain.sequence_errors([24, 22, 30], [24, 21, 30]) == 1
    assert chain.sequence_errors([24, 21], [24, 21, 30]) == 1
    assert chain.sequence_errors([24, 21, 30, 25], [24, 21, 30]) == 0
    with pytest.raises(MeasureError):
        chain.sequence_errors([24], [])


def test_lookahead_flips_see_the_unselected_word():
    # interval 1 selects b, so a moves from the warm-up word 24 to 26 during it
    assert chain.lookahead_flips([24, 21, 26, 21], False, 21) == {("a", 1, "rise")}
    assert chain.lookahead_flips([24, 21, 26, 21], True, 21) == {("b", 1, "rise")}
    # interval 2 selects a, so b moves from 26 to 21, every bit flipping
    assert chain.lookahead_flips([24, 26, 21, 21], False, 21) == {
        ("b", 0, "rise"), ("b", 1, "fall"), ("b", 2, "rise"), ("b", 3, "fall")}
    assert chain.lookahead_flips([24, 25, 26, 21], False, 21) == set()


@pytest.mark.parametrize("start_selects_b", [False, True])
def test_late_sequence_flips_every_bit_both_ways_in_both_slots(start_selects_b):
    flips = chain.lookahead_flips([chain.WARMUP_RATIO] + chain.LATE_SEQUENCE, start_selects_b, 21)
    assert flips == {(slot, bit, way) for slot in "ab" for bit in range(4) for way in ("rise", "fall")}


def test_duty_cycle_of_a_known_clock():
    rises = np.arange(5) * 1.0
    assert chain.duty_cycle(rises, rises[:-1] + 0.45) == pytest.approx(0.45)
    assert chain.duty_cycle(rises, rises[:-1] + 0.55) == pytest.approx(0.55)
    with pytest.raises(MeasureError):
        chain.duty_cycle(rises, rises[:-2] + 0.5)
    with pytest.raises(MeasureError):
        chain.duty_cycle([0.0], [0.5])
