# ==========================================================================
# test_loopmodel.py  linear loop model and trim rule
# ==========================================================================

import pytest

from flucap import loopmodel
from flucap.admittance import Multiplier
from flucap.loopmodel import Loop, LoopError

PLAN = dict(icp=200e-6, kvco=133e6, n=25.6, c2=8e-12, r3=5e3, c3=1e-12)


def test_planned_loop_known_answer():
    loop = Loop(r1=3400, r_zero=600, **PLAN)
    assert loop.bandwidth_hz() == pytest.approx(0.99e6, rel=0.02)
    assert loop.phase_margin_deg() == pytest.approx(60, abs=1.5)
    assert loop.unity_hz() == pytest.approx(0.66e6, rel=0.03)


def test_multiplier_series_resistance_raises_bandwidth():
    # 781 ohm of the multiplier on top of a 4.0 kohm R1 gives about 1.16 MHz
    loop = Loop(r1=4000, r_zero=781.25, **PLAN)
    assert loop.bandwidth_hz() == pytest.approx(1.16e6, rel=0.02)


def test_fitted_multiplier_matches_its_series_form():
    multiplier = Multiplier(goa=1e-12, cp2=0.0, ci=10e-12, cp1=1e-18, gm1=80e-6)
    fitted = Loop(r1=4000, multiplier=multiplier, **PLAN)
    assert fitted.bandwidth_hz() == pytest.approx(1.16e6, rel=0.02)


def test_double_pump_current_is_caught():
    single = Loop(r1=3400, r_zero=600, **PLAN).bandwidth_hz()
    double = Loop(r1=3400, r_zero=600, **dict(PLAN, icp=400e-6)).bandwidth_hz()
    assert double / single > 1.6


def test_delay_lowers_phase_margin():
    plain = Loop(r1=3400, r_zero=600, **PLAN)
    late = Loop(r1=3400, r_zero=600, delay=50e-9, **PLAN)
    assert late.phase_margin_deg() < plain.phase_margin_deg() - 5


def test_bad_value_fails():
    with pytest.raises(LoopError):
        Loop(r1=3400, r_zero=600, **dict(PLAN, icp=0))
    with pytest.raises(LoopError):
        Loop(r1=float("nan"), **PLAN)


def test_trim_holds_loop_gain():
    assert loopmodel.trim_for(25.6, 133e6, 25.6, 133e6) == 8
    # a gain 10 % high at a lower ratio needs less current, and the reverse
    assert loopmodel.trim_for(24.96, 146e6, 25.6, 133e6) == 6
    assert loopmodel.trim_for(26.24, 120e6, 25.6, 133e6) == 10
    assert loopmodel.trim_for(25.6, 20e6, 25.6, 133e6) == 15
    with pytest.raises(LoopError):
        loopmodel.trim_for(25.6, -1.0, 25.6, 133e6)


TABLE = """\
function automatic logic [3:0] trim_for(input logic [1:0] base, input logic [3:0] fraction);
    case ({base, fraction})
        6'h0f: trim_for = 4'd9;  // N 24.9688
        6'h19: trim_for = 4'd8;  // N 25.5938
        6'h23: trim_for = 4'd7;  // N 26.2188
        default: trim_for = 4'd8;
    endcase
endfunction
"""


def test_trim_table_by_ratio(tmp_path):
    path = tmp_path / "table.svh"
    path.write_text(TABLE)
    table = loopmodel.read_trim_table(path)
    assert (table.trim(24.96), table.trim(25.6), table.trim(26.24)) == (9, 8, 7)
    assert table.trim(25.0) == 8


def test_trim_table_garbled_fails(tmp_path):
    path = tmp_path / "table.svh"
    with pytest.raises(LoopError):
        loopmodel.read_trim_table(path)
    path.write_text(TABLE.replace("default: trim_for = 4'd8;", ""))
    with pytest.raises(LoopError):
        loopmodel.read_trim_table(path)
    path.write_text(TABLE.replace("4'd7", "4'd17"))
    with pytest.raises(LoopError):
        loopmodel.read_trim_table(path)


def test_tuning_lag_lowers_phase_margin():
    plain = Loop(r1=3400, r_zero=600, **PLAN)
    lagging = Loop(r1=3400, r_zero=600, alpha=0.5, tau=50e-9, **PLAN)
    assert lagging.phase_margin_deg() < plain.phase_margin_deg() - 3
    with pytest.raises(LoopError):
        Loop(r1=3400, r_zero=600, alpha=1.5, **PLAN)
