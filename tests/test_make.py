# ==========================================================================
# test_make.py  make targets refuse unknown corners and benches
# ==========================================================================
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def make(*arguments):
    # -o keeps make from reinstalling the Python packages for these cases
    return subprocess.run(["make", "-s", "-o", "build/.requirements", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("arguments", [
    ("bench", "BLOCK=capmult", "CORNER=nokit"),
    ("loop", "CORNER=nokit"),
    ("fit", "CORNER=nokit"),
    ("budget", "CORNER=nokit"),
    ("cold-phases", "CORNER=nokit"),
])
def test_unknown_corner_is_refused(arguments):
    result = make(*arguments)
    assert result.returncode != 0
    assert "unknown corner 'nokit'" in result.stdout
    assert "signoff sim" not in result.stdout


def test_unknown_bench_is_refused():
    result = make("bench", "BLOCK=nokit", "CORNER=tt")
    assert result.returncode != 0
    assert "unknown bench 'nokit'" in result.stdout


def test_bench_needs_a_block():
    result = make("bench", "CORNER=tt")
    assert result.returncode != 0
    assert "needs BLOCK" in result.stdout


def test_known_names_reach_signoff():
    result = make("-n", "bench", "BLOCK=capmult", "CORNER=ss")
    assert result.returncode == 0
    assert "signoff sim signoff/flucap.toml capmult --corner ss" in result.stdout
    result = make("-n", "loop", "CORNER=ff")
    assert "model --corner ff" in result.stdout and "agree --corner ff" in result.stdout
