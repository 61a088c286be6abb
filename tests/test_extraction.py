# ==========================================================================
# test_extraction.py  merging parallel devices of an extraction
# ==========================================================================

import pytest

from flucap import extraction

FET = "sky130_fd_pr__nfet_01v8"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_parallel_fingers_merge_with_their_junctions():
    text = (".subckt cell a g b vss\n"
            f"X0 a g b vss {FET} ad=0.62 pd=4.62 as=0.33 ps=2.33 w=2 l=0.15\n"
            f"X1 b g a vss {FET} ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15\n"
            f"X2 b g a vss {FET} ad=0.33 pd=2.33 as=0.10 ps=1.00 w=2 l=0.15\n"
            "Cw0 a b 1e-15\n.ends cell\n")
    merged = extraction.merge(text)
    (device,) = devices(merged)
    values = params(device)
    assert device[1:5] == ["a", "g", "b", "vss"]
    assert values["m"] == "3" and values["mult"] == "3"
    # drain a: 0.62 + 0.62 + 0.10, source b: 0.33 + 0.33 + 0.33, per finger
    assert float(values["ad"]) == pytest.approx(1.34 / 3)
    assert float(values["as"]) == pytest.approx(0.33)
    assert float(values["pd"]) == pytest.approx((4.62 + 4.62 + 1.0) / 3)
    assert "Cw0 a b 1e-15" in merged


def test_other_size_or_net_stays_apart():
    text = (f"X0 a g b vss {FET} ad=1 pd=1 as=1 ps=1 w=2 l=0.15\n"
            f"X1 a g b vss {FET} ad=1 pd=1 as=1 ps=1 w=1 l=0.15\n"
            f"X2 a h b vss {FET} ad=1 pd=1 as=1 ps=1 w=2 l=0.15\n"
            f"X3 a g b vss {FET} ad=1 pd=1 as=1 ps=1 w=2 l=0.3\n")
    assert len(devices(extraction.merge(text))) == 4


def test_shorted_dummy_dropped_and_capacitor_kept():
    text = (f"X0 vss vss vss vss {FET} ad=9 pd=9 as=9 ps=9 w=2 l=1\n"
            f"X1 a vss vss vss {FET} ad=1 pd=1 as=1 ps=1 w=2 l=1\n"
            "X2 in a sky130_fd_pr__cap_mim_m3_1 l=35.2 w=35.2\n")
    merged = extraction.merge(text)
    names = [words[0] for words in devices(merged)]
    assert names == ["X1", "X2"]


def test_scale_suffixes_read():
    text = (f"X0 a g b vss {FET} ad=3.96 pd=24.33 as=187.99 ps=1.17026k w=24 l=4\n"
            f"X1 a g b vss {FET} ad=3.96 pd=24.33 as=187.99 ps=1170.26 w=24 l=4\n")
    (device,) = devices(extraction.merge(text))
    assert float(params(device)["ps"]) == pytest.approx(1170.26)
    assert extraction.spice_number("2m") == pytest.approx(2e-3)
    assert extraction.spice_number("1.5MEG") == pytest.approx(1.5e6)
    assert extraction.spice_number("-4e-1u") == pytest.approx(-4e-7)


@pytest.mark.parametrize("line", [
    f"X0 a g b vss {FET} ad=1 pd=1 as=1 ps=1 w=two l=1",
    f"X0 a g b vss {FET} ad=1 pd=1 as=1 ps=1.2kx w=2 l=1",
    f"X0 a g b {FET} ad=1 pd=1 as=1 ps=1 w=2 l=1",
    f"X0 a g b vss {FET} ad=1 pd=1 as=1 w=2 l=1",
    f"X0 a g b vss {FET} ad=1 pd=1 as=1 ps=1 w=2 l=1 m=2",
    f"X0 a g b vss {FET} ad=1 pd=1 as=1 ps=1 w=2 l=1 stray",
    "+ w=2",
])
def test_garbled_line_fails(line):
    with pytest.raises(extraction.ExtractionError):
        extraction.merge(line + "\n")
