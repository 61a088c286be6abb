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
