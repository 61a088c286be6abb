# ==========================================================================
# test_agree.py  short-record figures of the agreement bench
# ==========================================================================

import numpy as np
import pytest

from flucap import agree, mash
from flucap.measure import MeasureError

T_REF = 6.4e-9
N = 25.6


def edges(step, cycles=12, settle=0.0):
    """Reference and fb edges of a loop that settles exponentially from a step, with MASH words."""
    ratios = mash.ratio_sequence(25, 629146, cycles + 2)
    ref = 10e-9 + T_REF * np.arange(cycles + 1)
    error = step * np.exp(-settle * np.arange(cycles + 1))
    accumulated = np.concatenate([[0.0], np.cumsum(ratios[:cycles] - N)])
    fb = ref + error + T_REF / N * accumulated
    fb = np.concatenate([[fb[0] - ratios[0] * T_REF / N], fb])
    return ref, fb, np.concatenate([[25], ratios[:cycles]]), error


def test_short_record_removes_quantization():
    ref, fb, ratios, error = edges(-1e-9, settle=0.2)
    record = agree.short_record(ref, fb, ratios, N, T_REF, 10)
    assert np.allclose(record.error, error[:11], atol=1e-15)
    assert record.raw[0] == pytest.approx(-1e-9)
    assert np.max(np.abs(record.raw[1:] - record.error[1:])) > 50e-12


def test_short_record_needs_enough_edges():
    ref, fb, ratios, _ = edges(1e-9, cycles=5)
    with pytest.raises(MeasureError):
        agree.short_record(ref, fb, ratios, N, T_REF, 10)
    with pytest.raises(MeasureError):
        agree.short_record(ref, fb, ratios[:-1], N, T_REF, 4)


def test_phase_error_pct_known_answer_and_order():
    model = np.array([-1.0, -0.8, -0.5]) * 1e-9
    transistors = np.array([-1.0, -0.9, -0.45]) * 1e-9
    assert agree.phase_error_pct(model, transistors, 1e-9) == pytest.approx(10.0)
    assert agree.phase_error_pct(transistors, model, 1e-9) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        agree.phase_error_pct(model, transistors[:2], 1e-9)


def test_vctrl_error_pct_known_answer():
    time = np.linspace(0, 64e-9, 6401)
    after = np.maximum(time - 2e-9, 0)
    transistors = 0.9 - 0.2 * (1 - np.exp(-after / 10e-9))
    model = 0.9 - 0.24 * (1 - np.exp(-after / 10e-9))
    assert agree.vctrl_error_pct((time, model), (time, transistors), 1e-9, 60e-9) == pytest.approx(20.0, rel=0.02)
    # half the excursion is caught as a factor of two
    half = 0.9 - 0.1 * (1 - np.exp(-after / 10e-9))
    assert agree.vctrl_error_pct((time, half), (time, transistors), 1e-9, 60e-9) == pytest.approx(50.0, rel=0.02)


def test_vctrl_error_needs_a_moving_reference():
    time = np.linspace(0, 64e-9, 6401)
    flat = np.full(time.size, 0.9)
    with pytest.raises(MeasureError):
        agree.vctrl_error_pct((time, flat + 0.01), (time, flat), 1e-9, 60e-9)
    with pytest.raises(MeasureError):
        agree.vctrl_error_pct((time, flat), (time, flat), 1e-9, 80e-9)


def test_wrong_sign_counts_opposing_charge():
    ref, fb, ratios, _ = edges(1e-9, settle=0.3)
    record = agree.short_record(ref, fb, ratios, N, T_REF, 10)
    time = np.linspace(0, 90e-9, 90001)
    right = np.zeros(time.size)
    for edge, raw in zip(record.ref, record.raw):
        window = (time > edge) & (time < edge + abs(raw))
        right[window] = 200e-6 * np.sign(raw)
    wrong, judged = agree.wrong_signs(record, time, right, T_REF)
    assert (wrong, judged) == (0, int(np.sum(np.abs(record.raw) > 20e-12)))
    wrong, judged = agree.wrong_signs(record, time, -right, T_REF)
    assert wrong == judged > 0


def test_count_errors():
    assert agree.count_errors([25, 27, 25], [9, 11, 9]) == 0
    assert agree.count_errors([25, 26, 25], [9, 11, 9]) == 1
    with pytest.raises(MeasureError):
        agree.count_errors([25, 27], [9, 11, 9])


def test_sequence_start():
    expected = mash.ratio_sequence(25, 629146, 40)
    counts = np.concatenate([[24, 25, 25], expected[:20]])
    assert agree.sequence_start(counts, expected) == 3
    with pytest.raises(MeasureError):
        agree.sequence_start(np.full(20, 25), expected)
