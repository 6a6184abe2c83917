import re
from pathlib import Path

import pytest

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
COPY = re.compile(r"\$ same as (trim|divider) (N\w+)")


def devices(text):
    """Model, fins and length of every device line, by device name."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("N"):
            continue
        fields = line.split()
        sizes = dict(field.split("=", 1) for field in fields[6:] if field.startswith(("nfin=", "l=")))
        if "nfin" not in sizes or "l" not in sizes:
            raise ValueError(f"device without nfin or l: {line}")
        found[fields[0]] = (fields[5], sizes["nfin"], sizes["l"])
    return found


def copies(text):
    """Replica device and the block device that it copies, from the 'same as' notes."""
    pairs = []
    for line in text.splitlines():
        match = COPY.search(line)
        if line.startswith("N") and match:
            pairs.append((line.split()[0], match.group(1), match.group(2)))
    return pairs


def mismatched(replica_text, blocks):
    replica = devices(replica_text)
    wrong = []
    for name, block, original in copies(replica_text):
        if original not in blocks[block]:
            wrong.append(f"{name}: {block} has no {original}")
        elif replica[name] != blocks[block][original]:
            wrong.append(f"{name}: {replica[name]} against {block} {original} {blocks[block][original]}")
    return wrong


def test_replica_matches_trim_and_divider():
    blocks = {name: devices((CIRCUITS / f"{name}.sp").read_text()) for name in ("trim", "divider")}
    refbuf = (CIRCUITS / "refbuf.sp").read_text()
    assert mismatched(refbuf, blocks) == []
    copied = {original for _, block, original in copies(refbuf) if block == "trim"}
    assert copied == set(blocks["trim"])


def test_a_changed_size_is_found():
    blocks = {"trim": {"Ni1p": ("pmos_slvt", "3", "20n")}, "divider": {}}
    replica = "Nri1p a b vdd vdd pmos_slvt nfin=4 l=20n $ same as trim Ni1p\n"
    assert mismatched(replica, blocks) == ["Nri1p: ('pmos_slvt', '4', '20n') against trim Ni1p "
                                           "('pmos_slvt', '3', '20n')"]


def test_a_missing_original_is_found():
    replica = "Nrx a b vdd vdd pmos_slvt nfin=4 l=20n $ same as divider Nzz\n"
    assert mismatched(replica, {"trim": {}, "divider": {}}) == ["Nrx: divider has no Nzz"]


def test_a_device_without_sizes_fails():
    with pytest.raises(ValueError):
        devices("Nbad a b c d nmos_rvt\n")


def gate_fins(text, gate, skip=()):
    """pmos and nmos fins whose gate is the given net."""
    fins = {"pmos": 0, "nmos": 0}
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("N") and fields[2] == gate and fields[0] not in skip:
            nfin = int(next(f for f in fields if f.startswith("nfin=")).split("=")[1])
            fins[fields[5][:4]] += nfin
    return fins


def test_replica_clock_load_matches_the_divider_counter():
    divider = (CIRCUITS / "divider.sp").read_text()
    refbuf = (CIRCUITS / "refbuf.sp").read_text()
    gate_copies = {original for _, block, original in copies(refbuf) if block == "divider"}
    counter = gate_fins(divider, "dclk", skip=gate_copies)
    lumped = gate_fins(refbuf, "copy_dclk", skip={name for name, _, _ in copies(refbuf)})
    assert lumped == counter


def test_gate_fins_sums_by_type():
    text = ("Na x clk vdd vdd pmos_rvt nfin=3 l=20n\nNb x clk vss vss nmos_rvt nfin=2 l=20n\n"
            "Nc x clk vss vss nmos_rvt nfin=5 l=20n\nNd x other vss vss nmos_rvt nfin=7 l=20n\n")
    assert gate_fins(text, "clk") == {"pmos": 3, "nmos": 7}
    assert gate_fins(text, "clk", skip={"Nc"}) == {"pmos": 3, "nmos": 2}
