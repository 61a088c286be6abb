# ==========================================================================
# test_pfd_clearing.py  PFD start state read from the probe run
# ==========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model  # noqa: E402

ICP = 250e-6
TIME = np.linspace(0, 2e-9, 401)
FB = np.array([0.84e-9, 7.2e-9])


def start_up(level, kick=60e-6):
    """A pump current that settles at level 0.15 ns after a kick of the other sign."""
    return np.where(TIME < 0.15e-9, kick, level)


def test_down_state_is_cleared_despite_the_start_kick():
    # the mean from time zero of this trace is under half the pump current
    current = start_up(-ICP)
    assert abs(np.mean(current[TIME < 0.3e-9])) < ICP / 2
    assert model.pfd_clearing(TIME, current, FB, ICP) == [0.1e-9]


def test_idle_pfd_needs_no_clearing():
    assert model.pfd_clearing(TIME, start_up(2e-6), FB, ICP) == []


def test_up_state_fails():
    with pytest.raises(model.BenchError):
        model.pfd_clearing(TIME, start_up(ICP, kick=-60e-6), FB, ICP)


def test_half_current_either_way():
    assert model.pfd_clearing(TIME, start_up(-0.6 * ICP), FB, ICP) == [0.1e-9]
    assert model.pfd_clearing(TIME, start_up(-0.4 * ICP), FB, ICP) == []


@pytest.mark.parametrize("fb", [np.array([]), np.array([0.1e-9])])
def test_missing_or_early_fb_fails(fb):
    with pytest.raises(model.BenchError):
        model.pfd_clearing(TIME, start_up(-ICP), fb, ICP)


def test_record_ending_early_fails():
    short = TIME < 0.1e-9
    with pytest.raises(model.BenchError):
        model.pfd_clearing(TIME[short], start_up(-ICP)[short], FB, ICP)
