# ==========================================================================
# test_loop.py  loop bench deck and window figures
# ==========================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from flucap import toppins  # noqa: E402

T_REF = 6.4e-9


def test_bench_instance_follows_top_ports():
    ports = toppins.subckt_ports((ROOT / "cells" / "flucap.spice").read_text())["flucap"]
    instance = re.search(r"(?m)^xpll (.*)$", re.sub(r"\n\+", " ", loop.whole_loop()))[1].split()
    assert instance[-1] == "flucap"
    assert instance[:-1] == [{"vss": "0"}.get(port, port) for port in ports]
    assert ports.index("ctrl_high") == ports.index("clk_mod") + 1
    assert ports.index("ctrl_low") == ports.index("clk_mod") + 2


def test_window_flags_probed_only_with_the_top_level():
    assert {"v(ctrl_high)", "v(ctrl_low)"} <= set(loop.probes(set(loop.BLOCKS)))
    assert "v(ctrl_high)" not in loop.probes({"pfd", "pump", "filter"})


def flags(high_cycles, low_cycles, cycles=300):
    """A record whose flops set ctrl_high and ctrl_low in the listed reference cycles, 300 ps after each edge."""
    time = np.arange(0, (cycles + 2) * T_REF, 20e-12)
    ref = 1e-9 + T_REF * np.arange(cycles + 1)
    vectors = {"time": time}
    for name, chosen in (("v(ctrl_high)", high_cycles), ("v(ctrl_low)", low_cycles)):
        level = np.zeros_like(time)
        for cycle in chosen:
            level[(time >= ref[cycle] + 0.3e-9) & (time < ref[cycle + 1] + 0.3e-9)] = 1.8
        vectors[name] = level
    return vectors, ref


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("swap", [False, True])
def test_window_counts_the_final_cycles(capsys, swap):
    # cycles before the final 256 (30 of them here) do not count
    early, late = [5, 10, 20], [60, 61, 62, 250, 299]
    high, low = (late + early, [100]) if not swap else ([100], late + early)
    vectors, ref = flags(high, low)
    loop.window_figures(vectors, ref, 256)
    figures = printed(capsys)
    assert figures["window_cycles"] == "256"
    assert figures["window_high_cycles"] == ("5" if not swap else "1")
    assert figures["window_low_cycles"] == ("1" if not swap else "5")


def test_window_needs_its_vectors_and_cycles():
    vectors, ref = flags([], [], cycles=20)
    with pytest.raises(SystemExit):
        loop.window_figures(vectors, ref, 256)
    del vectors["v(ctrl_low)"]
    with pytest.raises(SystemExit):
        loop.window_figures(vectors, ref, 20)


def test_transient_operating_point_deselected_before_run():
    text = loop.deck(set(loop.BLOCKS), 1, loop.PRESET["ref_ns"], "header.spice", "cells.spice")
    control = text[text.index(".control"):].splitlines()
    found = [line.split() for line in control if line.startswith("optran")]
    assert found == [["optran", "1", "1", "1", "0", "10u", "0"]]
    assert control.index(loop.OPTRAN_OFF) < control.index("run")
