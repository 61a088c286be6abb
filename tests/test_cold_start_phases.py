# ==========================================================================
# test_cold_start_phases.py  phase sweep, worst lock and reference delay
# ==========================================================================

import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cold_start_phases as sweep  # noqa: E402
import model  # noqa: E402

# --------------------------------------------------------------------------
# Phases and names
# --------------------------------------------------------------------------


def test_eight_phases_cover_one_period_evenly():
    assert sweep.phases(8) == [0.0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875]
    assert sweep.phases(1) == [0.0]


def test_no_phase_is_refused():
    with pytest.raises(sweep.PhaseError):
        sweep.phases(0)


def test_run_names_carry_target_and_phase():
    assert sweep.label(24.96, 0.375, 156.25e6) == "lock_3p90ghz_phase375_us"
    assert sweep.label(26.24, 0.0, 156.25e6) == "lock_4p10ghz_phase000_us"


# --------------------------------------------------------------------------
# Worst lock
# --------------------------------------------------------------------------


def test_worst_is_the_longest_lock_in_either_order():
    assert sweep.worst({"a": 14.2, "b": 19.7, "c": 13.1}) == ("b", 19.7)
    assert sweep.worst({"c": 13.1, "b": 9.7, "a": 14.2}) == ("a", 14.2)


@pytest.mark.parametrize("locks", [{}, {"a": 14.2, "b": None}, {"a": float("nan"), "b": 12.0}])
def test_a_missing_lock_fails(locks):
    with pytest.raises(sweep.PhaseError):
        sweep.worst(locks)


# --------------------------------------------------------------------------
# Configuration
# --------------------------------------------------------------------------


def write_config(folder, limits):
    (folder / "limits.toml").write_text(limits)
    config = folder / "base.toml"
    config.write_text(f'include = "{folder / "limits.toml"}"\n\n[[bench]]\nname = "model"\n'
                      'command = "python3 benches/model.py"\ncell = ["pfd", "vco"]\nminutes = 44\n')
    return config


def test_limit_comes_from_the_included_row(tmp_path):
    config = write_config(tmp_path, '[[spec]]\nname = "settle_error"\nmax = 100\n\n'
                                    '[[spec]]\nname = "cold_start"\nfigure = "model.lock_us"\nmax = 20\n')
    assert sweep.limit_us(config) == 20.0


@pytest.mark.parametrize("limits", ['[[spec]]\nname = "settle_error"\nmax = 100\n',
                                    '[[spec]]\nname = "cold_start"\nmin = 0\n'])
def test_a_missing_limit_fails(tmp_path, limits):
    with pytest.raises(sweep.PhaseError):
        sweep.limit_us(write_config(tmp_path, limits))


def test_config_gains_the_sweep_on_the_model_cells(tmp_path):
    config = write_config(tmp_path, "")
    written = tomllib.loads(sweep.sweep_config(config, tmp_path, 8).read_text())
    benches = {bench["name"]: bench for bench in written["bench"]}
    assert benches["cold_phases"]["cell"] == ["pfd", "vco"]
    assert "--inside --phases 8" in benches["cold_phases"]["command"]
    assert benches["model"]["minutes"] == 44


def test_config_without_a_model_bench_or_with_the_sweep_is_refused(tmp_path):
    config = tmp_path / "base.toml"
    config.write_text('[[bench]]\nname = "vco"\ndeck = "benches/vco.sp"\n')
    with pytest.raises(sweep.PhaseError):
        sweep.sweep_config(config, tmp_path, 8)
    config.write_text('[[bench]]\nname = "cold_phases"\ncommand = "true"\n')
    with pytest.raises(sweep.PhaseError):
        sweep.sweep_config(config, tmp_path, 8)


# --------------------------------------------------------------------------
# Reference delay in the cold start deck
# --------------------------------------------------------------------------


def stub_fitted():
    osc = SimpleNamespace(y0=0.0625, yv=(-0.01, 0.001, 0.002), local={}, yb=np.full(5, 0.001), vmid=0.9, reach=0.4)
    compliance = SimpleNamespace(table=lambda side: "0,0,0.9,1,1.8,0")
    return SimpleNamespace(
        oscillator=osc, cport=1.7e-12, alpha=0.8, tau=13e-9,
        multiplier=SimpleNamespace(multiplier=SimpleNamespace(gm1=52e-6, ci=9.3e-12, cp1=1.9e-12, goa=12e-9, m=15)),
        clipping=SimpleNamespace(recovery=5e-6, low=4.9e-6),
        pump=SimpleNamespace(up=(100e-6, 12e-6), down=(100e-6, 12e-6), compliance=compliance),
        filter={"c2": 7e-12, "r1": 2.2e3, "r3": 3.3e3},
        window=SimpleNamespace(high_rise=0.42, high_fall=0.405, low_fall=-0.42, low_rise=-0.405),
        chain_delay=110e-12, reset=180e-12)


def reference_line(deck):
    lines = [line for line in deck.splitlines() if line.startswith("vref ")]
    assert len(lines) == 1
    return lines[0]


def test_default_phase_keeps_the_five_ns_reference(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    runner = SimpleNamespace(folder=tmp_path)
    deck = model.cold_deck(runner, stub_fitted(), 24.96, "cold_24p96")
    assert reference_line(deck).startswith("vref ref_src 0 pulse(0 1.8 5n 50p 50p ")


def test_phase_delays_only_the_reference(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    runner = SimpleNamespace(folder=tmp_path)
    base = model.cold_deck(runner, stub_fitted(), 24.96, "cold")
    half = model.cold_deck(runner, stub_fitted(), 24.96, "cold", 0.5)
    late = model.cold_deck(runner, stub_fitted(), 24.96, "cold", 0.875)
    assert reference_line(half).startswith("vref ref_src 0 pulse(0 1.8 8.2n 50p 50p ")
    assert reference_line(late).startswith("vref ref_src 0 pulse(0 1.8 10.6n 50p 50p ")
    changed = [pair for pair in zip(base.splitlines(), half.splitlines()) if pair[0] != pair[1]]
    assert len(changed) == 1 and changed[0][0].startswith("vref ")
