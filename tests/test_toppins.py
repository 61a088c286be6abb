# ==========================================================================
# test_toppins.py  controller inputs at the top's pins
# ==========================================================================

from pathlib import Path

import pytest

from flucap import toppins

CASE = (Path(__file__).resolve().parent / "cases" / "top_pins.spice").read_text()

PORTS = {
    "pfd": ["ref", "fb", "up", "up_b", "down", "down_b", "vdd", "vss"],
    "retime": ["fb_raw", "clk_fast", "fb", "clk_mod", "vdd", "vss"],
    "ctrlmon": ["ctrl", "vmid", "above", "below", "vdd", "vss"],
    "sky130_fd_sc_hd__buf_1": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__buf_2": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__dfxtp_1": ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"],
}


def changed(*pairs):
    text = CASE
    for old, new in pairs:
        assert old in text
        text = text.replace(old, new)
    return text


def test_pins_through_buffers_and_flops_are_carried():
    assert toppins.unserved(CASE, PORTS) == {}


def test_internal_up_and_down_are_found():
    # the PFD outputs stay inside the top, as nets without pins
    text = changed((" up down vdd vss\n", " vdd vss\n"))
    assert set(toppins.unserved(text, PORTS)) == {"up", "down"}
    assert "not a pin" in toppins.unserved(text, PORTS)["up"]


@pytest.mark.parametrize("first, second", [("up_pfd", "down_pfd"), ("down_pfd", "up_pfd")])
def test_swapped_pfd_outputs_fail_both(first, second):
    text = changed(("ref fb up_pfd up_b down_pfd", f"ref fb {second} up_b {first}"))
    expected = {"up", "down"} if first == "up_pfd" else set()
    assert set(toppins.unserved(text, PORTS)) == expected


def test_only_the_swapped_pin_fails():
    text = changed(("Xtapup    up_pfd", "Xtapup    up_b"))
    assert set(toppins.unserved(text, PORTS)) == {"up"}


def test_an_inverter_is_not_a_buffer():
    text = changed(("Xtapup    up_pfd vss vss vdd vdd up                                 sky130_fd_sc_hd__buf_1",
                    "Xtapup    up_pfd vss vss vdd vdd up sky130_fd_sc_hd__inv_1"))
    assert set(toppins.unserved(text, PORTS)) == {"up"}


def test_two_drivers_on_a_pin_fail():
    text = changed((".ends flucap", "Xextra down_pfd vss vss vdd vdd down sky130_fd_sc_hd__buf_1\n.ends flucap"))
    assert set(toppins.unserved(text, PORTS)) == {"down"}


def test_direct_clk_mod_and_flop_clock():
    assert "clk_mod" not in toppins.unserved(CASE, PORTS)
    text = changed(("Xfloplow  ref", "Xfloplow  fb"))
    found = toppins.unserved(text, PORTS)
    assert set(found) == {"ctrl_low"}
    assert "clocked by fb" in found["ctrl_low"]


def test_flop_fed_from_the_wrong_comparator_output():
    text = changed(("ref ctrl_above vss", "ref ctrl_below vss"))
    assert set(toppins.unserved(text, PORTS)) == {"ctrl_high", "ctrl_low"}


def test_missing_source_block_fails_its_pins():
    text = changed(("Xretime   fb_raw clk_fast fb clk_mod vdd vss                        retime\n", ""))
    assert set(toppins.unserved(text, PORTS)) == {"clk_mod"}


@pytest.mark.parametrize("text, message", [
    (CASE.replace(".subckt flucap", ".subckt other"), "no subcircuit flucap"),
    (CASE.replace(".ends flucap", ""), "no .ends"),
    (CASE.replace("up_b down_pfd down_b vdd vss", "up_b down_pfd down_b vdd"), "7 nodes"),
    (CASE.replace("retime\n", "nocell\n"), "no known ports"),
    ("", "no subcircuit flucap"),
])
def test_garbled_top_fails(text, message):
    with pytest.raises(toppins.TopPinsError, match=message):
        toppins.unserved(text, PORTS)


def test_continuations_and_parameters_in_ports():
    text = ".subckt cell a b\n+ c d w=1\n.ends cell\n"
    assert toppins.subckt_ports(text) == {"cell": ["a", "b", "c", "d"]}


def test_controller_inputs_from_the_header():
    header = """module flucap_ctrl (
    input  logic        clk_ref,
    input  logic        up,      // from the pfd
    output logic [3:0]  ratio_a,
    input  logic [3:0]  address
);"""
    assert toppins.controller_inputs(header) == ["clk_ref", "up", "address"]
    with pytest.raises(toppins.TopPinsError, match="no module"):
        toppins.controller_inputs(header.replace("flucap_ctrl", "other"))
