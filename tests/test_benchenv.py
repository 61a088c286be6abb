# ==========================================================================
# test_benchenv.py  signoff settings read by the command benches
# ==========================================================================

import importlib
import sys
from pathlib import Path

import pytest

from flucap import benchenv

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    return tmp_path


def test_files_and_numbers_in_the_order_asked(signoff):
    header, netlist, folder, temp, supply = benchenv.signoff_files(("SIGNOFF_TEMP", "SIGNOFF_VDD"))
    assert header == (signoff / "header.spice").resolve()
    assert netlist == (signoff / "cells.spice").resolve()
    assert folder.is_dir() and folder.name == "run"
    assert (temp, supply) == (-40.0, 1.71)


def test_missing_setting_fails(signoff, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(benchenv.SetupError, match="SIGNOFF_VDD"):
        benchenv.signoff_files(("SIGNOFF_VDD",))


def test_missing_file_fails(signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff / "none.spice"))
    with pytest.raises(benchenv.SetupError, match="no such file"):
        benchenv.signoff_files()


@pytest.mark.parametrize("text", ["1.8V", "nan", "inf"])
def test_garbled_number_fails(signoff, monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(benchenv.SetupError, match="not a number"):
        benchenv.signoff_files(("SIGNOFF_VDD",))


@pytest.mark.parametrize("bench, count", [("offset", 4), ("spur", 4), ("capmult", 3), ("drift", 5)])
def test_benches_read_their_settings(signoff, monkeypatch, bench, count):
    monkeypatch.syspath_prepend(str(ROOT / "benches"))
    module = importlib.import_module(bench)
    found = module.environment()
    assert len(found) == count
    assert found[0] == (signoff / "header.spice").resolve()
    if count > 3:
        assert found[3] == 1.71


def test_bench_stops_on_a_missing_setting(signoff, monkeypatch):
    monkeypatch.syspath_prepend(str(ROOT / "benches"))
    monkeypatch.delenv("SIGNOFF_DIR")
    module = importlib.import_module("capmult")
    with pytest.raises(SystemExit) as stop:
        module.environment()
    assert stop.value.code != 0


# --------------------------------------------------------------------------
# ngspice runs
# --------------------------------------------------------------------------

def test_ngspice_run_writes_deck_and_log(tmp_path):
    deck = "divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    benchenv.ngspice(tmp_path, "divider", deck)
    assert (tmp_path / "divider.sp").read_text() == deck
    assert "v(b) = 1.0" in (tmp_path / "divider.log").read_text()


def test_ngspice_error_line_fails(tmp_path):
    deck = "broken\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(benchenv.SimulationError, match="broken: ngspice failed"):
        benchenv.ngspice(tmp_path, "broken", deck)


def test_ngspice_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        benchenv.ngspice(tmp_path / "absent", "deck", "empty\n.end\n")


def test_ngspice_error_with_exit_zero_fails(tmp_path):
    deck = "plotless\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nsetplot nosuchplot\n.endc\n.end\n"
    with pytest.raises(benchenv.SimulationError, match="no such plot"):
        benchenv.ngspice(tmp_path, "plotless", deck)


# --------------------------------------------------------------------------
# Log problems and co-simulation reversals
# --------------------------------------------------------------------------

SHIM = "Error: time reversal ({}->{}) in Icarus Shim VPI!"


def test_small_reversal_passes_and_is_sized():
    log = "Circuit: loop\n" + SHIM.format("2.034038929e-06", "2.034038779e-06") + "\nNo. of Data Rows : 9\n"
    problems, reversals = benchenv.log_problems(log)
    assert problems == []
    assert reversals == pytest.approx([150e-15], rel=1e-3)


def test_large_reversal_fails():
    log = SHIM.format("2.0000e-06", "1.9980e-06")
    problems, reversals = benchenv.log_problems(log)
    assert len(problems) == 1 and reversals == []


def test_reversal_in_both_orders():
    forward = SHIM.format("1.0000000005e-06", "1.0000000000e-06")
    backward = SHIM.format("1.0000000000e-06", "1.0000000005e-06")
    assert benchenv.log_problems(forward) == ([], [pytest.approx(0.5e-15, rel=1e-3)])
    problems, reversals = benchenv.log_problems(backward)
    assert len(problems) == 1 and reversals == []


def test_garbled_reversal_fails():
    problems, reversals = benchenv.log_problems(SHIM.format("two", "one"))
    assert len(problems) == 1 and reversals == []


def test_other_errors_still_fail():
    log = SHIM.format("3e-09", "2.9999999e-09") + "\nError: no such vector v(x)\n"
    problems, reversals = benchenv.log_problems(log)
    assert problems == ["Error: no such vector v(x)"]
    assert len(reversals) == 1


def test_reversal_figures_printed(capsys):
    benchenv.print_reversals([150e-15, 20e-15])
    benchenv.print_reversals([])
    assert capsys.readouterr().out.splitlines() == [
        "cosim_reversals = 2", "cosim_reversal_max_fs = 150.0",
        "cosim_reversals = 0", "cosim_reversal_max_fs = 0.0"]


def test_fixtures_follow_the_netlist(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "bias.spice").write_text(".subckt bias a b\nR1 a b 1k\n.ends bias\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt capmult in vss\nC1 in vss 1p\n.ends capmult\n")
    combined = benchenv.with_fixtures(netlist, tmp_path, ["bias"], cells)
    text = combined.read_text()
    assert text.index(".subckt capmult") < text.index(".subckt bias")
    assert text.count(".subckt") == 2


def test_fixture_defined_twice_fails(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "bias.spice").write_text(".subckt bias a b\n.ends bias\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".SUBCKT Bias a b\n.ends\n")
    with pytest.raises(benchenv.SetupError):
        benchenv.with_fixtures(netlist, tmp_path, ["bias"], cells)


def test_missing_fixture_fails(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(benchenv.SetupError):
        benchenv.with_fixtures(netlist, tmp_path, ["nokit_block"], tmp_path)
