# ==========================================================================
# test_drift.py  band search, lock point and drift of a fixed band
# ==========================================================================

import numpy as np
import pytest

from flucap import drift
from flucap.drift import DriftError


def ring(frequency=4.0e9, cycles=30, amplitude=0.6, step=5e-12, decay=None):
    """Differential tank swing on uneven time steps."""
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(0.5, 1.5, int(cycles / frequency / step))) * step
    envelope = amplitude if decay is None else amplitude * np.exp(-time / decay)
    return time, envelope * np.sin(2 * np.pi * frequency * time + 0.3)


def bank(top=4360.0, ratio=0.992, bands=32):
    """A bank whose frequency falls by a fixed ratio a code."""
    return [top * ratio**code for code in range(bands)]


class Counter:
    def __init__(self, values):
        self.values = values
        self.asked = []

    def __call__(self, band):
        self.asked.append(band)
        return self.values[band]


# --------------------------------------------------------------------------
# Oscillation
# --------------------------------------------------------------------------

def test_tone_known_frequency():
    time, swing = ring(4.0e9)
    assert drift.tone(time, swing, 10, 12, 0.2) == pytest.approx(4.0e9, rel=1e-4)
    time, swing = ring(2.0e9, cycles=30)
    assert drift.tone(time, swing, 10, 12, 0.2) == pytest.approx(2.0e9, rel=1e-4)


def test_tone_rejects_a_dying_ring():
    time, swing = ring(4.0e9, decay=1e-9)
    with pytest.raises(DriftError, match="no oscillation"):
        drift.tone(time, swing, 10, 12, 0.2)


@pytest.mark.parametrize("case", ["short", "nan", "shape", "count"])
def test_tone_garbled_fails(case):
    time, swing = ring(4.0e9, cycles=30)
    settle, count = 10, 12
    if case == "short":
        count = 25
    elif case == "nan":
        swing[40] = np.nan
    elif case == "shape":
        swing = swing[:-1]
    elif case == "count":
        count = 0
    with pytest.raises(DriftError):
        drift.tone(time, swing, settle, count, 0.2)


def test_common_mode_known_level():
    time, swing = ring(4.0e9)
    assert drift.common_mode(time, 0.55 + swing / 2, 0.55 - swing / 2, 10, 12) == pytest.approx(0.55, abs=1e-6)
    assert drift.common_mode(time, 0.30 + swing / 2, 0.30 - swing / 2, 10, 12) == pytest.approx(0.30, abs=1e-6)


def test_common_mode_averages_its_window_only():
    # the common mode falls 0.1 V a nanosecond, and the window runs from the
    # 11th to the 23rd rising crossing
    time, swing = ring(4.0e9)
    level = 0.7 - 0.1e9 * time
    middle = (17 - 0.3 / (2 * np.pi)) / 4.0e9
    assert drift.common_mode(time, level + swing / 2, level - swing / 2, 10, 12) == \
        pytest.approx(0.7 - 0.1e9 * middle, abs=1e-4)


@pytest.mark.parametrize("case", ["short", "nan", "shape"])
def test_common_mode_garbled_fails(case):
    time, swing = ring(4.0e9)
    tank_p, tank_n = 0.55 + swing / 2, 0.55 - swing / 2
    count = 12
    if case == "short":
        count = 25
    elif case == "nan":
        tank_n[30] = np.nan
    elif case == "shape":
        tank_p = tank_p[1:]
    with pytest.raises(DriftError):
        drift.common_mode(time, tank_p, tank_n, 10, count)


# --------------------------------------------------------------------------
# Band search
# --------------------------------------------------------------------------

def nearest(values, target):
    return min(range(len(values)), key=lambda code: abs(values[code] - target))


@pytest.mark.parametrize("start", [3, 16, 29])
def test_search_finds_the_nearest_band(start):
    values = bank()
    counter = Counter(values)
    targets = [3900.0, 4000.0, 4100.0]
    serving, heard = drift.serving_bands(counter, targets, 32, start)
    assert [item.band for item in serving] == [nearest(values, target) for target in targets]
    assert all(item.miss == 0 for item in serving)
    assert len(set(counter.asked)) == len(counter.asked) < 20
    assert heard == {band: values[band] for band in counter.asked}


def test_search_picks_the_closer_neighbour_either_side():
    values = [4100.0, 4060.0, 4030.0, 3990.0, 3950.0]
    serving, _ = drift.serving_bands(values.__getitem__, [4040.0, 4020.0], 5, 0)
    assert [item.band for item in serving] == [2, 2]
    values = [4100.0, 4070.0, 4030.0, 3990.0, 3950.0]
    serving, _ = drift.serving_bands(values.__getitem__, [4060.0, 4040.0], 5, 0)
    assert [item.band for item in serving] == [1, 2]


def test_search_reports_a_target_beyond_the_bank():
    values = bank(top=4060.0)
    serving, _ = drift.serving_bands(values.__getitem__, [4100.0, 3000.0], 32, 16)
    assert (serving[0].band, serving[1].band) == (0, 31)
    assert serving[0].miss == pytest.approx(40.0)
    assert serving[1].miss == pytest.approx(values[31] - 3000.0)


@pytest.mark.parametrize("case", ["rising", "nan", "zero", "start", "target"])
def test_search_garbled_fails(case):
    values = bank()
    targets = [4000.0]
    start = 16
    if case == "rising":
        values[10], values[11] = values[11], values[10]
        start = 10
    elif case == "nan":
        values[16] = float("nan")
    elif case == "zero":
        values[17] = 0.0
    elif case == "start":
        start = 31
    elif case == "target":
        targets = [float("nan")]
    with pytest.raises(DriftError):
        drift.serving_bands(values.__getitem__, targets, 32, start)


# --------------------------------------------------------------------------
# Lock point
# --------------------------------------------------------------------------

def test_lock_control_on_either_segment():
    # 100 MHz/V below vmid, 150 MHz/V above
    assert drift.lock_control(4030.0, 0.9, 0.4, 3960.0, 4000.0, 4060.0) == pytest.approx(1.1)
    assert drift.lock_control(3980.0, 0.9, 0.4, 3960.0, 4000.0, 4060.0) == pytest.approx(0.7)
    assert drift.lock_control(4000.0, 0.9, 0.4, 3960.0, 4000.0, 4060.0) == pytest.approx(0.9)


def test_lock_control_rails_beyond_the_band():
    assert drift.lock_control(4100.0, 0.9, 0.4, 3960.0, 4000.0, 4060.0) == pytest.approx(1.3)
    assert drift.lock_control(3900.0, 0.9, 0.4, 3960.0, 4000.0, 4060.0) == pytest.approx(0.5)


@pytest.mark.parametrize("args", [
    (4030.0, 0.9, 0.4, 4060.0, 4000.0, 3960.0),
    (4030.0, 0.9, 0.4, 4000.0, 4000.0, 4060.0),
    (4030.0, 0.9, 0.0, 3960.0, 4000.0, 4060.0),
    (4030.0, float("nan"), 0.4, 3960.0, 4000.0, 4060.0),
    (4030.0, None, 0.4, 3960.0, 4000.0, 4060.0),
])
def test_lock_control_garbled_fails(args):
    with pytest.raises(DriftError):
        drift.lock_control(*args)


# --------------------------------------------------------------------------
# Drift and margin
# --------------------------------------------------------------------------

@pytest.mark.parametrize("moved, change, index", [
    ([4005.0, 3992.0, 4001.0], -8.0, 1),
    ([3992.0, 4005.0, 4001.0], -8.0, 0),
    ([4009.0, 3995.0], 9.0, 0),
    ([3995.0, 4009.0], 9.0, 1),
])
def test_worst_drift_keeps_sign_in_both_orders(moved, change, index):
    assert drift.worst_drift(4000.0, moved) == (pytest.approx(change), index)


@pytest.mark.parametrize("reference, moved", [
    (4000.0, []),
    (4000.0, [4001.0, float("nan")]),
    (float("inf"), [4001.0]),
    ([4000.0, 4001.0], [4001.0]),
    (4000.0, ["garbled"]),
])
def test_worst_drift_garbled_fails(reference, moved):
    with pytest.raises(DriftError):
        drift.worst_drift(reference, moved)


@pytest.mark.parametrize("values, lowest, index", [
    ([7.4, -3.5, 11.3], -3.5, 1),
    ([-3.5, 7.4, 11.3], -3.5, 0),
    ([11.3, 7.4, -3.5], -3.5, 2),
])
def test_lowest_in_every_order(values, lowest, index):
    assert drift.lowest(values) == (pytest.approx(lowest), index)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], None, ["x"]])
def test_lowest_garbled_fails(values):
    with pytest.raises(DriftError):
        drift.lowest(values)


def test_margin_known_answer():
    # 4000 MHz in a band running 3950 to 4045, then 3985 to 4080 after a rise
    assert drift.hold_margin(4000.0, [3950.0, 3985.0], [4045.0, 4080.0]) == (pytest.approx(15.0), 1)
    assert drift.hold_margin(4000.0, [3985.0, 3950.0], [4080.0, 4045.0]) == (pytest.approx(15.0), 0)


def test_margin_low_and_high_side_in_both_orders():
    # one condition is short above the target, the other below it
    low, high = [3990.0, 3940.0], [4050.0, 4007.0]
    assert drift.hold_margin(4000.0, low, high) == (pytest.approx(7.0), 1)
    assert drift.hold_margin(4000.0, low[::-1], high[::-1]) == (pytest.approx(7.0), 0)
    low, high = [3994.0, 3940.0], [4050.0, 4007.0]
    assert drift.hold_margin(4000.0, low, high) == (pytest.approx(6.0), 0)


def test_margin_is_negative_once_the_target_leaves_the_band():
    assert drift.hold_margin(4000.0, [3950.0, 4012.0], [4045.0, 4100.0]) == (pytest.approx(-12.0), 1)


def test_margin_of_a_missed_bank():
    assert drift.hold_margin(4100.0, [4040.0], [4130.0], miss=20.0) == (pytest.approx(-20.0), 0)
    assert drift.hold_margin(4100.0, [4040.0], [4090.0], miss=5.0) == (pytest.approx(-10.0), 0)


@pytest.mark.parametrize("target, low, high, miss", [
    (4000.0, [3950.0], [4045.0, 4050.0], 0.0),
    (4000.0, [], [], 0.0),
    (4000.0, [4050.0], [3950.0], 0.0),
    (4000.0, [3950.0, float("nan")], [4045.0, 4050.0], 0.0),
    (4000.0, [3950.0], [4045.0], -1.0),
    (None, [3950.0], [4045.0], 0.0),
])
def test_margin_garbled_fails(target, low, high, miss):
    with pytest.raises(DriftError):
        drift.hold_margin(target, low, high, miss=miss)
