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
