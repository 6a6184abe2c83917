import re
from dataclasses import replace

import pytest

from dectile import loopdeck, spice

T_REF = loopdeck.T_REF
SETTING = spice.Setting("tt", "", spice.cell_netlist(), 0.7, 25.0)
SETUP = loopdeck.LoopSetup(band=20, trim=32, icp=10, vctrl=0.3, first_ref=0.4e-9, cycles=10, pinned=True)


def instance_line(text):
    return next(line for line in text.splitlines() if line.startswith("xdut "))


def pins(text):
    found = {}
    for line in text.splitlines():
        if line.startswith(".ic "):
            found.update(re.findall(r"v\((\S+?)\)=(\S+)", line))
    return {node: float(value) for node, value in found.items()}


def test_loop_deck_wires_every_port_of_the_top():
    nets = instance_line(loopdeck.circuit(SETUP, SETTING)).split()[1:-1]
    assert nets == ["0" if port == "vss" else port for port in loopdeck.top_ports()]


def test_logic_clock_pin_loads_refck():
    text = loopdeck.circuit(SETUP, SETTING)
    assert f"crefck refck 0 {loopdeck.LOGIC_CLOCK_LOAD}" in text.splitlines()


def test_released_start_falls_on_time():
    text = loopdeck.circuit(replace(SETUP, release=0.5e-9), SETTING)
    assert "vdiv_rst div_rst_src 0 pwl(0 {vdd} 5.000000e-10 {vdd} 5.150000e-10 0)" in text
    assert not any(node.startswith("xdut.xrelease.") for node in pins(text))


def test_armed_start_holds_div_rst_low_and_pins_the_release_block():
    text = loopdeck.circuit(replace(SETUP, armed=True), SETTING)
    assert "vdiv_rst div_rst_src 0 0" in text.splitlines()
    pinned = pins(text)
    assert pinned["xdut.rst"] == pytest.approx(0.7)
    assert pinned["xdut.xrelease.armed"] == pytest.approx(0.7)
    assert pinned["xdut.xrelease.t_slave"] == pytest.approx(0.7)
    assert pinned["xdut.xrelease.run"] == 0.0
    assert pinned["xdut.xrelease.s_master_b"] == 0.0


def test_armed_state_names_the_release_block_nodes():
    release = loopdeck.subckts(SETTING.netlist)["release"]
    assert set(loopdeck.ARMED) <= set(loopdeck.local_nodes(release))


def test_armed_state_is_consistent_while_ref_pfd_is_low():
    # each storage node is the nand or nor of what drives it, with div_rst low and clear_b high
    state = loopdeck.ARMED
    assert state["s_master_b"] == 1 - state["s_master"]
    assert state["armed"] == 1 - state["s_slave"]
    assert state["t_master"] == state["armed"]
    assert state["t_master_b"] == 1 - state["t_master"]
    assert state["run"] == 1 - state["t_slave"]
    assert state["run_d"] == 1 - state["run"] and state["run_dd"] == state["run"]


def test_armed_start_needs_a_reference_that_starts_low():
    with pytest.raises(ValueError, match="starts low"):
        loopdeck.circuit(replace(SETUP, armed=True, first_ref=6e-9), SETTING)


def test_state_of_a_top_port_is_pinned_at_the_top():
    text = loopdeck.circuit(replace(SETUP, state={"refck": 0.0, "vhold": 0.2}), SETTING)
    pinned = pins(text)
    assert pinned["refck"] == 0.0
    assert pinned["xdut.vhold"] == pytest.approx(0.2)
    assert "xdut.refck" not in pinned


def test_probe_names_ports_and_inner_nodes():
    assert loopdeck.probe("refck") == "refck"
    assert loopdeck.probe("ref_pfd") == "xdut.ref_pfd"
    assert loopdeck.probe("xrelease.run") == "xdut.xrelease.run"


def test_top_ports_follow_continuation_lines():
    text = ".subckt top a b\n+ c d\n* note\nx1 a b cell\n.ends top\n"
    assert loopdeck.top_ports(text) == ["a", "b", "c", "d"]
