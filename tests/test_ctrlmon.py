# ==========================================================================
# test_ctrlmon.py  window comparator thresholds, response and flop follow
# ==========================================================================

import numpy as np
import pytest

from flucap import ctrlmon
from flucap.ctrlmon import CtrlmonError

SUPPLY = 1.8


def comparator(ctrl, assert_at, release_at, rising=True):
    """Ideal comparator with hysteresis on a ctrl trace: asserts when ctrl
    passes assert_at and releases when it comes back past release_at."""
    state, out = False, []
    for level in ctrl:
        if rising:
            state = level >= assert_at if not state else level > release_at
        else:
            state = level <= assert_at if not state else level < release_at
        out.append(SUPPLY if state else 0.0)
    return np.asarray(out)


def ramps(vmid=0.9, span=(0.34, 0.50), points=4001):
    """ctrl up through the upper span and back, then down through the lower one and back."""
    up = np.linspace(vmid + span[0], vmid + span[1], points)
    down = np.linspace(vmid - span[0], vmid - span[1], points)
    ctrl = np.concatenate([up, up[::-1], down, down[::-1]])
    time = np.arange(ctrl.size) * 1e-8
    half = 2 * points
    high_span = (time[0], time[half - 1])
    low_span = (time[half], time[-1])
    return time, ctrl, high_span, low_span


def record(high=(1.32, 1.305), low=(0.48, 0.492)):
    time, ctrl, high_span, low_span = ramps()
    return ({"time": time, "ctrl": ctrl, "above": comparator(ctrl, *high),
             "below": comparator(ctrl, *low, rising=False)}, high_span, low_span)


# --------------------------------------------------------------------------
# Thresholds
# --------------------------------------------------------------------------

def test_window_known_levels():
    data, high_span, low_span = record()
    levels = ctrlmon.window_thresholds(data, SUPPLY, high_span, low_span)
    assert levels["high"] == pytest.approx(1.32, abs=1e-4)
    assert levels["high_release"] == pytest.approx(1.305, abs=1e-4)
    assert levels["high_hysteresis"] == pytest.approx(0.015, abs=2e-4)
    assert levels["low"] == pytest.approx(0.48, abs=1e-4)
    assert levels["low_release"] == pytest.approx(0.492, abs=1e-4)
    assert levels["low_hysteresis"] == pytest.approx(0.012, abs=2e-4)


def test_window_outputs_swapped_fails():
    data, high_span, low_span = record()
    data["above"], data["below"] = data["below"], data["above"]
    with pytest.raises(CtrlmonError):
        ctrlmon.window_thresholds(data, SUPPLY, high_span, low_span)


def test_window_output_stuck_fails():
    data, high_span, low_span = record()
    data["above"] = np.zeros_like(data["above"])
    with pytest.raises(CtrlmonError, match="0 crossings"):
        ctrlmon.window_thresholds(data, SUPPLY, high_span, low_span)


def test_window_chatter_fails():
    data, high_span, low_span = record(high=(1.32, 1.3201))
    time, ctrl = data["time"], data["ctrl"]
    noisy = ctrl + 0.002 * np.sin(np.arange(ctrl.size))
    data["above"] = comparator(noisy, 1.32, 1.3201)
    with pytest.raises(CtrlmonError, match="crossings"):
        ctrlmon.window_thresholds(data, SUPPLY, high_span, low_span)


def test_window_nan_fails():
    data, high_span, low_span = record()
    data["below"] = data["below"].copy()
    data["below"][-10] = np.nan
    with pytest.raises(CtrlmonError):
        ctrlmon.window_thresholds(data, SUPPLY, high_span, low_span)


def test_switch_levels_empty_window_fails():
    data, _, _ = record()
    with pytest.raises(CtrlmonError, match="no samples"):
        ctrlmon.switch_levels(data["time"], data["ctrl"], data["above"], SUPPLY, 1.0, 2.0)


def test_spread_known_sigma():
    assert ctrlmon.spread([0.41, 0.42, 0.43]) == pytest.approx(0.01)
    assert ctrlmon.spread([0.43, 0.42, 0.41]) == pytest.approx(0.01)


@pytest.mark.parametrize("values", [[0.42], [], [0.42, np.nan]])
def test_spread_bad_input_fails(values):
    with pytest.raises(CtrlmonError):
        ctrlmon.spread(values)


# --------------------------------------------------------------------------
# Response
# --------------------------------------------------------------------------

def step_record(delay, threshold=1.32, falling=False):
    time = np.arange(0, 1e-6, 1e-10)
    start, edge = 100e-9, 2e-9
    low, high = (0.9, threshold + 0.05) if not falling else (0.9, threshold - 0.05)
    ctrl = np.interp(time, [0, start, start + edge], [low, low, high])
    crossing = start + edge * (threshold - low) / (high - low)
    output = np.interp(time, [0, crossing + delay - 1e-9, crossing + delay + 1e-9], [0, 0, SUPPLY])
    return time, ctrl, output


def test_response_known_delay():
    time, ctrl, output = step_record(40e-9)
    assert ctrlmon.response(time, ctrl, output, 1.32, SUPPLY, "rising", 0, 1e-6) == pytest.approx(40e-9, rel=1e-3)


def test_response_known_delay_falling():
    time, ctrl, output = step_record(75e-9, threshold=0.48, falling=True)
    assert ctrlmon.response(time, ctrl, output, 0.48, SUPPLY, "falling", 0, 1e-6) == pytest.approx(75e-9, rel=1e-3)


def test_response_wrong_direction_fails():
    time, ctrl, output = step_record(40e-9)
    with pytest.raises(CtrlmonError, match="0 crossings"):
        ctrlmon.response(time, ctrl, output, 1.32, SUPPLY, "falling", 0, 1e-6)


def test_response_no_output_fails():
    time, ctrl, _ = step_record(40e-9)
    with pytest.raises(CtrlmonError, match="never rose"):
        ctrlmon.response(time, ctrl, np.zeros_like(time), 1.32, SUPPLY, "rising", 0, 1e-6)


# --------------------------------------------------------------------------
# Flop follow
# --------------------------------------------------------------------------

def flop(time, output, period=6.4e-9, clock_to_q=0.3e-9):
    """An ideal D flop on a clock of the given period."""
    edges = np.arange(period / 2, time[-1], period)
    sampled = np.interp(edges, time, output) > SUPPLY / 2
    q = np.zeros_like(time)
    for edge, level in zip(edges, sampled):
        q[time >= edge + clock_to_q] = SUPPLY if level else 0.0
    return q


def pulse(start=200e-9, stop=600e-9):
    time = np.arange(0, 1e-6, 5e-11)
    output = np.where((time > start) & (time < stop), SUPPLY, 0.0)
    return time, output


def test_follow_clean():
    time, output = pulse()
    assert ctrlmon.follow_errors(time, output, flop(time, output), SUPPLY, 6.4e-9, 0) == 0


def test_follow_stuck_flop():
    time, output = pulse()
    assert ctrlmon.follow_errors(time, output, np.zeros_like(time), SUPPLY, 6.4e-9, 0) == 2


def test_follow_late_flop():
    time, output = pulse()
    late = flop(time, output, period=20e-9)
    assert ctrlmon.follow_errors(time, output, late, SUPPLY, 6.4e-9, 0) >= 1


def test_follow_inverted_flop():
    time, output = pulse()
    inverted = SUPPLY - flop(time, output)
    assert ctrlmon.follow_errors(time, output, inverted, SUPPLY, 6.4e-9, 0) >= 1


def test_follow_ignores_edges_before_start():
    time, output = pulse()
    q = flop(time, output)
    q[time < 100e-9] = SUPPLY
    q[time < 50e-9] = 0
    assert ctrlmon.follow_errors(time, output, q, SUPPLY, 6.4e-9, 150e-9) == 0


def test_follow_no_edges_fails():
    time, output = pulse()
    with pytest.raises(CtrlmonError, match="never switched"):
        ctrlmon.follow_errors(time, np.zeros_like(time), np.zeros_like(time), SUPPLY, 6.4e-9, 0)
