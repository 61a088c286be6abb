# ==========================================================================
# test_offset.py  static phase offset from net charge a cycle
# ==========================================================================

import numpy as np
import pytest

from flucap import offset
from flucap.offset import OffsetError, Run

PERIOD = 6.4e-9
ICP = 200e-6
CAPACITANCE = 170e-12
DC_CHARGE = 7.4e-15             # 1.16 uA drawn by the multiplier over a cycle


def synthetic_run(tau, lock=37e-12):
    """A run whose filter holds still at fb lock seconds after ref."""
    charge = DC_CHARGE + ICP * (tau - lock)
    return Run(tau, charge, (charge - DC_CHARGE) / CAPACITANCE, 64)


def pulse_train(tau, cycles=40, pulse=200e-12, step=1e-12):
    """Pump current of ICP for pulse + tau after each ref edge, and a filter that integrates it."""
    time = np.arange(0, cycles * PERIOD, step)
    phase = time % PERIOD
    start = 1e-9
    current = np.where((phase >= start) & (phase < start + pulse + tau), ICP, 0.0) - DC_CHARGE / PERIOD
    voltage = 0.9 + np.cumsum(current) * step / CAPACITANCE
    ref = np.arange(cycles) * PERIOD + start
    return time, current + DC_CHARGE / PERIOD, voltage, ref, ref + tau


# --------------------------------------------------------------------------
# Zero crossing
# --------------------------------------------------------------------------

def test_known_offset_and_scales():
    result = offset.static_offset([synthetic_run(tau) for tau in (-50e-12, 0.0, 50e-12)])
    assert result.offset == pytest.approx(37e-12, abs=1e-15)
    assert result.pump_current == pytest.approx(ICP, rel=1e-9)
    assert result.capacitance == pytest.approx(CAPACITANCE, rel=1e-9)
    assert result.dc_charge == pytest.approx(DC_CHARGE, rel=1e-9)


def test_negative_offset_keeps_its_sign():
    runs = [synthetic_run(tau, lock=-42e-12) for tau in (-50e-12, 50e-12)]
    assert offset.static_offset(runs).offset == pytest.approx(-42e-12, abs=1e-15)


def test_swapped_sense_fails():
    runs = [synthetic_run(tau) for tau in (-50e-12, 0.0, 50e-12)]
    swapped = [Run(run.offset, 2 * DC_CHARGE - run.charge, -run.drift, run.cycles) for run in runs]
    with pytest.raises(OffsetError):
        offset.static_offset(swapped)


def test_runs_in_any_order():
    runs = [synthetic_run(tau) for tau in (50e-12, -50e-12, 0.0)]
    assert offset.static_offset(runs).offset == pytest.approx(37e-12, abs=1e-15)


def test_bent_gain_uses_the_bracketing_pair():
    # The gain rises by half above +40 ps, and the lock lies at +70 ps
    def bent(tau):
        net = ICP * (min(tau, 40e-12) + 1.5 * max(tau - 40e-12, 0.0) - 85e-12)
        return Run(tau, DC_CHARGE + net, net / CAPACITANCE, 64)

    result = offset.static_offset([bent(tau) for tau in (-20e-12, 40e-12, 100e-12)])
    assert result.offset == pytest.approx(70e-12, abs=1e-15)
    assert result.pump_current == pytest.approx(1.5 * ICP, rel=1e-9)
    assert result.dc_charge == pytest.approx(DC_CHARGE, rel=1e-9)


def test_lock_outside_the_runs_is_extrapolated():
    result = offset.static_offset([synthetic_run(tau, lock=-80e-12) for tau in (-20e-12, 40e-12, 100e-12)])
    assert result.offset == pytest.approx(-80e-12, abs=1e-15)


def test_drift_that_does_not_rise_fails():
    runs = [synthetic_run(tau) for tau in (-50e-12, 0.0, 50e-12)]
    middle = runs[1]
    bent = [runs[0], Run(middle.offset, middle.charge, 3 * runs[2].drift, 64), runs[2]]
    with pytest.raises(OffsetError):
        offset.static_offset(bent)


@pytest.mark.parametrize("case", ["none", "one", "same", "nan"])
def test_missing_runs_fail(case):
    runs = {
        "none": [],
        "one": [synthetic_run(0.0)],
        "same": [synthetic_run(0.0), synthetic_run(0.0)],
        "nan": [synthetic_run(0.0), Run(50e-12, np.nan, 1e-6, 64)],
    }[case]
    with pytest.raises(OffsetError):
        offset.static_offset(runs)


# --------------------------------------------------------------------------
# One run from waveforms
# --------------------------------------------------------------------------

def test_pulse_train_charge_and_drift():
    time, current, voltage, ref, fb = pulse_train(30e-12)
    run = offset.measure_run(time, current, voltage, ref, fb, 6, 32, 0.5e-9, PERIOD)
    assert run.offset == pytest.approx(30e-12, abs=1e-15)
    assert run.charge == pytest.approx(ICP * 230e-12, rel=0.01)
    net = ICP * 230e-12 - DC_CHARGE
    assert run.drift == pytest.approx(net / CAPACITANCE, rel=0.01)


def test_pulse_trains_give_the_lock_offset():
    # DC_CHARGE is ICP x 37 ps, so the filter holds still with 37 ps less pulse than 200 ps
    runs = []
    for tau in (-60e-12, 0.0, 60e-12):
        time, current, voltage, ref, fb = pulse_train(tau)
        runs.append(offset.measure_run(time, current, voltage, ref, fb, 6, 32, 0.5e-9, PERIOD))
    result = offset.static_offset(runs)
    assert result.offset == pytest.approx(-163e-12, abs=2e-12)


def test_cycle_charges_known_answer():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where((time % 1e-9) < 0.25e-9, 1e-3, 0.0)
    charges = offset.cycle_charges(time, current, [0.5e-9, 1.5e-9, 2.5e-9])
    assert charges == pytest.approx([0.25e-12, 0.25e-12], rel=0.01)


def test_edges_paired_within_half_a_period():
    ref = np.arange(5) * PERIOD
    assert offset.paired_offsets(ref, ref - 20e-12, PERIOD) == pytest.approx([-20e-12] * 5, abs=1e-18)
    with pytest.raises(OffsetError):
        offset.paired_offsets(ref, ref + PERIOD / 2, PERIOD)


def test_window_inside_the_record():
    time, current, voltage, ref, fb = pulse_train(10e-12, cycles=20)
    with pytest.raises(OffsetError):
        offset.measure_run(time, current, voltage, ref, fb, 0, 8, 2e-9, PERIOD)
    with pytest.raises(OffsetError):
        offset.measure_run(time, current, voltage, ref, fb, 12, 8, 0.5e-9, PERIOD)


@pytest.mark.parametrize("case", ["short", "nan", "backwards", "edges"])
def test_garbled_waveforms_fail(case):
    time, current, voltage, ref, fb = pulse_train(0.0, cycles=10)
    if case == "short":
        ref = ref[:2]
    elif case == "nan":
        current = current.copy()
        current[100] = np.nan
    elif case == "backwards":
        time = time[::-1].copy()
    elif case == "edges":
        fb = np.array([])
    with pytest.raises(OffsetError):
        offset.measure_run(time, current, voltage, ref, fb, 1, 8, 0.5e-9, PERIOD)


# --------------------------------------------------------------------------
# Drift less the filter's settling
# --------------------------------------------------------------------------

def settling_windows(drifts, amplitudes, ratio=0.83, samples=11):
    k = np.arange(samples)
    return [0.9 + drift * k + amplitude * ratio ** k for drift, amplitude in zip(drifts, amplitudes)]


def two_node_train(taus, cycles, pulse=200e-12, step=2e-12, c2=8e-12, cm=160e-12, r1=4e3):
    """Pump pulses into C2, which feeds the multiplier's capacitance through R1;
    the multiplier draws DC_CHARGE a cycle. Each tau holds for its count of cycles."""
    offsets = np.repeat(taus, cycles)
    time = np.arange(0, offsets.size * PERIOD, step)
    cycle = np.minimum((time // PERIOD).astype(int), offsets.size - 1)
    phase = time - cycle * PERIOD
    start = 1e-9
    current = np.where((phase >= start) & (phase < start + pulse + offsets[cycle]), ICP, 0.0)
    pump, zero = 0.9, 0.9
    voltage = np.empty_like(time)
    for index, value in enumerate(current):
        voltage[index] = zero
        flow = (pump - zero) / r1
        pump += (value - flow) * step / c2
        zero += (flow - DC_CHARGE / PERIOD) * step / cm
    ref = np.arange(offsets.size) * PERIOD + start
    return time, current, voltage, ref, ref + offsets


def test_settled_drifts_known_answer():
    settling = offset.settled_drifts(settling_windows([-30e-6, 42e-6], [150e-6, -400e-6]))
    assert settling.drifts == pytest.approx((-30e-6, 42e-6), rel=1e-6)
    assert settling.ratio == pytest.approx(0.83, abs=1e-4)
    assert settling.rms < 1e-10


def test_settled_drifts_keep_window_order():
    forward = offset.settled_drifts(settling_windows([5e-6, 80e-6], [-200e-6, 300e-6]))
    backward = offset.settled_drifts(settling_windows([80e-6, 5e-6], [300e-6, -200e-6]))
    assert forward.drifts == pytest.approx((5e-6, 80e-6), rel=1e-6)
    assert backward.drifts == pytest.approx((80e-6, 5e-6), rel=1e-6)


def test_slow_transient_fails():
    windows = settling_windows([10e-6, 50e-6], [200e-6, -300e-6], ratio=0.95, samples=9)
    with pytest.raises(OffsetError):
        offset.settled_drifts(windows)


@pytest.mark.parametrize("case", ["none", "short", "nan"])
def test_garbled_windows_fail(case):
    windows = settling_windows([10e-6, 50e-6], [200e-6, -300e-6])
    if case == "none":
        windows = []
    elif case == "short":
        windows[1] = windows[1][:4]
    elif case == "nan":
        windows[0][3] = np.nan
    with pytest.raises(OffsetError):
        offset.settled_drifts(windows)


def test_settled_runs_find_the_lock_through_the_transient():
    # The filter holds still with 37 ps less pulse than 200 ps, at -163 ps
    taus, start, settle, cycles = (-200e-12, -120e-12), 8, 4, 12
    time, current, voltage, ref, fb = two_node_train(taus, (start + cycles, settle + cycles))
    firsts = (start, start + cycles + settle)
    runs, settling = offset.measure_settled(time, current, voltage, ref, fb, firsts, cycles - 1, 0.5e-9, PERIOD)
    assert offset.static_offset(runs).offset == pytest.approx(-163e-12, abs=0.5e-12)
    assert settling.ratio == pytest.approx(np.exp(-PERIOD * (8 + 160) / (4e3 * 8 * 160e-12)), abs=0.01)

    straight = [offset.measure_run(time, current, voltage, ref, fb, first, cycles - 1, 0.5e-9, PERIOD)
                for first in firsts]
    assert abs(offset.static_offset(straight).offset + 163e-12) > 5e-12


# --------------------------------------------------------------------------
# Settling-fit allowance
# --------------------------------------------------------------------------

def test_fit_allowance_floor_and_share():
    assert offset.fit_allowance(10.0, 0.5, 0.002) == pytest.approx(0.5)
    assert offset.fit_allowance(1258.0, 0.5, 0.002) == pytest.approx(2.516)
    assert offset.fit_allowance(-1258.0, 0.5, 0.002) == pytest.approx(2.516)
    assert offset.fit_allowance(500.0, 0.5, 0.002) == pytest.approx(1.0)


@pytest.mark.parametrize("args", [(float("nan"), 0.5, 0.002), (10.0, 0.0, 0.002), (10.0, 0.5, -1.0),
                                  (10.0, float("inf"), 0.002)])
def test_fit_allowance_garbled_fails(args):
    with pytest.raises(offset.OffsetError):
        offset.fit_allowance(*args)
