# ==========================================================================
# test_fit.py  oscillator and pump fits
# ==========================================================================

import numpy as np
import pytest

from flucap import fit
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
