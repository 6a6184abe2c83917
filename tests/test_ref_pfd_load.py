import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
PATH_DECKS = ["benches/refbuf.sp", "benches/model/path_delay.sp"]
WIRE = re.compile(r"^cw_\S+\s+(\S+)\s+\S+\s+\{([0-9.]+)f\*wire\}", re.MULTILINE)


def gate_fins(text, gate):
    """Fins by model of the devices whose gate is the given net."""
    fins = {}
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("N") and len(fields) > 5 and fields[2] == gate:
            nfin = next((f for f in fields if f.startswith("nfin=")), None)
            if nfin is None:
                raise ValueError(f"device without nfin: {line}")
            fins[fields[5]] = fins.get(fields[5], 0) + int(nfin.split("=")[1])
    return fins


def subckt(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}\b", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise ValueError(f"no subcircuit {name}")
    return match.group(0)


def release_input():
    """Gate fins of the release block on its ref_pfd port."""
    return gate_fins(subckt((CIRCUITS / "release.sp").read_text(), "release"), "ref_pfd")


def release_instances(text):
    """Port nets of every instance of the release block."""
    return [line.split()[1:-1] for line in text.splitlines()
            if line.startswith("x") and line.split()[-1] == "release"]


def wire_load(text, net):
    """The wire capacitance on a net, in fF at wire 1."""
    found = [float(value) for node, value in WIRE.findall(text) if node == net]
    if len(found) != 1:
        raise ValueError(f"{len(found)} wire loads on {net}")
    return found[0]


def clock_gate_nets(divider_text, skip):
    """Drain nets of the divider's gates on dclk, apart from the devices in skip."""
    nets = set()
    for line in divider_text.splitlines():
        fields = line.split()
        if line.startswith("N") and fields[2] == "dclk" and fields[0] not in skip:
            nets.add(fields[1])
    return nets


@pytest.mark.parametrize("deck", PATH_DECKS)
def test_ref_pfd_carries_the_release_block(deck):
    text = (ROOT / deck).read_text()
    instances = release_instances(text)
    assert len(instances) == 1
    div_rst, ref_pfd, rst, vdd, vss = instances[0]
    assert (div_rst, ref_pfd, vdd, vss) == ("div_rst", "ref_pfd", "vdd", "0")
    assert gate_fins(text, rst) == {"pmos_rvt": 5, "nmos_rvt": 9}
    assert ".include ../" in text and "circuits/release.sp" in text


def test_reset_load_matches_the_divider_and_the_pfd():
    loads = {}
    for cell, port in (("divider", "div_rst"), ("pfd", "rst")):
        for model, fins in gate_fins((CIRCUITS / f"{cell}.sp").read_text(), port).items():
            loads[model[:4]] = loads.get(model[:4], 0) + fins
    assert loads == {"pmos": 5, "nmos": 9}


def test_path_deck_carries_the_release_input():
    text = (ROOT / "benches/mismatch/path.sp").read_text()
    own = gate_fins(text, "ref_pfd")
    block = release_input()
    assert block == {"pmos_slvt": 1, "nmos_slvt": 1}
    for model, fins in block.items():
        assert own.get(model, 0) >= fins
    inverter = [line.split()[1] for line in text.splitlines()
                if line.startswith("N") and line.split()[2] == "ref_pfd" and line.split()[5] in block]
    assert len(set(inverter)) == 1
    assert gate_fins(text, inverter[0]) == {"pmos_slvt": 2, "nmos_slvt": 2}


def test_lumped_clock_gates_carry_the_wire_loads_of_their_nets():
    divider = (CIRCUITS / "divider.sp").read_text()
    nets = clock_gate_nets(divider, skip={"Noga", "Nogb"})
    assert len(nets) == 9
    refbuf = subckt((CIRCUITS / "refbuf.sp").read_text(), "refbuf")
    path = (ROOT / "benches/mismatch/path.sp").read_text()
    assert wire_load(refbuf, "copy_dload") == pytest.approx(0.15 * len(nets))
    assert wire_load(path, "dload") == pytest.approx(0.15 * len(nets))


def test_a_deck_without_the_release_block_is_found():
    text = "xpfd ref_pfd div div_rst up up_b dn dn_b vdd 0 pfd\n"
    assert release_instances(text) == []
    assert gate_fins(text, "ref_pfd") == {}


def test_unequal_loads_in_either_order_are_told_apart():
    one = "Na y ref_pfd vdd vdd pmos_slvt nfin=1 l=20n\nNb y ref_pfd 0 0 nmos_slvt nfin=2 l=20n\n"
    two = "Na y ref_pfd vdd vdd pmos_slvt nfin=2 l=20n\nNb y ref_pfd 0 0 nmos_slvt nfin=1 l=20n\n"
    assert gate_fins(one, "ref_pfd") != gate_fins(two, "ref_pfd")


def test_a_garbled_device_or_wire_load_fails():
    with pytest.raises(ValueError):
        gate_fins("Nbad y ref_pfd vdd vdd pmos_slvt l=20n\n", "ref_pfd")
    with pytest.raises(ValueError):
        wire_load("cw_a a 0 {0.15f*wire}\ncw_b a 0 {0.3f*wire}\n", "a")
    with pytest.raises(ValueError):
        wire_load("", "dload")
    with pytest.raises(ValueError):
        subckt("", "refbuf")
