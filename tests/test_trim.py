# ==========================================================================
# test_trim.py  pump trim table generator
# ==========================================================================

import math
from pathlib import Path

import pytest

from flucap import trim

ROOT = Path(__file__).resolve().parent.parent


def linear_bands(slope_mhz_per_v_per_mhz):
    """Bands 0 to 31 from 4150 to 3840 MHz, Kvco 130 MHz/V at 4000 MHz."""
    rows = []
    for band in range(32):
        frequency = 4150.0 - 10.0 * band
        rows.append((band, frequency, 130.0 + slope_mhz_per_v_per_mhz * (frequency - 4000.0)))
    return rows


def test_flat_gain_follows_ratio():
    # 200 uA x 133 / 130 = 204.6 uA at 25.6, growing with N alone
    bands = linear_bands(0.0)
    assert trim.pump_current(25.6, bands) == pytest.approx(204.6154, rel=1e-6)
    assert trim.pump_current(26.24, bands) == pytest.approx(209.7308, rel=1e-6)
    assert trim.trim_code(25.6, bands) == 8


def test_planned_gain_sets_the_nominal_code():
    # Kvco 152 MHz/V everywhere: 200 x 133 / 152 = 175 uA, code 6
    bands = [(band, frequency, 152.0) for band, frequency, _ in linear_bands(0.0)]
    assert trim.pump_current(25.6, bands) == pytest.approx(175.0, rel=1e-9)
    assert trim.trim_code(25.6, bands) == 6


def test_gain_falling_with_frequency_raises_current():
    # Kvco 65 MHz/V at 4100 MHz is half of 130, so Icp doubles and more
    bands = linear_bands(0.65)
    ratio = 4100.0 / trim.REFERENCE_MHZ
    expected = 200.0 * 133.0 / (130.0 + 0.65 * 100.0) * ratio / 25.6
    assert trim.pump_current(ratio, bands) == pytest.approx(expected, rel=1e-9)
    bands = linear_bands(-0.65)
    expected = 200.0 * 133.0 / 65.0 * ratio / 25.6
    assert trim.pump_current(ratio, bands) == pytest.approx(expected, rel=1e-9)
    assert trim.trim_code(ratio, bands) == 15
    assert trim.trim_code(trim.RATIO_MIN, linear_bands(-0.65)) < 8


def test_code_rounds_to_nearest():
    # With Kvco falling 0.3 MHz/V per MHz the codes span several steps
    bands = linear_bands(-0.3)
    codes = set()
    for step in range(33):
        ratio = trim.RATIO_MIN + step * 0.04
        current = 200.0 * 133.0 / (130.0 - 0.3 * (ratio * trim.REFERENCE_MHZ - 4000.0)) * ratio / 25.6
        expected = min(15, max(0, math.floor((current - 100.0) / 12.5 + 0.5)))
        assert trim.trim_code(ratio, bands) == expected
        codes.add(expected)
    assert len(codes) >= 3


def test_table_covers_range_once():
    entries = trim.table()
    assert (24, 15) in entries and (26, 3) in entries
    assert (24, 14) not in entries and (26, 4) not in entries
    assert len(entries) == 21
    centres = [centre for centre, _ in entries.values()]
    assert min(centres) >= trim.RATIO_MIN and max(centres) <= trim.RATIO_MAX


def test_tt_gain_at_preset():
    # Between the two bands that bracket 4000 MHz, linear in frequency
    rows = sorted(trim.VCO_TT, key=lambda row: row[1])
    low, high = next((a, b) for a, b in zip(rows, rows[1:]) if a[1] <= 4000.0 <= b[1])
    assert trim.kvco_at(low[1]) == pytest.approx(low[2])
    share = (4000.0 - low[1]) / (high[1] - low[1])
    assert trim.kvco_at(4000.0) == pytest.approx(low[2] + (high[2] - low[2]) * share, rel=1e-6)


def test_committed_table_is_generated():
    assert (ROOT / "rtl" / "flucap_trim_table.svh").read_text() == trim.render()


def test_vco_log_reader_two_digit_names(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("f_mid_band_01 = 4070\nkvco_band_01 = 135.5\nf_mid_band_00 = 4100.5\nkvco_band_00 = 140\n")
    assert trim.read_vco_log(log) == [(0, 4100.5, 140.0), (1, 4070.0, 135.5)]


def test_vco_log_reader(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("f_mid_band0 = 4100.5\nkvco_band0 = 140\nf_mid_band1 = 4070\nkvco_band1 = 135.5\n")
    assert trim.read_vco_log(log) == [(0, 4100.5, 140.0), (1, 4070.0, 135.5)]


@pytest.mark.parametrize("bands", [
    [(0, 4100.0, 140.0)],
    [(0, 4100.0, 140.0), (1, 4120.0, 135.0)],
    [(0, 4100.0, 140.0), (2, 4070.0, 135.0)],
    [(0, 4100.0, math.nan), (1, 4070.0, 135.0)],
    [(0, 4100.0, -140.0), (1, 4070.0, 135.0)],
])
def test_bad_bands_fail(bands):
    with pytest.raises(trim.TrimError):
        trim.kvco_at(4080.0, bands)


def test_outside_data_fails():
    with pytest.raises(trim.TrimError):
        trim.kvco_at(5000.0)
    with pytest.raises(trim.TrimError):
        trim.pump_current(27.5)


def test_garbled_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("f_mid_band0 = 4100.5\nkvco_band1 = 135.5\nf_mid_band1 = 4070\n")
    with pytest.raises(trim.TrimError):
        trim.read_vco_log(log)
    log.write_text("nothing here\n")
    with pytest.raises(trim.TrimError):
        trim.read_vco_log(log)
