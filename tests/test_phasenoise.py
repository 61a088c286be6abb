# ==========================================================================
# test_phasenoise.py  jitter, loop responses and sensitivity, known answers
# ==========================================================================

import numpy as np
import pytest
from scipy.signal import welch

from flucap import mash, measure, phasenoise
from flucap.phasenoise import PhaseNoiseError

CARRIER = 4.0e9
F_LOW, F_HIGH = 10e3, 20e6
F_REF = 156.25e6
N = 25.6


# --------------------------------------------------------------------------
# Integration
# --------------------------------------------------------------------------

def flat_jitter(level_dbc):
    """Closed form for a flat L(f) over the band, both sidebands."""
    return np.sqrt(2 * 10 ** (level_dbc / 10) * (F_HIGH - F_LOW)) / (2 * np.pi * CARRIER)


def test_flat_spectrum_known_jitter():
    freq = np.logspace(3, 8, 26)
    jitter = phasenoise.jitter_from_dbc(freq, np.full(freq.size, -100.0), CARRIER, F_LOW, F_HIGH)
    assert jitter == pytest.approx(2.5160e-12, rel=1e-4)
    assert jitter == pytest.approx(flat_jitter(-100.0), rel=1e-9)


def test_twice_the_density_reads_root_two_more():
    freq = np.logspace(3, 8, 26)
    base = phasenoise.jitter_from_ssb(freq, np.full(freq.size, 1e-10), CARRIER, F_LOW, F_HIGH)
    double = phasenoise.jitter_from_ssb(freq, np.full(freq.size, 2e-10), CARRIER, F_LOW, F_HIGH)
    assert double / base == pytest.approx(np.sqrt(2), rel=1e-9)
    assert base == pytest.approx(2.5160e-12, rel=1e-4)


def test_steep_slope_exact_on_a_coarse_grid():
    freq = np.logspace(3, 8, 6)
    density = 1e-8 * (1e4 / freq) ** 2
    expected = 1e-8 * 1e8 * (1 / F_LOW - 1 / F_HIGH)
    assert phasenoise.integrate(freq, density, F_LOW, F_HIGH) == pytest.approx(expected, rel=1e-9)


def test_one_over_f_integral():
    freq = np.logspace(3, 8, 11)
    expected = 1e-9 * 1e4 * np.log(F_HIGH / F_LOW)
    assert phasenoise.integrate(freq, 1e-9 * 1e4 / freq, F_LOW, F_HIGH) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("freq, density, message", [
    (np.logspace(3, 8, 6), np.array([1, 1, np.nan, 1, 1, 1.0]), "NaN"),
    (np.logspace(3, 8, 6)[::-1], np.ones(6), "rising"),
    (np.logspace(3, 8, 6), -np.ones(6), "negative"),
    (np.logspace(3, 8, 6), np.ones(5), "values for"),
    (np.logspace(5, 8, 6), np.ones(6), "outside"),
    (np.array([]), np.array([]), "two frequency points"),
])
def test_garbled_spectrum_fails(freq, density, message):
    with pytest.raises(PhaseNoiseError, match=message):
        phasenoise.integrate(freq, density, F_LOW, F_HIGH)


# --------------------------------------------------------------------------
# Loop responses
# --------------------------------------------------------------------------

R, C = 4000.0, 160e-12
ICP, KVCO = 200e-6, 133e6


def second_order(freq):
    return phasenoise.Loop(freq, R + 1 / (2j * np.pi * freq * C), ICP, KVCO, N)


def test_open_loop_gain_known_value():
    loop = phasenoise.Loop(np.array([1e6, 2e6]), np.full(2, 4000.0 + 0j), ICP, KVCO, N)
    expected = ICP * 4000 * KVCO / (2 * np.pi * 1e6 * N)
    assert abs(loop.open_loop[0]) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(0.6615, rel=1e-3)


def test_low_and_high_pass_limits():
    loop = second_order(np.logspace(2, 10, 161))
    assert abs(loop.low_pass[0]) == pytest.approx(1, abs=1e-6)
    assert abs(loop.high_pass[0]) < 1e-6
    assert abs(loop.low_pass[-1]) < 1e-3
    assert abs(loop.high_pass[-1]) == pytest.approx(1, abs=1e-3)
    assert np.allclose(loop.low_pass + loop.high_pass, 1)


def test_bandwidth_and_margin_of_the_textbook_loop():
    loop = second_order(np.logspace(4, 8, 4001))
    gain = ICP * KVCO / N                        # A Hz / V
    omega_n = np.sqrt(gain / C)
    zeta = omega_n * R * C / 2
    a = 1 + 2 * zeta ** 2
    bandwidth = omega_n * np.sqrt(a + np.sqrt(a ** 2 + 1)) / (2 * np.pi)
    assert loop.bandwidth() == pytest.approx(bandwidth, rel=5e-3)

    # unity gain where (wc/wn)^4 = (2 zeta)^2 (wc/wn)^2 + 1
    b = 4 * zeta ** 2
    omega_c = omega_n * np.sqrt((b + np.sqrt(b ** 2 + 4)) / 2)
    assert loop.phase_margin() == pytest.approx(np.degrees(np.arctan(omega_c * R * C)), abs=0.2)


def test_ctrl_noise_far_above_the_loop():
    freq = np.logspace(5, 9, 41)
    loop = second_order(freq)
    density = np.full(freq.size, 1e-16)
    ssb = loop.ctrl_to_ssb(density)
    assert ssb[-1] == pytest.approx(1e-16 * (KVCO / 1e9) ** 2 / 2, rel=1e-3)


def test_reference_in_band_gains_n_squared():
    freq = np.logspace(2, 8, 61)
    loop = second_order(freq)
    ssb = loop.reference_to_ssb(np.full(freq.size, 1e-15))
    assert ssb[0] == pytest.approx(1e-15 * N ** 2, rel=1e-5)
    assert ssb[-1] < 1e-15


def test_loop_refuses_bad_parameters():
    freq = np.logspace(4, 8, 5)
    with pytest.raises(PhaseNoiseError, match="icp"):
        phasenoise.Loop(freq, np.ones(5), -ICP, KVCO, N)
    with pytest.raises(PhaseNoiseError, match="NaN"):
        phasenoise.Loop(freq, np.array([1, 1, np.nan, 1, 1]), ICP, KVCO, N)
    with pytest.raises(PhaseNoiseError, match="shape"):
        phasenoise.Loop(freq, np.ones(4), ICP, KVCO, N)


# --------------------------------------------------------------------------
# Analytic sources
# --------------------------------------------------------------------------

def test_mash_formula_matches_the_modulator():
    base, frac = mash.split_ratio(N)
    ratios = mash.ratio_sequence(base, frac, 1 << 16)[64:]
    phase = 2 * np.pi * np.cumsum(ratios - mash.mean_ratio(base, frac))
    freq, one_sided = welch(phase, fs=F_REF, nperseg=4096, detrend="linear")
    band = (freq > 5e6) & (freq < 40e6)
    simulated = one_sided[band] / 2
    analytic = phasenoise.mash_ssb(freq[band], F_REF)
    assert 10 * np.log10(np.mean(simulated) / np.mean(analytic)) == pytest.approx(0, abs=1.0)


def test_mash_slope_is_40_db_a_decade_low_down():
    low, high = phasenoise.mash_ssb(np.array([1e5, 1e6]), F_REF)
    assert 10 * np.log10(high / low) == pytest.approx(40, abs=0.01)


def test_reference_profile_points():
    values = phasenoise.dbc(phasenoise.reference_ssb(np.array([1e4, 1e8])))
    assert values[0] == pytest.approx(10 * np.log10(1e-13 + 1e-15), abs=1e-9)
    assert values[1] == pytest.approx(10 * np.log10(1e-17 + 1e-15), abs=1e-9)


def test_switched_white_current_scales_with_share():
    freq = np.logspace(3, 8, 21)
    flat = np.full(freq.size, 4e-22)
    result = phasenoise.switched_current(freq, [(0.03, flat), (0.01, 2 * flat)], 20e6)
    assert np.allclose(result, 0.03 * 4e-22 + 0.01 * 8e-22)


def test_switched_flicker_scales_with_share_squared():
    freq = np.logspace(3, 8, 21)
    density = 1e-22 * (1 + 1e5 / freq)
    result = phasenoise.switched_current(freq, [(0.1, density)], 1e8)
    floor = density[-1]
    assert result[0] == pytest.approx(0.1 * floor + 0.01 * (density[0] - floor), rel=1e-9)


def test_switched_share_outside_range_fails():
    freq = np.logspace(3, 8, 5)
    with pytest.raises(PhaseNoiseError, match="share"):
        phasenoise.switched_current(freq, [(1.5, np.ones(5))], 1e7)


# --------------------------------------------------------------------------
# Impulse sensitivity
# --------------------------------------------------------------------------

PERIOD = 250e-12
CHARGE = 10e-15
STRENGTH = 4e-3                 # rad at the sensitivity's peak


def known_shift(x):
    return STRENGTH * (np.cos(x) + 0.3 * np.sin(2 * x))


def sinusoid_runs(count=32, spacing=10, start=20, steps=200):
    """Crossings of sin(wt) and of the same wave whose phase jumps at each kick."""
    kicks = (start + 0.1 + (spacing + 1 / count) * np.arange(count)) * PERIOD
    t = np.arange(int((kicks[-1] / PERIOD + spacing + 1) * steps)) * PERIOD / steps
    phase = np.zeros_like(t)
    total = 0.0
    for kick in kicks:
        x = np.mod(2 * np.pi * kick / PERIOD + total, 2 * np.pi)
        total += known_shift(x)
        phase[t >= kick] = total
    reference = measure.crossings(t, np.sin(2 * np.pi * t / PERIOD), 0.0, "rising")
    kicked = measure.crossings(t, np.sin(2 * np.pi * t / PERIOD + phase), 0.0, "rising")
    return reference, kicked, kicks


def test_sensitivity_of_a_known_sinusoid():
    reference, kicked, kicks = sinusoid_runs()
    steps = phasenoise.phase_steps(reference, kicked, kicks, skip_cycles=2)
    assert steps.period == pytest.approx(PERIOD, rel=1e-6)
    assert np.allclose(steps.shifts, known_shift(steps.phases), atol=2e-3 * STRENGTH)

    isf = phasenoise.sensitivity(steps, CHARGE, order=4)
    scale = STRENGTH / CHARGE
    assert isf.coefficients[1] == pytest.approx(scale, rel=2e-3)        # cos x
    assert isf.coefficients[4] == pytest.approx(0.3 * scale, rel=1e-2)  # sin 2x
    assert isf.rms == pytest.approx(scale * np.sqrt(1.09 / 2), rel=2e-3)
    grid = np.linspace(0, 2 * np.pi, 9)
    assert np.allclose(isf.differential(grid), 2 * scale * np.cos(grid), atol=1e-2 * scale)
    assert np.allclose(isf.common(grid), 0.6 * scale * np.sin(2 * grid), atol=1e-2 * scale)


def test_swapped_runs_flip_the_sign():
    reference, kicked, kicks = sinusoid_runs()
    steps = phasenoise.phase_steps(kicked, reference, kicks, skip_cycles=2)
    isf = phasenoise.sensitivity(steps, CHARGE, order=4)
    assert isf.coefficients[1] == pytest.approx(-STRENGTH / CHARGE, rel=2e-2)


def test_runs_that_differ_before_the_kicks_fail():
    reference, kicked, kicks = sinusoid_runs()
    with pytest.raises(PhaseNoiseError, match="before the first kick"):
        phasenoise.phase_steps(reference, kicked + 1e-12, kicks, skip_cycles=2)


def test_missing_crossing_fails():
    reference, kicked, kicks = sinusoid_runs()
    with pytest.raises(PhaseNoiseError, match="missing or doubled"):
        phasenoise.phase_steps(np.delete(reference, 100), kicked, kicks, skip_cycles=2)


def test_window_too_short_fails():
    reference, kicked, kicks = sinusoid_runs()
    with pytest.raises(PhaseNoiseError, match="fewer than two"):
        phasenoise.phase_steps(reference, kicked, kicks, skip_cycles=10)


def test_garbled_crossings_fail():
    reference, kicked, kicks = sinusoid_runs()
    reference[5] = np.nan
    with pytest.raises(PhaseNoiseError, match="not numbers"):
        phasenoise.phase_steps(reference, kicked, kicks, skip_cycles=2)


def test_too_few_kicks_for_the_series_fail():
    reference, kicked, kicks = sinusoid_runs(count=6)
    steps = phasenoise.phase_steps(reference, kicked, kicks, skip_cycles=2)
    with pytest.raises(PhaseNoiseError, match="cannot fit"):
        phasenoise.sensitivity(steps, CHARGE, order=6)


# --------------------------------------------------------------------------
# Oscillator phase noise
# --------------------------------------------------------------------------

def test_white_tank_noise_gives_the_hajimiri_level():
    reference, kicked, kicks = sinusoid_runs()
    isf = phasenoise.sensitivity(phasenoise.phase_steps(reference, kicked, kicks, 2), CHARGE, order=4)
    phases = 2 * np.pi * np.arange(16) / 16
    noise_freq = np.logspace(3, 10, 15)
    density = 3e-22
    differential = np.full((16, noise_freq.size), density)
    common = np.zeros((16, noise_freq.size))
    ssb = phasenoise.oscillator_ssb(np.array([1e6]), isf, phases, differential, common,
                                    noise_freq, CARRIER)
    mean_square = np.mean(isf.differential(phases) ** 2)
    assert mean_square == pytest.approx(2 * (STRENGTH / CHARGE) ** 2, rel=1e-2)
    assert ssb[0] == pytest.approx(mean_square * density / (2 * (2 * np.pi * 1e6) ** 2), rel=1e-9)


def test_oscillator_noise_tables_of_the_wrong_shape_fail():
    reference, kicked, kicks = sinusoid_runs()
    isf = phasenoise.sensitivity(phasenoise.phase_steps(reference, kicked, kicks, 2), CHARGE, order=4)
    phases = 2 * np.pi * np.arange(16) / 16
    noise_freq = np.logspace(3, 10, 15)
    with pytest.raises(PhaseNoiseError, match="bias points"):
        phasenoise.oscillator_ssb(np.array([1e6]), isf, phases, np.ones((15, 15)), np.ones((16, 15)),
                                  noise_freq, CARRIER)
    bad = np.ones((16, 15))
    bad[3, 4] = -1
    with pytest.raises(PhaseNoiseError, match="negative"):
        phasenoise.oscillator_ssb(np.array([1e6]), isf, phases, bad, np.ones((16, 15)),
                                  noise_freq, CARRIER)
