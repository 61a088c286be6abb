# ==========================================================================
# test_fit.py  oscillator and pump fits
# ==========================================================================

import numpy as np
import pytest

from flucap import fit
from flucap.admittance import Multiplier
from flucap.fit import FitError


def synthetic(bands, offsets, vmid=0.9):
    """A bank of 31 MHz steps about 4 GHz and a varactor of about 140 MHz/V."""
    law = fit.Oscillator(vmid=vmid, y0=1 / 4.5 ** 2, yb=np.array([1, 2, 4, 8, 16]) * 1.05e-3,
                         yv=np.array([-8.5e-3, 1e-3, 2e-3]))
    band = np.repeat(bands, len(offsets))
    ctrl = vmid + np.tile(offsets, len(bands))
    return law, band, ctrl, law.frequency(band, ctrl)


OFFSETS = np.array([-0.4, -0.25, -0.1, 0.0, 0.1, 0.25, 0.4])


def test_oscillator_fit_recovers_the_law():
    law, band, ctrl, freq = synthetic([0, 1, 2, 4, 8, 16, 31], OFFSETS)
    model = fit.fit_oscillator(band, ctrl, freq, 0.9)
    assert model.rms_mhz < 1e-6
    assert model.frequency(13, 1.0) == pytest.approx(law.frequency(13, 1.0), rel=1e-9)
    kvco = model.kvco(13, 0.9)
    assert kvco == pytest.approx(law.kvco(13, 0.9), rel=1e-6)
    assert kvco > 0


def test_band_and_ctrl_for_a_target():
    law, band, ctrl, freq = synthetic([0, 1, 2, 4, 8, 16, 31], OFFSETS)
    model = fit.fit_oscillator(band, ctrl, freq, 0.9)
    chosen, voltage = model.band_for(4.0e9, bands=range(32))
    assert model.frequency(chosen, voltage) == pytest.approx(4.0e9, rel=1e-6)
    for other in range(32):
        try:
            assert abs(model.ctrl_for(other, 4.0e9) - 0.9) >= abs(voltage - 0.9) - 1e-9
        except FitError:
            pass


def test_higher_code_is_lower_frequency():
    law, band, ctrl, freq = synthetic([0, 1, 2, 4, 8, 16, 31], OFFSETS)
    model = fit.fit_oscillator(band, ctrl, freq, 0.9)
    assert model.frequency(10, 0.9) > model.frequency(11, 0.9)


def test_local_band_follows_its_own_points():
    law, band, ctrl, freq = synthetic([0, 1, 2, 4, 8, 16, 31], OFFSETS)
    extra = law.frequency(np.full(7, 13), 0.9 + OFFSETS) * 1.002
    model = fit.fit_oscillator(np.concatenate([band, np.full(7, 13)]), np.concatenate([ctrl, 0.9 + OFFSETS]),
                               np.concatenate([freq, extra]), 0.9)
    assert model.frequency(13, 1.05) == pytest.approx(law.frequency(13, 1.05) * 1.002, rel=1e-6)


def test_oscillator_fit_refuses_poor_points():
    law, band, ctrl, freq = synthetic([0, 1, 2, 4, 8], OFFSETS)
    with pytest.raises(FitError):
        fit.fit_oscillator(band, ctrl, freq, 0.9)
    law, band, ctrl, freq = synthetic([0, 1, 2, 4, 8, 16], OFFSETS[:3])
    with pytest.raises(FitError):
        fit.fit_oscillator(band, ctrl, freq, 0.9)
    law, band, ctrl, freq = synthetic([0, 1, 2, 4, 8, 16], OFFSETS)
    freq[3] = np.nan
    with pytest.raises(FitError):
        fit.fit_oscillator(band, ctrl, freq, 0.9)


def test_pump_fit_known_answer():
    trims = np.arange(16)
    up = (100 + 12.5 * trims) * 1e-6
    down = (101 + 12.5 * trims) * 1e-6
    pump = fit.fit_pump(trims, up, down, 1e-9, 0.9)
    assert pump.current(8) == pytest.approx(200.5e-6, rel=1e-9)
    assert pump.trim_for(200e-6) == 8
    assert pump.trim_for(400e-6) == 15


def test_pump_fit_refuses_a_dead_pump():
    trims = np.arange(16)
    with pytest.raises(FitError):
        fit.fit_pump(trims, np.zeros(16), np.ones(16) * 1e-4, 0, 0)
    with pytest.raises(FitError):
        fit.fit_pump(trims, (200 - trims) * 1e-6, (200 - trims) * 1e-6, 0, 0)


def test_printed_figures_and_points():
    text = "junk\nr1 = 3.29e3\nosc 14 0.9 4.0e9 1.0 2e-9 5e-9\nr1 = 3300\n"
    assert fit.read_figures(text, ["r1"])["r1"] == 3300
    assert fit.read_points(text, "osc", 6)[0][2] == 4.0e9
    with pytest.raises(FitError):
        fit.read_figures(text, ["r3"])
    with pytest.raises(FitError):
        fit.read_points("osc 14 0.9 4.0e9\n", "osc", 5)
    with pytest.raises(FitError):
        fit.read_points(text, "port", 4)


def port_run(kick, alpha=0.6, tau=12e-9, capacitance=1.2e-12, start=10e-9):
    time = np.arange(0, 70e-9, 2e-12)
    late = np.clip(time - start, 0, None)
    response = np.where(time > start, 1 - (1 - alpha) * np.exp(-late / tau), 0.0)
    frequency = 4e9 + 0.25e6 * time / 70e-9 + kick * 5e6 * response
    phase = np.cumsum(frequency) * 2e-12
    current = np.where(np.abs(time - start - 1e-10) < 1e-10, kick * 0.05 * capacitance / 2e-10, 0.0)
    ripple = 10e-3 * np.cos(2 * np.pi * phase)
    return time, np.sin(2 * np.pi * phase), current + ripple


def test_port_step_known_answer():
    port = fit.fit_port_step(port_run(0), port_run(1), 10e-9, 0.05)
    assert port.alpha == pytest.approx(0.6, abs=0.03)
    assert port.tau == pytest.approx(12e-9, rel=0.1)
    assert port.capacitance == pytest.approx(1.2e-12, rel=0.05)
    assert port.step_hz == pytest.approx(5e6, rel=0.05)


def test_port_step_refuses_a_falling_gain():
    with pytest.raises(FitError):
        fit.fit_port_step(port_run(0), port_run(-1), 10e-9, 0.05)
    short = tuple(values[:2000] for values in port_run(1))
    with pytest.raises(FitError):
        fit.fit_port_step(port_run(0), short, 10e-9, 0.05)


# --------------------------------------------------------------------------
# Pump compliance
# --------------------------------------------------------------------------

VOLTS = np.arange(0, 1.8001, 0.05)


def pump_sweep(up_room=0.3, down_room=0.2):
    up = 200e-6 * np.clip((1.8 - VOLTS) / up_room, 0, 1)
    down = -190e-6 * np.clip(VOLTS / down_room, 0, 1)
    return VOLTS, up, down


def test_compliance_known_answer():
    compliance = fit.fit_compliance(*pump_sweep(), 1.8)
    assert np.interp(0.9, compliance.volts, compliance.up) == pytest.approx(1.0)
    assert np.interp(0.9, compliance.volts, compliance.down) == pytest.approx(1.0)
    assert compliance.headroom() == pytest.approx((0.27, 0.18), abs=1e-3)
    assert compliance.headroom() != pytest.approx(fit.fit_compliance(*pump_sweep(0.2, 0.3), 1.8).headroom())
    pairs = [float(value) for value in compliance.table("down").split(",")]
    assert pairs[:4] == [0.0, 0.0, 0.05, pytest.approx(0.25)]


def test_compliance_refuses_swapped_or_short_sweeps():
    volts, up, down = pump_sweep()
    with pytest.raises(FitError):
        fit.fit_compliance(volts, -down, -up, 1.8)
    with pytest.raises(FitError):
        fit.fit_compliance(volts[:20], up[:20], down[:20], 1.8)
    up[5] = np.nan
    with pytest.raises(FitError):
        fit.fit_compliance(volts, up, down, 1.8)


# --------------------------------------------------------------------------
# Multiplier clipping
# --------------------------------------------------------------------------

MULTIPLIER = Multiplier(goa=12e-9, cp2=0.0, ci=10e-12, cp1=2e-12, gm1=50e-6)
FALL = (100e-9, 300e-9)


def clipped_branch(mirror_low=5e-6, recovery=4e-6, swing=0.4):
    """The cut-off model driven by the ramp, Euler steps of 0.1 ns, sampled every 2 ns."""
    step = 0.1e-9
    time = np.arange(0, 1800e-9, step)
    vin = np.interp(time, [0, FALL[0], FALL[1], 1800e-9], [0, 0, -swing, -swing])
    node = np.zeros_like(time)
    current = np.zeros_like(time)
    m, ci, cp1 = MULTIPLIER.m, MULTIPLIER.ci, MULTIPLIER.cp1
    for k in range(1, time.size):
        branch = max(MULTIPLIER.gm1 * node[k - 1], -recovery)
        change = vin[k] - vin[k - 1]
        node[k] = node[k - 1] + (ci * change - branch * step) / (ci + cp1)
        mirror = m * max(MULTIPLIER.gm1 * node[k - 1], -mirror_low)
        current[k] = ci * (change - (node[k] - node[k - 1])) / step + mirror + MULTIPLIER.goa * vin[k]
    keep = slice(None, None, 20)
    return time[keep], vin[keep] + 0.9, current[keep], node[keep] + 0.5


def test_clipping_known_answer():
    clip = fit.fit_clipping(*clipped_branch(), FALL, MULTIPLIER)
    # the plateau holds the mirror's limit and a sixteenth of the recovery current
    assert clip.low == pytest.approx((15 * 5e-6 + 4e-6 * 10 / 12) / (15 + 10 / 12), rel=0.02)
    assert clip.recovery == pytest.approx(4e-6, rel=0.05)
    swapped = fit.fit_clipping(*clipped_branch(mirror_low=4e-6, recovery=5e-6), FALL, MULTIPLIER)
    assert swapped.recovery == pytest.approx(5e-6, rel=0.05)
    assert swapped.low < clip.low


def test_clipping_refuses_a_ramp_that_never_clips():
    with pytest.raises(FitError):
        fit.fit_clipping(*clipped_branch(mirror_low=60e-6, recovery=60e-6), FALL, MULTIPLIER)


def test_clipping_refuses_garbled_runs():
    time, vin, current, node = clipped_branch()
    with pytest.raises(FitError):
        fit.fit_clipping(time, vin[::-1], current, node, FALL, MULTIPLIER)
    with pytest.raises(FitError):
        fit.fit_clipping(time, vin, current, node, (FALL[0], 2e-6), MULTIPLIER)
    current[40] = np.nan
    with pytest.raises(FitError):
        fit.fit_clipping(time, vin, current, node, FALL, MULTIPLIER)
    with pytest.raises(FitError):
        fit.fit_clipping(time[:-1], vin, current, node, FALL, MULTIPLIER)


# --------------------------------------------------------------------------
# Control-voltage window
# --------------------------------------------------------------------------

def window_sweeps(vmid=0.9, high=(0.42, 0.405), low=(-0.425, -0.41)):
    """Outputs that switch over a few mV at the given thresholds, one sweep each."""

    def edge(ctrl, level, rising):
        step = 1.8 / (1 + np.exp(np.clip(-(ctrl - level) / 0.5e-3, -50, 50)))
        return step if rising else 1.8 - step

    def sweep(centre, upward):
        ctrl = np.arange(centre - 0.05, centre + 0.05, 0.001)
        return ctrl if upward else ctrl[::-1]

    up_high, down_high = sweep(vmid + 0.42, True), sweep(vmid + 0.42, False)
    down_low, up_low = sweep(vmid - 0.42, False), sweep(vmid - 0.42, True)
    return {
        "high_rise": (up_high, edge(up_high, vmid + high[0], True)),
        "high_fall": (down_high, edge(down_high, vmid + high[1], True)),
        "low_fall": (down_low, edge(down_low, vmid + low[0], False)),
        "low_rise": (up_low, edge(up_low, vmid + low[1], False)),
    }


def test_window_known_answer():
    window = fit.fit_window(window_sweeps(), 0.9, 1.8)
    assert window.high_rise == pytest.approx(0.42, abs=5e-4)
    assert window.high_fall == pytest.approx(0.405, abs=5e-4)
    assert window.low_fall == pytest.approx(-0.425, abs=5e-4)
    assert window.low_rise == pytest.approx(-0.41, abs=5e-4)


def test_window_refuses_swapped_or_garbled_sweeps():
    sweeps = window_sweeps()
    swapped = dict(sweeps, high_rise=sweeps["low_rise"], low_rise=sweeps["high_rise"])
    with pytest.raises(FitError):
        fit.fit_window(swapped, 0.9, 1.8)
    backwards = dict(sweeps, high_rise=sweeps["high_fall"])
    with pytest.raises(FitError):
        fit.fit_window(backwards, 0.9, 1.8)
    ctrl, output = sweeps["low_fall"]
    chattering = output.copy()
    chattering[3] = 1.8
    with pytest.raises(FitError):
        fit.fit_window(dict(sweeps, low_fall=(ctrl, chattering)), 0.9, 1.8)
    with pytest.raises(FitError):
        fit.fit_window({name: sweeps[name] for name in ("high_rise", "high_fall", "low_fall")}, 0.9, 1.8)
