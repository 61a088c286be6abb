# ==========================================================================
# test_capmult_bench.py  schematic copy in the multiplier bench
# ==========================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import capmult  # noqa: E402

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
