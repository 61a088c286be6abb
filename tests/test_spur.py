# ==========================================================================
# test_spur.py  reference spur from control-voltage ripple
# ==========================================================================

import numpy as np
import pytest

from flucap import spur
from flucap.spur import SpurError

FREF = 156.25e6


def ripple(amplitude=1e-3, drift=2e-4, cycles=40, step=5e-12):
    """A ripple at fref with a harmonic, a slow drift and uneven time steps."""
    rng = np.random.default_rng(3)
    time = np.cumsum(rng.uniform(0.5, 1.5, int(cycles / FREF / step))) * step
    values = (0.9 + amplitude * np.sin(2 * np.pi * FREF * time + 0.4)
              + 0.5 * amplitude * np.cos(4 * np.pi * FREF * time) + drift * time * FREF)
    return time, values


def test_known_amplitude():
    time, values = ripple()
    assert spur.ripple_amplitude(time, values, FREF, 5 / FREF, 32) == pytest.approx(1e-3, rel=0.01)


def test_doubled_ripple_reads_double():
    time, values = ripple(amplitude=2e-3)
    assert spur.ripple_amplitude(time, values, FREF, 5 / FREF, 32) == pytest.approx(2e-3, rel=0.01)


def test_harmonic_is_not_the_spur():
    time, values = ripple(amplitude=1e-3)
    assert spur.ripple_amplitude(time, values, 2 * FREF, 5 / FREF, 64) == pytest.approx(0.5e-3, rel=0.01)


def test_spur_known_answer():
    # 133 MHz/V and 1 mV peak at 156.25 MHz: beta/2 = 4.256e-4
    assert spur.spur_dbc(133e6, 1e-3, FREF) == pytest.approx(-67.42, abs=0.01)


def test_factor_of_two_is_six_db():
    assert spur.spur_dbc(133e6, 2e-3, FREF) - spur.spur_dbc(133e6, 1e-3, FREF) == pytest.approx(6.02, abs=0.01)


def test_gain_known_answer_and_sign():
    assert spur.gain(3.985e9, 4.015e9, 0.8, 1.0) == pytest.approx(150e6)
    with pytest.raises(SpurError):
        spur.gain(4.015e9, 3.985e9, 0.8, 1.0)
    with pytest.raises(SpurError):
        spur.gain(3.985e9, 4.015e9, 1.0, 0.8)


@pytest.mark.parametrize("case", ["nan", "short", "outside", "fraction", "backwards", "shape"])
def test_garbled_ripple_fails(case):
    time, values = ripple()
    start, periods = 5 / FREF, 32
    if case == "nan":
        values[50] = np.nan
    elif case == "short":
        time, values = time[:3], values[:3]
    elif case == "outside":
        periods = 100
    elif case == "fraction":
        periods = 2.5
    elif case == "backwards":
        time = time[::-1].copy()
    elif case == "shape":
        values = values[:-1]
    with pytest.raises(SpurError):
        spur.ripple_amplitude(time, values, FREF, start, periods)


@pytest.mark.parametrize("amplitude", [0.0, -1e-3, np.nan])
def test_spur_refuses_bad_amplitude(amplitude):
    with pytest.raises(SpurError):
        spur.spur_dbc(133e6, amplitude, FREF)
