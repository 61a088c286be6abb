# ==========================================================================
# test_rawfile.py  ngspice binary raw reader
# ==========================================================================

import shutil
import subprocess

import numpy as np
import pytest

from flucap import rawfile


@pytest.fixture(scope="module")
def ramp_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("raw")
    deck = folder / "ramp.sp"
    deck.write_text(
        "raw reader case\n"
        "vramp a 0 pwl(0 0 1n 1 2n 3)\n"
        "rload a 0 1k\n"
        ".tran 10p 2n 0 10p\n"
        ".control\n"
        "set num_threads=1\n"
        "set filetype=binary\n"
        "run\n"
        "write ramp.raw v(a) i(vramp)\n"
        ".endc\n"
        ".end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, check=True, capture_output=True)
    return folder / "ramp.raw"


def test_ramp_values(ramp_raw):
    vectors = rawfile.read(ramp_raw, ["time", "v(a)", "i(vramp)"])
    time, volts = vectors["time"], vectors["v(a)"]
    assert np.interp(0.5e-9, time, volts) == pytest.approx(0.5, abs=1e-6)
    assert np.interp(1.5e-9, time, volts) == pytest.approx(2.0, abs=1e-6)
    # source current flows out of the positive node, so it reads negative
    assert np.interp(1.5e-9, time, vectors["i(vramp)"]) == pytest.approx(-2.0e-3, rel=1e-4)


def test_missing_vector(ramp_raw):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(ramp_raw, ["v(b)"])


def test_missing_file(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "absent.raw")


def test_truncated_file(ramp_raw, tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_bytes(ramp_raw.read_bytes()[:-100])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut)


def test_text_file(tmp_path):
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n0 0\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(text)
