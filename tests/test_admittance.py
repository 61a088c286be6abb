# ==========================================================================
# test_admittance.py  equation 7 model and fit of the multiplier
# ==========================================================================

import numpy as np
import pytest

from flucap import admittance
from flucap.admittance import AdmittanceError, Multiplier

FREQ = np.logspace(1, np.log10(20e6), 330)
KNOWN = Multiplier(goa=15e-9, cp2=0.4e-12, ci=10e-12, cp1=1.9e-12, gm1=100e-6)


def noisy(values, seed, level=0.002):
    rng = np.random.default_rng(seed)
    return values * (1 + level * (rng.standard_normal(values.size) + 1j * rng.standard_normal(values.size)))


# --------------------------------------------------------------------------
# Model
# --------------------------------------------------------------------------

def test_series_resistance_known_answer():
    assert admittance.series_resistance(80e-6) == pytest.approx(781.25, rel=1e-9)


def test_series_real_part_matches_without_cp1():
    bare = Multiplier(goa=0.0, cp2=0.0, ci=10e-12, cp1=1e-18, gm1=80e-6)
    assert bare.series_real(0.7e6) == pytest.approx(781.25, rel=1e-3)


def test_cp1_raises_the_real_part():
    # Cp1 adds Cp1/Ci * M/(M+1) to the bare value
    expected = 625.0 * (1 + 1.9 / 10 * 15 / 16)
    assert KNOWN.series_real(0.7e6) == pytest.approx(expected, rel=0.01)


def test_capacitance_between_corners():
    y = KNOWN.admittance(1e4)
    assert y.imag / (2 * np.pi * 1e4) == pytest.approx(160.4e-12, rel=0.01)
    assert KNOWN.c_eff == pytest.approx(160.4e-12)


def test_corners_in_order():
    assert KNOWN.fc1 < KNOWN.fc2 < KNOWN.mirror_pole < KNOWN.fc3
    assert KNOWN.fc2 == pytest.approx(100e-6 / (2 * np.pi * 11.9e-12))
    assert KNOWN.fc3 == pytest.approx(16 * KNOWN.mirror_pole)


def test_node_gain_limits():
    assert abs(KNOWN.node_gain(1e9)) == pytest.approx(10 / 11.9, rel=0.01)
    assert abs(KNOWN.node_gain(10.0)) == pytest.approx(2 * np.pi * 10 * 10e-12 / 100e-6, rel=1e-3)


def test_series_resistance_refuses_zero():
    with pytest.raises(AdmittanceError):
        admittance.series_resistance(0.0)


# --------------------------------------------------------------------------
# Fit
# --------------------------------------------------------------------------

@pytest.mark.parametrize("seed", [1, 2])
def test_fit_recovers_known_values(seed):
    result = admittance.fit(FREQ, noisy(KNOWN.admittance(FREQ), seed), noisy(KNOWN.node_gain(FREQ), seed + 10))
    fitted = result.multiplier
    for name in ("goa", "ci", "cp1", "gm1"):
        assert getattr(fitted, name) == pytest.approx(getattr(KNOWN, name), rel=0.03), name
    assert fitted.cp2 == pytest.approx(KNOWN.cp2, abs=0.05e-12)
    assert fitted.series_real(0.7e6) == pytest.approx(KNOWN.series_real(0.7e6), rel=0.01)
    assert result.rms < 0.01


def test_fit_sees_halved_gain():
    # A mirror of gain 7 fitted as M = 15 must show half the capacitance
    half = Multiplier(goa=15e-9, cp2=0.4e-12, ci=10e-12, cp1=1.9e-12, gm1=100e-6, m=7)
    fitted = admittance.fit(FREQ, half.admittance(FREQ), half.node_gain(FREQ)).multiplier
    assert fitted.c_eff == pytest.approx(80.4e-12, rel=0.03)


def test_fit_tells_gm1_apart_both_ways():
    low = Multiplier(goa=15e-9, cp2=0.4e-12, ci=10e-12, cp1=1.9e-12, gm1=50e-6)
    high = Multiplier(goa=15e-9, cp2=0.4e-12, ci=10e-12, cp1=1.9e-12, gm1=200e-6)
    for model in (low, high):
        fitted = admittance.fit(FREQ, model.admittance(FREQ), model.node_gain(FREQ)).multiplier
        assert fitted.gm1 == pytest.approx(model.gm1, rel=0.03)


def test_fit_rejects_a_sweep_that_is_not_equation_7():
    y = KNOWN.admittance(FREQ) * np.exp(-2j * np.pi * FREQ * 20e-9)
    with pytest.raises(AdmittanceError):
        admittance.fit(FREQ, y, KNOWN.node_gain(FREQ))


@pytest.mark.parametrize("case", ["empty", "nan", "short", "length", "falling", "zero"])
def test_fit_rejects_garbled_sweeps(case):
    freq, y, gain = FREQ.copy(), KNOWN.admittance(FREQ), KNOWN.node_gain(FREQ)
    if case == "empty":
        freq, y, gain = np.array([]), np.array([]), np.array([])
    elif case == "nan":
        y[40] = np.nan
    elif case == "short":
        freq, y, gain = freq[:10], y[:10], gain[:10]
    elif case == "length":
        y = y[:-1]
    elif case == "falling":
        freq = freq[::-1]
    elif case == "zero":
        gain[3] = 0
    with pytest.raises(AdmittanceError):
        admittance.fit(freq, y, gain)


def test_half_gm1_design_point():
    # gm1 halved at the same Cp1: the mirror pole falls to 4.3 MHz and the
    # real part at 0.7 MHz to about 1.43 kohm, which R1 gives up
    half = Multiplier(goa=20e-9, cp2=0.0, ci=10e-12, cp1=1.9e-12, gm1=51.5e-6)
    assert half.mirror_pole == pytest.approx(4.31e6, rel=0.01)
    assert half.fc3 == pytest.approx(69.0e6, rel=0.01)
    assert half.series_real(0.7e6) == pytest.approx(1430, rel=0.02)
    fitted = admittance.fit(FREQ, noisy(half.admittance(FREQ), 5), noisy(half.node_gain(FREQ), 6)).multiplier
    assert fitted.mirror_pole == pytest.approx(4.31e6, rel=0.03)
    assert fitted.series_real(0.7e6) == pytest.approx(half.series_real(0.7e6), rel=0.01)
