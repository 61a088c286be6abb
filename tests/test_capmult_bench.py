# ==========================================================================
# test_capmult_bench.py  multiplier bench schematic copy, noise sources and fit
# ==========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import capmult  # noqa: E402
from flucap.noise import CurrentNoise, NoiseError, fit_current_noise  # noqa: E402

CELL = """\
* capmult.spice
.subckt capmult in vmid hold ibias vdd vss
XM1      x1       a        vss      vss  sky130_fd_pr__nfet_01v8 W=5 L=4
.ends capmult
"""


def test_copy_renames_only_the_subcircuit():
    copy = capmult.schematic_copy(CELL).splitlines()
    assert copy[1] == ".subckt capmult_schematic in vmid hold ibias vdd vss"
    assert copy[2] == CELL.splitlines()[2]
    assert copy[3] == ".ends capmult_schematic"


def test_copy_of_the_project_schematic():
    copy = capmult.schematic_copy((ROOT / "cells" / "capmult.spice").read_text())
    assert copy.count(".subckt capmult_schematic in vmid hold ibias vdd vss") == 1
    assert ".subckt capmult " not in copy


@pytest.mark.parametrize("text", [
    CELL.replace(".ends capmult\n", ""),
    CELL.replace(".subckt capmult", ".subckt bias"),
    CELL + CELL,
    "",
])
def test_garbled_schematic_fails(text):
    with pytest.raises(ValueError):
        capmult.schematic_copy(text)


# --------------------------------------------------------------------------
# Own noise sources
# --------------------------------------------------------------------------

LISTING = """\
Here are the vectors currently active:

Title: capmult admittance
Name: noise5 (Noise Spectral Density Curves)

    frequency           : frequency, real, 41 long, grid = xlog [default scale]
    inoise_spectrum     : voltage-density, real, 41 long
    onoise.m.xbias.xmen.msky130_fd_pr__nfet_01v8: voltage-density, real, 41 long
    onoise.m.xbias.xmen.msky130_fd_pr__nfet_01v8.id: voltage-density, real, 41 long
    onoise.m.xcap.x54.msky130_fd_pr__nfet_01v8: voltage-density, real, 41 long
    onoise.m.xcap.x54.msky130_fd_pr__nfet_01v8.1overf: voltage-density, real, 41 long
    onoise_r.xcap.xrcn.rbody: voltage-density, real, 41 long
    onoise_r.xbias.xrgm.rbody: voltage-density, real, 41 long
    onoise_spectrum     : voltage-density, real, 41 long
"""


def test_own_sources_are_the_multiplier_totals():
    assert capmult.own_sources(LISTING) == [
        "onoise.m.xcap.x54.msky130_fd_pr__nfet_01v8",
        "onoise_r.xcap.xrcn.rbody",
    ]


def test_partial_sources_are_left_out():
    mine = capmult.own_sources(LISTING)
    assert not any(name.endswith((".1overf", ".id")) for name in mine)


def test_bias_cell_is_not_the_multiplier():
    # a cell whose name only begins like the multiplier's instance
    listing = LISTING.replace("xbias.xmen", "xcapx.xmen")
    assert "onoise.m.xcapx.xmen.msky130_fd_pr__nfet_01v8" not in capmult.own_sources(listing)


@pytest.mark.parametrize("listing", [
    "",
    LISTING.replace("    onoise_spectrum ", "    inoise_total    "),
    LISTING.replace("xcap.", "xother."),
    LISTING.replace("xbias.", "xcap.y"),
])
def test_garbled_listing_fails(listing):
    with pytest.raises(ValueError):
        capmult.own_sources(listing)


# --------------------------------------------------------------------------
# Flicker slope of the noise fit
# --------------------------------------------------------------------------

FREQ = np.logspace(3, 7, 41)
KNOWN = CurrentNoise(white=1.2e-21, corner=150e3)


def test_kit_flicker_slope_recovered():
    # the kit's nfet flicker exponent, 0.84
    shallow = CurrentNoise(white=0.65e-21, corner=86e3, slope=0.84)
    fitted = fit_current_noise(FREQ, shallow.density(FREQ), 0.7e6)
    assert fitted.slope == pytest.approx(0.84, rel=1e-4)
    assert fitted.corner == pytest.approx(86e3, rel=1e-3)
    assert fitted.white == pytest.approx(0.65e-21, rel=1e-4)


def test_one_over_f_keeps_slope_one():
    fitted = fit_current_noise(FREQ, KNOWN.density(FREQ), 0.7e6)
    assert fitted.slope == pytest.approx(1.0, rel=1e-6)


def test_slope_known_answer():
    # a decade below the corner a 0.5 slope gives 1 + sqrt(10) times the floor
    model = CurrentNoise(white=1e-21, corner=100e3, slope=0.5)
    assert model.psd(10e3) == pytest.approx(1e-21 * (1 + np.sqrt(10)), rel=1e-9)


def test_bump_above_the_floor_fails():
    # a resonant bump near the stop frequency is no white and flicker spectrum
    bump = KNOWN.density(FREQ) * (1 + 1.5 * np.exp(-np.log(FREQ / 400e3) ** 2 / 0.3))
    with pytest.raises(NoiseError):
        fit_current_noise(FREQ, bump, 0.7e6)
